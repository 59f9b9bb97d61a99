v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=PD}
C {opin.sym} -700 -280 0 0 {name=p4 lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MP1
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VIN}
T {Unit diode, 1 uA at W=2 L=2} 60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MP2
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 20 -220 0 0 {name=l6 lab=NG}
C {lab_pin.sym} -20 -250 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VIN}
T {Unit, 1 uA into M1} 60 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 20 -70 0 0 {name=l10 lab=NR}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=NG}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
T {Wide for a small VGS, keeps MP2 saturated at 3.0 V, ss -40 C} 60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 50 0 0 {name=M1
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 20 80 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 20 50 0 0 {name=l16 lab=VSS}
T {Strong inversion at 1 uA, so its VGS tracks R over tt, ss and ff} 60 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RR[9:0]
L=101.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=NR,RS[8:0]}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=RS[8:0],VSS}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=VSS}
T {R, 1.0 MOhm in 10 units, sets 1 uA from the 0.99 V VGS of M1} 60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=MP3
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 0 {name=l20 lab=VIN}
C {lab_pin.sym} 920 -370 0 0 {name=l21 lab=UP}
C {lab_pin.sym} 880 -400 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 920 -400 0 0 {name=l23 lab=VIN}
T {Unit, lifts UP once the loop runs} 960 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 900 -250 0 0 {name=MN4
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {lab_pin.sym} 920 -280 0 0 {name=l24 lab=UP}
C {lab_pin.sym} 920 -220 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 880 -250 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 920 -250 0 0 {name=l27 lab=VSS}
T {Native leak pulls UP low with no bias. 6 nA at tt, 0.2 uA at ff 125 C} 960 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MP5
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=l28 lab=VIN}
C {lab_pin.sym} 920 -70 0 0 {name=l29 lab=KS}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 920 -100 0 0 {name=l31 lab=VIN}
T {Opens the kick path in power-down} 960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 50 0 0 {name=MP6
L=8
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 20 0 0 {name=l32 lab=KS}
C {lab_pin.sym} 920 80 0 0 {name=l33 lab=NG}
C {lab_pin.sym} 880 50 0 0 {name=l34 lab=UP}
C {lab_pin.sym} 920 50 0 0 {name=l35 lab=VIN}
T {Weak kick into NG while UP is low} 960 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MP7
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -430 0 0 {name=l36 lab=VIN}
C {lab_pin.sym} 1820 -370 0 0 {name=l37 lab=PDB}
C {lab_pin.sym} 1780 -400 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 1820 -400 0 0 {name=l39 lab=VIN}
T {PD inverter} 1860 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -250 0 0 {name=MN7
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -280 0 0 {name=l40 lab=PDB}
C {lab_pin.sym} 1820 -220 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1780 -250 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 1820 -250 0 0 {name=l43 lab=VSS}
T {PD inverter} 1860 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MP8
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -130 0 0 {name=l44 lab=VIN}
C {lab_pin.sym} 1820 -70 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 1780 -100 0 0 {name=l46 lab=PDB}
C {lab_pin.sym} 1820 -100 0 0 {name=l47 lab=VIN}
T {Pulls PB to VIN in power-down} 1860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 50 0 0 {name=MN8
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 20 0 0 {name=l48 lab=NG}
C {lab_pin.sym} 1820 80 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1780 50 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 1820 50 0 0 {name=l51 lab=VSS}
T {Holds NG low in power-down} 1860 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MN9
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l52 lab=UP}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 1820 200 0 0 {name=l55 lab=VSS}
T {Holds UP low in power-down, so the kick fires as PD falls} 1860 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l56 lab=UP}
C {lab_pin.sym} 920 230 0 0 {name=l57 lab=VSS}
T {0.2 pF keeps the kick on until MP3 carries bias current, not leakage} 980 180 0 0 0.3 0.3 {}
