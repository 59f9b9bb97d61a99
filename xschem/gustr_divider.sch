v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VOUT}
C {opin.sym} -600 -360 0 0 {name=p2 lab=FBD}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=T0}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=T1}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=T2}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=T3}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=T4}
C {opin.sym} -600 -80 0 0 {name=p9 lab=FB}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=HOLD}
C {ipin.sym} -600 0 0 0 {name=p11 lab=READY}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -400 0 0 {name=RT[11:0]
L=48.81
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VOUT,NT[10:0]}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=NT[10:0],NX}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {Rtop, about 293 kOhm in 12 equal units, above trim segment 4. L puts the mean of the 30 tt mismatch samples at 1.800 V at code 16, so that the range covers that mean +-4 sigma with codes to spare; the nominal tt part sits at 1.798 V} 80 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=C1 model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l4 lab=FBD}
C {lab_pin.sym} 900 -370 0 0 {name=l5 lab=VOUT}
T {Cff 1.63 pF, zero near 330 kHz with Rtop. Bottom plate (c1) on VOUT keeps its parasitic off FBD} 980 -420 0 0 0.3 0.3 {}
C {capa.sym} 900 -250 0 0 {name=C2
value=10f
}
C {lab_pin.sym} 900 -280 0 0 {name=l6 lab=FBD}
C {lab_pin.sym} 900 -220 0 0 {name=l7 lab=VSS}
T {FBD wire load estimate, 10 fF for about 100 um of met2 to the fast pair} 980 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -250 0 0 {name=RB[5:0]
L=37.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -280 0 0 {name=l8 lab=FBD,NB[4:0]}
C {lab_pin.sym} 0 -220 0 0 {name=l9 lab=NB[4:0],TAP3}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=VSS}
T {Rbot fixed part, 109 kOhm in 6 units} 80 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -100 0 0 {name=RS4[40:0]
L=2.935
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=NX,S4[39:0]}
C {lab_pin.sym} 0 -70 0 0 {name=l12 lab=S4[39:0],FBD}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=VSS}
T {Trim segment 4, 41 units at the bottom of Rtop: the same step as 16 LSB units in Rbot. Its switch is open for codes 16 to 31, so the reset code 10000 needs no switch closed, and the output target does not step when the register wakes up during the soft start} 80 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M4[7:0]
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=l14 lab=NX}
C {lab_pin.sym} 880 -100 0 0 {name=l15 lab=G4}
C {lab_pin.sym} 920 -70 0 0 {name=l16 lab=FBD}
C {lab_pin.sym} 920 -100 0 0 {name=l17 lab=VSS}
T {Switch at the FBD end of Rtop, where its VGS is about 1.3 V} 980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 50 0 0 {name=RS3[7:0]
L=2.9
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 20 0 0 {name=l18 lab=TAP3,S3[6:0]}
C {lab_pin.sym} 0 80 0 0 {name=l19 lab=S3[6:0],TAP2}
C {lab_pin.sym} -20 50 0 0 {name=l20 lab=VSS}
T {Trim segment 3, 8 LSB units} 80 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=M3[7:0]
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 20 0 0 {name=l21 lab=TAP3}
C {lab_pin.sym} 880 50 0 0 {name=l22 lab=T3}
C {lab_pin.sym} 920 80 0 0 {name=l23 lab=TAP2}
C {lab_pin.sym} 920 50 0 0 {name=l24 lab=VSS}
T {Ron 14 Ohm at ff 125 C, 3.3% of the LSB unit} 980 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=RS2[3:0]
L=2.9
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=TAP2,S2[2:0]}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=S2[2:0],TAP1}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=VSS}
T {Trim segment 2, 4 LSB units} 80 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M2[7:0]
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 0 {name=l28 lab=TAP2}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=T2}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=TAP1}
C {lab_pin.sym} 920 200 0 0 {name=l31 lab=VSS}
T {Ron 14 Ohm at ff 125 C, 3.3% of the LSB unit} 980 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 350 0 0 {name=RS1[1:0]
L=2.9
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 320 0 0 {name=l32 lab=TAP1,S1}
C {lab_pin.sym} 0 380 0 0 {name=l33 lab=S1,TAP0}
C {lab_pin.sym} -20 350 0 0 {name=l34 lab=VSS}
T {Trim segment 1, 2 LSB units} 80 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=M1[7:0]
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 320 0 0 {name=l35 lab=TAP1}
C {lab_pin.sym} 880 350 0 0 {name=l36 lab=T1}
C {lab_pin.sym} 920 380 0 0 {name=l37 lab=TAP0}
C {lab_pin.sym} 920 350 0 0 {name=l38 lab=VSS}
T {Ron 14 Ohm at ff 125 C, 3.3% of the LSB unit} 980 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 500 0 0 {name=RS0
L=2.9
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l39 lab=TAP0}
C {lab_pin.sym} 0 530 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=VSS}
T {LSB unit 474 Ohm, 5 mV output step at 5 uA} 80 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M0[7:0]
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 0 {name=l42 lab=TAP0}
C {lab_pin.sym} 880 500 0 0 {name=l43 lab=T0}
C {lab_pin.sym} 920 530 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l45 lab=VSS}
T {Ron 14 Ohm at ff 125 C, 3.3% of the LSB unit} 980 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -400 0 0 {name=RF[15:0]
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l100 lab=FBD,RF_N[14:0]}
C {lab_pin.sym} 1800 -370 0 0 {name=l101 lab=RF_N[14:0],FB}
C {lab_pin.sym} 1780 -400 0 0 {name=l102 lab=VSS}
T {Filter resistor R_f, 3 MOhm in 16 units: with C_f a corner near 5 kHz, so FB carries only the slow part of VOUT} 1880 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -250 0 0 {name=CF model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -280 0 0 {name=l103 lab=FB}
C {lab_pin.sym} 1800 -220 0 0 {name=l104 lab=VSS}
T {Filter capacitor C_f, 9.8 pF. Top plate on FB, bottom plate to VSS} 1880 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MH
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
C {lab_pin.sym} 1820 -130 0 0 {name=l105 lab=FBD}
C {lab_pin.sym} 1780 -100 0 0 {name=l106 lab=HOLD}
C {lab_pin.sym} 1820 -70 0 0 {name=l107 lab=FB}
C {lab_pin.sym} 1820 -100 0 0 {name=l108 lab=VSS}
T {Hold switch across R_f: ties FB to FBD while the slow path is saturated, so the filter cannot wind up. VDS is near zero in regulation, so its leakage does not matter} 1880 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=MRP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -370 0 0 {name=l109 lab=READYB}
C {lab_pin.sym} 2680 -400 0 0 {name=l110 lab=READY}
C {lab_pin.sym} 2720 -430 0 0 {name=l111 lab=VOUT}
C {lab_pin.sym} 2720 -400 0 1 {name=l112 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -250 0 0 {name=MRN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -280 0 0 {name=l113 lab=READYB}
C {lab_pin.sym} 2680 -250 0 0 {name=l114 lab=READY}
C {lab_pin.sym} 2720 -220 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2720 -250 0 1 {name=l116 lab=VSS}
T {READY inverted} 2740 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=MGP1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 -370 0 0 {name=l117 lab=GN}
C {lab_pin.sym} 3080 -400 0 0 {name=l118 lab=T4}
C {lab_pin.sym} 3120 -430 0 0 {name=l119 lab=VOUT}
C {lab_pin.sym} 3120 -400 0 1 {name=l120 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -250 0 0 {name=MGP2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 -220 0 0 {name=l121 lab=G4}
C {lab_pin.sym} 3080 -250 0 0 {name=l122 lab=READYB}
C {lab_pin.sym} 3120 -280 0 0 {name=l123 lab=GN}
C {lab_pin.sym} 3120 -250 0 1 {name=l124 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=MGN1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 -130 0 0 {name=l125 lab=G4}
C {lab_pin.sym} 3080 -100 0 0 {name=l126 lab=T4}
C {lab_pin.sym} 3120 -70 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3120 -100 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 50 0 0 {name=MGN2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 20 0 0 {name=l129 lab=G4}
C {lab_pin.sym} 3080 50 0 0 {name=l130 lab=READYB}
C {lab_pin.sym} 3120 80 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3120 50 0 1 {name=l132 lab=VSS}
T {G4 is T4 inverted, and held low while READY is low. Below about 0.8 V of VOUT the register's outputs cannot rise, so the switch must stay open until READY whatever T4 reads} 3140 -460 0 0 0.3 0.3 {}
