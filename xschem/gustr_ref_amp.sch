v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=FB}
C {opin.sym} -400 -180 0 0 {name=p4 lab=N2}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M1
L=1
W=4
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
T {mirror diode, L sets gain at N2} 40 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ND}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=ND}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M2
L=1
W=4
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
T {mirror output, same as M1} 340 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=ND}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=N2}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=M3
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
T {cascode, equal to M4 so that both branches have the same output conductance; wide to stay in weak inversion when hot} 40 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=ND}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=VC}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=XE}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 0 {name=M4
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
T {cascode, keeps N2 small} 340 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -180 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 320 -120 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 320 -150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M5[23:0]
L=0.5
W=100
nf=10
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
T {2.4 mm in deep weak inversion: with four natives this size ratio nulls the FB drift (FB within 3 mV, -40 to 125 C)} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=XE}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 0 0 0 {name=M6[3:0]
L=0.9
W=100
nf=10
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
T {native at VGS 0, 1.6 uA per 100 um at tt: four set the branch current} 340 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M7[1:0]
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
T {two bias units, 2 uA for the cascode gate} 640 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 620 -270 0 0 {name=l27 lab=VC}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -150 0 0 {name=M8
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
T {a quarter of the cascode width, so VC rises with the branch current} 640 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -180 0 0 {name=l29 lab=VC}
C {lab_pin.sym} 580 -150 0 0 {name=l30 lab=VC}
C {lab_pin.sym} 620 -120 0 0 {name=l31 lab=VR}
C {lab_pin.sym} 620 -150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R1
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {about 0.3 V at 2 uA: drain headroom of M5 and M6} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l33 lab=VR}
C {lab_pin.sym} 600 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -150 0 0 {name=M9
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
T {power-down: cascodes off cuts both branches} 940 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -180 0 0 {name=l36 lab=VC}
C {lab_pin.sym} 880 -150 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 920 -120 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 920 -150 0 0 {name=l39 lab=VSS}
C {capa.sym} 900 0 0 0 {name=C1
m=1
value=20f
footprint=1206
device="wire load"}
T {N2 wire estimate: 100 um of met1 between the cascode drain and the follower gate} 940 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 0 {name=l40 lab=N2}
C {lab_pin.sym} 900 30 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=M10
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
T {power-down inverter} 1240 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -330 0 0 {name=lm100 lab=VIN}
C {lab_pin.sym} 1180 -300 0 0 {name=lm101 lab=PD}
C {lab_pin.sym} 1220 -270 0 0 {name=lm102 lab=PDB}
C {lab_pin.sym} 1220 -300 0 0 {name=lm103 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -150 0 0 {name=M11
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
T {power-down inverter} 1240 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -180 0 0 {name=lm110 lab=PDB}
C {lab_pin.sym} 1180 -150 0 0 {name=lm111 lab=PD}
C {lab_pin.sym} 1220 -120 0 0 {name=lm112 lab=VSS}
C {lab_pin.sym} 1220 -150 0 0 {name=lm113 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=M12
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
T {holds N2 at VIN in power-down so that the follower draws nothing} 1540 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -330 0 0 {name=lm120 lab=VIN}
C {lab_pin.sym} 1480 -300 0 0 {name=lm121 lab=PDB}
C {lab_pin.sym} 1520 -270 0 0 {name=lm122 lab=N2}
C {lab_pin.sym} 1520 -300 0 0 {name=lm123 lab=VIN}
