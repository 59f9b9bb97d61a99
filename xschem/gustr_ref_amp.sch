v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=FB}
C {opin.sym} -800 -480 0 0 {name=p4 lab=N2}
C {opin.sym} -800 -440 0 0 {name=p5 lab=N2R}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=PD}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=M1
L=0.5
W=20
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
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=N2}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=N2}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VIN}
T {enhancement-side diode, 100 um in five fingers, wide so that it stays in weak inversion at ff, 125 C: FB to N2 gain 0.80 to 0.99} 40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M2[4:0]
L=0.5
W=20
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
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=N2R}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=N2R}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=VIN}
T {native-side diode, equal to M1: N2R is where N2 sits at balance} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M3
L=1
W=40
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
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=YE}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=VC}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=XE}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VSS}
T {lower cascode, wide for the 40 uA branch at ff, 125 C} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M4
L=1
W=40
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
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=YN}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
T {lower cascode, equal to M3} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M3B
L=1
W=40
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
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=N2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=VC2}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=YE}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {upper cascode: a second level keeps VIN ripple off N2 minus N2R} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M4B
L=1
W=40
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
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=N2R}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=VC2}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=YN}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=VSS}
T {upper cascode, equal to M3B} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M5_0
L=0.5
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
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=XE}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=VSS}
T {1200 um at minimum length in 120 fingers of 10 um, in weak inversion: six times the native width sets the FB drift. One finger stands apart as M5_0 so that the stability bench can read its operating point} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M5[119:1]
L=0.5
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
C {lab_pin.sym} 20 770 0 0 {name=l29 lab=XE}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 20 830 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 0 {name=M1[4:1]
L=0.5
W=20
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
C {lab_pin.sym} 620 -630 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 580 -600 0 0 {name=l34 lab=N2}
C {lab_pin.sym} 620 -570 0 0 {name=l35 lab=N2}
C {lab_pin.sym} 620 -600 0 0 {name=l36 lab=VIN}
T {the other four fingers of M1} 640 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 -200 0 0 {name=M6[19:0]
L=0.9
W=10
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
C {lab_pin.sym} 1220 -230 0 0 {name=l73 lab=XN}
C {lab_pin.sym} 1180 -200 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1220 -170 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l76 lab=VSS}
T {native at VGS 0 sets the branch current: 1.6 uA at tt, 23 nA at ss, -40 C} 1240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M7[1:0]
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
C {lab_pin.sym} 1220 -30 0 0 {name=l77 lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 1220 30 0 0 {name=l79 lab=VC2}
C {lab_pin.sym} 1220 0 0 0 {name=l80 lab=VIN}
T {two bias units, 2 uA for the cascode gates} 1240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M8B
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
C {lab_pin.sym} 1220 170 0 0 {name=l81 lab=VC2}
C {lab_pin.sym} 1180 200 0 0 {name=l82 lab=VC2}
C {lab_pin.sym} 1220 230 0 0 {name=l83 lab=VC}
C {lab_pin.sym} 1220 200 0 0 {name=l84 lab=VSS}
T {one VGS above VC for the upper cascodes} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=M8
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
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=VC}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=VC}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=VR}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VSS}
T {a quarter of the cascode width, so VC rises with the branch current} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=R1[5:0]
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l89 lab=VR,RS[4:0]}
C {lab_pin.sym} 1200 630 0 0 {name=l90 lab=RS[4:0],VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l91 lab=VSS}
T {about 0.3 V at 2 uA: drain headroom of M5 and M6. 120 um in six segments, as drawn} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M9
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
C {lab_pin.sym} 1220 770 0 0 {name=l92 lab=VC}
C {lab_pin.sym} 1180 800 0 0 {name=l93 lab=PD}
C {lab_pin.sym} 1220 830 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l95 lab=VSS}
T {power-down: cascodes off cuts both branches} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=M10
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
C {lab_pin.sym} 1820 -630 0 0 {name=l96 lab=VIN}
C {lab_pin.sym} 1780 -600 0 0 {name=l97 lab=PD}
C {lab_pin.sym} 1820 -570 0 0 {name=l98 lab=PDB}
C {lab_pin.sym} 1820 -600 0 0 {name=l99 lab=VIN}
T {power-down inverter} 1840 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M11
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
C {lab_pin.sym} 1820 -430 0 0 {name=l100 lab=PDB}
C {lab_pin.sym} 1780 -400 0 0 {name=l101 lab=PD}
C {lab_pin.sym} 1820 -370 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1820 -400 0 0 {name=l103 lab=VSS}
T {power-down inverter} 1840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M12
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
C {lab_pin.sym} 1820 -230 0 0 {name=l104 lab=VIN}
C {lab_pin.sym} 1780 -200 0 0 {name=l105 lab=PDB}
C {lab_pin.sym} 1820 -170 0 0 {name=l106 lab=N2}
C {lab_pin.sym} 1820 -200 0 0 {name=l107 lab=VIN}
T {holds N2 at VIN in power-down} 1840 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M13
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
C {lab_pin.sym} 1820 -30 0 0 {name=l108 lab=VIN}
C {lab_pin.sym} 1780 0 0 0 {name=l109 lab=PDB}
C {lab_pin.sym} 1820 30 0 0 {name=l110 lab=N2R}
C {lab_pin.sym} 1820 0 0 0 {name=l111 lab=VIN}
T {holds N2R at VIN in power-down} 1840 -40 0 0 0.2 0.2 {}
