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
W=100
nf=5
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
T {enhancement-side diode, wide so that it stays in weak inversion at ff, 125 C: FB to N2 gain 0.80 to 0.99} 40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M2
L=0.5
W=100
nf=5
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
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=XE}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=VSS}
T {12 units of 100 um at minimum length in weak inversion: six times the native area sets the FB drift. Drawn as separate instances so that the stability bench can read one unit's operating point} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M5_1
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
C {lab_pin.sym} 20 770 0 0 {name=l29 lab=XE}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 20 830 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -600 0 0 {name=M5_2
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
C {lab_pin.sym} 620 -630 0 0 {name=l33 lab=XE}
C {lab_pin.sym} 580 -600 0 0 {name=l34 lab=FB}
C {lab_pin.sym} 620 -570 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=M5_3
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
C {lab_pin.sym} 620 -430 0 0 {name=l37 lab=XE}
C {lab_pin.sym} 580 -400 0 0 {name=l38 lab=FB}
C {lab_pin.sym} 620 -370 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=M5_4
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
C {lab_pin.sym} 620 -230 0 0 {name=l41 lab=XE}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=FB}
C {lab_pin.sym} 620 -170 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M5_5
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
C {lab_pin.sym} 620 -30 0 0 {name=l45 lab=XE}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=FB}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=M5_6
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
C {lab_pin.sym} 620 170 0 0 {name=l49 lab=XE}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=FB}
C {lab_pin.sym} 620 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M5_7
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
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=XE}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=FB}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=M5_8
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
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=XE}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=FB}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M5_9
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
C {lab_pin.sym} 620 770 0 0 {name=l61 lab=XE}
C {lab_pin.sym} 580 800 0 0 {name=l62 lab=FB}
C {lab_pin.sym} 620 830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -600 0 0 {name=M5_10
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
C {lab_pin.sym} 1220 -630 0 0 {name=l65 lab=XE}
C {lab_pin.sym} 1180 -600 0 0 {name=l66 lab=FB}
C {lab_pin.sym} 1220 -570 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M5_11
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
C {lab_pin.sym} 1220 -430 0 0 {name=l69 lab=XE}
C {lab_pin.sym} 1180 -400 0 0 {name=l70 lab=FB}
C {lab_pin.sym} 1220 -370 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 -200 0 0 {name=M6[1:0]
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=R1
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l89 lab=VR}
C {lab_pin.sym} 1200 630 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l91 lab=VSS}
T {about 0.3 V at 2 uA: drain headroom of M5 and M6} 1240 560 0 0 0.2 0.2 {}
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
