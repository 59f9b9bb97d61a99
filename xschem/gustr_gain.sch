v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=N2}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=N2R}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=FBD}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=FB}
C {opin.sym} -800 -360 0 0 {name=p7 lab=N3}
C {ipin.sym} -800 -320 0 0 {name=p8 lab=SS}
C {opin.sym} -800 -280 0 0 {name=p9 lab=HOLD}
C {ipin.sym} -800 -240 0 0 {name=p10 lab=PD}
C {ipin.sym} -800 -200 0 0 {name=p11 lab=PB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -600 0 0 {name=MB1[1:0]
L=1
W=20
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
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VSS}
T {constant-gm cell, unit device of two fingers in weak inversion} 40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MB2[15:0]
L=1
W=20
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
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=NP}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=RS}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=VSS}
T {eight units, sixteen fingers: the cell current is n*kT/q*ln 8 over RB, so gm*R holds over temperature} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=RB
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=RS}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=VSS}
T {70 kOhm of the same res_high_po as RN, so that gm of the pairs times RN is a ratio} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB1
L=8
W=10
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
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=NP}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=NP}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=VIN}
T {long PMOS mirror keeps the cell current off VIN} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPB2
L=8
W=10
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
C {lab_pin.sym} 20 170 0 0 {name=l16 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=NP}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 200 0 0 {name=l19 lab=VIN}
T {long PMOS mirror, equal to MPB1} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MX1
L=8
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
C {lab_pin.sym} 20 370 0 0 {name=l20 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 20 430 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 400 0 0 {name=l23 lab=VIN}
T {start-up: a weak pull-up from the main bias} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MX2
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
C {lab_pin.sym} 20 570 0 0 {name=l24 lab=X}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 20 630 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l27 lab=VSS}
T {start-up released once the cell runs} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MX3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l28 lab=NP}
C {lab_pin.sym} -20 800 0 0 {name=l29 lab=X}
C {lab_pin.sym} 20 830 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l31 lab=VSS}
T {start-up kick into the PMOS mirror} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 0 {name=MFT[1:0]
L=8
W=10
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
C {lab_pin.sym} 620 -630 0 0 {name=l32 lab=VIN}
C {lab_pin.sym} 580 -600 0 0 {name=l33 lab=NP}
C {lab_pin.sym} 620 -570 0 0 {name=l34 lab=TF}
C {lab_pin.sym} 620 -600 0 0 {name=l35 lab=VIN}
T {fast pair tail, two units (2.5 uA at tt)} 640 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MFA[4:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 0 {name=l36 lab=TF}
C {lab_pin.sym} 580 -400 0 0 {name=l37 lab=FBD}
C {lab_pin.sym} 620 -370 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 620 -400 0 0 {name=l39 lab=TF}
T {fast pair, PMOS for the 0.5 V input common mode, wide for weak inversion} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MFB[4:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 0 {name=l40 lab=TF}
C {lab_pin.sym} 580 -200 0 0 {name=l41 lab=FB}
C {lab_pin.sym} 620 -170 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 620 -200 0 0 {name=l43 lab=TF}
T {fast pair, equal to MFA} 640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MFD[1:0]
L=4
W=20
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
C {lab_pin.sym} 620 -30 0 0 {name=l44 lab=DA}
C {lab_pin.sym} 580 0 0 0 {name=l45 lab=DA}
C {lab_pin.sym} 620 30 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l47 lab=VSS}
T {fast side A diode} 640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MFM[1:0]
L=4
W=20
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
C {lab_pin.sym} 620 170 0 0 {name=l48 lab=NS}
C {lab_pin.sym} 580 200 0 0 {name=l49 lab=DA}
C {lab_pin.sym} 620 230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l51 lab=VSS}
T {fast side A sink onto N3, 1:1} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MFD2[1:0]
L=4
W=20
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
C {lab_pin.sym} 620 370 0 0 {name=l52 lab=DB}
C {lab_pin.sym} 580 400 0 0 {name=l53 lab=DB}
C {lab_pin.sym} 620 430 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l55 lab=VSS}
T {fast side B diode} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MFM2[1:0]
L=4
W=20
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
C {lab_pin.sym} 620 570 0 0 {name=l56 lab=DC}
C {lab_pin.sym} 580 600 0 0 {name=l57 lab=DB}
C {lab_pin.sym} 620 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l59 lab=VSS}
T {fast side B copy, 1:1} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=MFC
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
C {lab_pin.sym} 620 770 0 0 {name=l60 lab=DP}
C {lab_pin.sym} 580 800 0 0 {name=l61 lab=VCN}
C {lab_pin.sym} 620 830 0 0 {name=l62 lab=DC}
C {lab_pin.sym} 620 800 0 0 {name=l63 lab=VSS}
T {cascode: the copy crosses to a VIN-referred node} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -600 0 0 {name=MFP
L=4
W=10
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
C {lab_pin.sym} 1220 -630 0 0 {name=l64 lab=VIN}
C {lab_pin.sym} 1180 -600 0 0 {name=l65 lab=DP}
C {lab_pin.sym} 1220 -570 0 0 {name=l66 lab=DP}
C {lab_pin.sym} 1220 -600 0 0 {name=l67 lab=VIN}
T {fast side B PMOS diode} 1240 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=MFPM
L=4
W=10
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
C {lab_pin.sym} 1220 -430 0 0 {name=l68 lab=VIN}
C {lab_pin.sym} 1180 -400 0 0 {name=l69 lab=DP}
C {lab_pin.sym} 1220 -370 0 0 {name=l70 lab=N3}
C {lab_pin.sym} 1220 -400 0 0 {name=l71 lab=VIN}
T {fast side B source onto N3, 1:1} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MTP
L=8
W=10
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
C {lab_pin.sym} 1220 -230 0 0 {name=l72 lab=VIN}
C {lab_pin.sym} 1180 -200 0 0 {name=l73 lab=NP}
C {lab_pin.sym} 1220 -170 0 0 {name=l74 lab=TR}
C {lab_pin.sym} 1220 -200 0 0 {name=l75 lab=VIN}
T {slow tail reference} 1240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MTD
L=8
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
C {lab_pin.sym} 1220 -30 0 0 {name=l76 lab=TR}
C {lab_pin.sym} 1180 0 0 0 {name=l77 lab=TR}
C {lab_pin.sym} 1220 30 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l79 lab=VSS}
T {slow tail reference diode, long to keep the tail off VIN} 1240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MST[1:0]
L=8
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
C {lab_pin.sym} 1220 170 0 0 {name=l80 lab=TS}
C {lab_pin.sym} 1180 200 0 0 {name=l81 lab=TR}
C {lab_pin.sym} 1220 230 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l83 lab=VSS}
T {slow pair tail, two units} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MSA
L=4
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
C {lab_pin.sym} 1220 370 0 0 {name=l84 lab=DS}
C {lab_pin.sym} 1180 400 0 0 {name=l85 lab=N2R}
C {lab_pin.sym} 1220 430 0 0 {name=l86 lab=TS}
C {lab_pin.sym} 1220 400 0 0 {name=l87 lab=VSS}
T {slow pair, N2R side: 160 um2 keeps its offset near 1 mV, since it sets the untrimmed spread} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MSB
L=4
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
C {lab_pin.sym} 1220 570 0 0 {name=l88 lab=DT}
C {lab_pin.sym} 1180 600 0 0 {name=l89 lab=N2}
C {lab_pin.sym} 1220 630 0 0 {name=l90 lab=TS}
C {lab_pin.sym} 1220 600 0 0 {name=l91 lab=VSS}
T {slow pair, N2 side, equal to MSA} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=MSD
L=4
W=10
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
C {lab_pin.sym} 1220 770 0 0 {name=l92 lab=VIN}
C {lab_pin.sym} 1180 800 0 0 {name=l93 lab=DS}
C {lab_pin.sym} 1220 830 0 0 {name=l94 lab=DS}
C {lab_pin.sym} 1220 800 0 0 {name=l95 lab=VIN}
T {slow side A diode} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MSM[2:0]
L=4
W=10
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
C {lab_pin.sym} 1780 -600 0 0 {name=l97 lab=DS}
C {lab_pin.sym} 1820 -570 0 0 {name=l98 lab=N3}
C {lab_pin.sym} 1820 -600 0 0 {name=l99 lab=VIN}
T {slow side A source onto N3, 1:3 sets the DC gain (m about 3)} 1840 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MSD2
L=4
W=10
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
C {lab_pin.sym} 1820 -430 0 0 {name=l100 lab=VIN}
C {lab_pin.sym} 1780 -400 0 0 {name=l101 lab=DT}
C {lab_pin.sym} 1820 -370 0 0 {name=l102 lab=DT}
C {lab_pin.sym} 1820 -400 0 0 {name=l103 lab=VIN}
T {slow side B diode} 1840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MSM2
L=4
W=10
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
C {lab_pin.sym} 1780 -200 0 0 {name=l105 lab=DT}
C {lab_pin.sym} 1820 -170 0 0 {name=l106 lab=DV}
C {lab_pin.sym} 1820 -200 0 0 {name=l107 lab=VIN}
T {slow side B copy} 1840 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MSC
L=1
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
C {lab_pin.sym} 1820 -30 0 0 {name=l108 lab=DV}
C {lab_pin.sym} 1780 0 0 0 {name=l109 lab=VCP}
C {lab_pin.sym} 1820 30 0 0 {name=l110 lab=DU}
C {lab_pin.sym} 1820 0 0 0 {name=l111 lab=VIN}
T {cascode: the copy crosses to a VSS-referred node} 1840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=MCPD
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l112 lab=VIN}
C {lab_pin.sym} 1780 200 0 0 {name=l113 lab=VCP}
C {lab_pin.sym} 1820 230 0 0 {name=l114 lab=VCP}
C {lab_pin.sym} 1820 200 0 0 {name=l115 lab=VIN}
T {PMOS cascode bias, long and narrow for a VSG above MSC} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=MCPN[1:0]
L=1
W=20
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
C {lab_pin.sym} 1820 370 0 0 {name=l116 lab=VCP}
C {lab_pin.sym} 1780 400 0 0 {name=l117 lab=NB}
C {lab_pin.sym} 1820 430 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l119 lab=VSS}
T {PMOS cascode bias current} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=MSN[3:0]
L=8
W=20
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
C {lab_pin.sym} 1820 570 0 0 {name=l120 lab=DU}
C {lab_pin.sym} 1780 600 0 0 {name=l121 lab=DU}
C {lab_pin.sym} 1820 630 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l123 lab=VSS}
T {slow side B NMOS diode} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=MSNM[11:0]
L=8
W=20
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
C {lab_pin.sym} 1820 770 0 0 {name=l124 lab=NS}
C {lab_pin.sym} 1780 800 0 0 {name=l125 lab=DU}
C {lab_pin.sym} 1820 830 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l127 lab=VSS}
T {slow side B sink onto N3, 1:3} 1840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -600 0 0 {name=MFX[1:0]
L=1
W=20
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
C {lab_pin.sym} 2420 -630 0 0 {name=l128 lab=NS}
C {lab_pin.sym} 2380 -600 0 0 {name=l129 lab=NB}
C {lab_pin.sym} 2420 -570 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 2420 -600 0 0 {name=l131 lab=VSS}
T {one bias unit against RN, so the slow pair sits near balance} 2440 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -400 0 0 {name=MCS[3:0]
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
C {lab_pin.sym} 2420 -430 0 0 {name=l132 lab=N3}
C {lab_pin.sym} 2380 -400 0 0 {name=l133 lab=VCN}
C {lab_pin.sym} 2420 -370 0 0 {name=l134 lab=NS}
C {lab_pin.sym} 2420 -400 0 0 {name=l135 lab=VSS}
T {cascode of the N3 sinks: without it N3 does not follow VIN} 2440 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -200 0 0 {name=MCB
L=8
W=10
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
C {lab_pin.sym} 2420 -230 0 0 {name=l136 lab=VIN}
C {lab_pin.sym} 2380 -200 0 0 {name=l137 lab=NP}
C {lab_pin.sym} 2420 -170 0 0 {name=l138 lab=VCN}
C {lab_pin.sym} 2420 -200 0 0 {name=l139 lab=VIN}
T {cascode bias current} 2440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MCD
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
C {lab_pin.sym} 2420 -30 0 0 {name=l140 lab=VCN}
C {lab_pin.sym} 2380 0 0 0 {name=l141 lab=VCN}
C {lab_pin.sym} 2420 30 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l143 lab=VSS}
T {cascode bias diode, narrow so that NS sits near 0.2 V} 2440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 200 0 0 {name=RN[2:0]
L=538
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l144 lab=VIN,RN_N[1:0]}
C {lab_pin.sym} 2400 230 0 0 {name=l145 lab=RN_N[1:0],N3}
C {lab_pin.sym} 2380 200 0 0 {name=l146 lab=VSS}
T {1.5 MOhm to VIN: N3 and GATE follow VIN with the loop open} 2440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 400 0 0 {name=MSP[1:0]
L=4
W=10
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
C {lab_pin.sym} 2420 370 0 0 {name=l147 lab=VIN}
C {lab_pin.sym} 2380 400 0 0 {name=l148 lab=DS}
C {lab_pin.sym} 2420 430 0 0 {name=l149 lab=SB}
C {lab_pin.sym} 2420 400 0 0 {name=l150 lab=VIN}
T {saturation detector: twice side A's current} 2440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 600 0 0 {name=MSK
L=8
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
C {lab_pin.sym} 2420 570 0 0 {name=l151 lab=SB}
C {lab_pin.sym} 2380 600 0 0 {name=l152 lab=TR}
C {lab_pin.sym} 2420 630 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l154 lab=VSS}
T {against one tail unit, so SB falls when side A drops below half of balance} 2440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 800 0 0 {name=MHP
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
C {lab_pin.sym} 2420 770 0 0 {name=l155 lab=VIN}
C {lab_pin.sym} 2380 800 0 0 {name=l156 lab=SB}
C {lab_pin.sym} 2420 830 0 0 {name=l157 lab=HOLD}
C {lab_pin.sym} 2420 800 0 0 {name=l158 lab=VIN}
T {HOLD is a NAND of SB, SB2 and SS: raised when either side is low or the soft-start clamp is engaged} 2440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -600 0 0 {name=MHQ
L=0.5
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
C {lab_pin.sym} 3020 -630 0 0 {name=l159 lab=VIN}
C {lab_pin.sym} 2980 -600 0 0 {name=l160 lab=SS}
C {lab_pin.sym} 3020 -570 0 0 {name=l161 lab=HOLD}
C {lab_pin.sym} 3020 -600 0 0 {name=l162 lab=VIN}
T {strong, so HOLD rises once SS falls about 0.8 V below VIN} 3040 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -400 0 0 {name=MHN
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
C {lab_pin.sym} 3020 -430 0 0 {name=l163 lab=HOLD}
C {lab_pin.sym} 2980 -400 0 0 {name=l164 lab=SB}
C {lab_pin.sym} 3020 -370 0 0 {name=l165 lab=HN2}
C {lab_pin.sym} 3020 -400 0 0 {name=l166 lab=VSS}
T {HOLD pull-down, side A in range} 3040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -200 0 0 {name=MHM
L=4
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
C {lab_pin.sym} 3020 -230 0 0 {name=l167 lab=HN}
C {lab_pin.sym} 2980 -200 0 0 {name=l168 lab=SS}
C {lab_pin.sym} 3020 -170 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 3020 -200 0 0 {name=l170 lab=VSS}
T {weak and long, against MHQ} 3040 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MQP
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
C {lab_pin.sym} 3020 -30 0 0 {name=l171 lab=VIN}
C {lab_pin.sym} 2980 0 0 0 {name=l172 lab=PD}
C {lab_pin.sym} 3020 30 0 0 {name=l173 lab=PDB}
C {lab_pin.sym} 3020 0 0 0 {name=l174 lab=VIN}
T {power-down inverter} 3040 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 200 0 0 {name=MQN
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
C {lab_pin.sym} 3020 170 0 0 {name=l175 lab=PDB}
C {lab_pin.sym} 2980 200 0 0 {name=l176 lab=PD}
C {lab_pin.sym} 3020 230 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l178 lab=VSS}
T {power-down inverter} 3040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=MQ1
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
C {lab_pin.sym} 3020 370 0 0 {name=l179 lab=NB}
C {lab_pin.sym} 2980 400 0 0 {name=l180 lab=PD}
C {lab_pin.sym} 3020 430 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 3020 400 0 0 {name=l182 lab=VSS}
T {power-down: cell current off} 3040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 600 0 0 {name=MQ2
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
C {lab_pin.sym} 3020 570 0 0 {name=l183 lab=X}
C {lab_pin.sym} 2980 600 0 0 {name=l184 lab=PD}
C {lab_pin.sym} 3020 630 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 3020 600 0 0 {name=l186 lab=VSS}
T {power-down: start-up kick off} 3040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 800 0 0 {name=MQ3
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
C {lab_pin.sym} 3020 770 0 0 {name=l187 lab=VIN}
C {lab_pin.sym} 2980 800 0 0 {name=l188 lab=PDB}
C {lab_pin.sym} 3020 830 0 0 {name=l189 lab=NP}
C {lab_pin.sym} 3020 800 0 0 {name=l190 lab=VIN}
T {power-down: PMOS mirror off} 3040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -600 0 0 {name=MSQ[1:0]
L=4
W=10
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
C {lab_pin.sym} 3620 -570 0 0 {name=l191 lab=SB2}
C {lab_pin.sym} 3580 -600 0 0 {name=l192 lab=DT}
C {lab_pin.sym} 3620 -630 0 0 {name=l193 lab=VIN}
C {lab_pin.sym} 3620 -600 0 1 {name=l194 lab=VIN}
T {second detector: twice side B's current} 3640 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -400 0 0 {name=MSK2
L=8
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
C {lab_pin.sym} 3620 -430 0 0 {name=l195 lab=SB2}
C {lab_pin.sym} 3580 -400 0 0 {name=l196 lab=TR}
C {lab_pin.sym} 3620 -370 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 3620 -400 0 1 {name=l198 lab=VSS}
T {against one tail unit, so SB2 falls when side B drops below half of balance, as it does while the soft-start target holds FBD above balance} 3640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -200 0 0 {name=MHP2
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
C {lab_pin.sym} 3620 -170 0 0 {name=l199 lab=HOLD}
C {lab_pin.sym} 3580 -200 0 0 {name=l200 lab=SB2}
C {lab_pin.sym} 3620 -230 0 0 {name=l201 lab=VIN}
C {lab_pin.sym} 3620 -200 0 1 {name=l202 lab=VIN}
T {HOLD pull-up, side B low} 3640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MHN2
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
C {lab_pin.sym} 3620 -30 0 0 {name=l203 lab=HN2}
C {lab_pin.sym} 3580 0 0 0 {name=l204 lab=SB2}
C {lab_pin.sym} 3620 30 0 0 {name=l205 lab=HN}
C {lab_pin.sym} 3620 0 0 1 {name=l206 lab=VSS}
T {HOLD pull-down, side B in range} 3640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -600 0 0 {name=MFK
L=4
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
C {lab_pin.sym} 3920 -630 0 0 {name=l207 lab=FK}
C {lab_pin.sym} 3880 -600 0 0 {name=l208 lab=DA}
C {lab_pin.sym} 3920 -570 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 3920 -600 0 1 {name=l210 lab=VSS}
T {quarter copy of the fast pair FBD side} 3940 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -400 0 0 {name=MFR
L=16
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
C {lab_pin.sym} 3920 -370 0 0 {name=l211 lab=FK}
C {lab_pin.sym} 3880 -400 0 0 {name=l212 lab=NP}
C {lab_pin.sym} 3920 -430 0 0 {name=l213 lab=VIN}
C {lab_pin.sym} 3920 -400 0 1 {name=l214 lab=VIN}
T {about 1/20 of a tail unit: FK rises once the FBD side carries less than a fifth of its balance current, with FBD 60 to 100 mV above FB} 3940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -200 0 0 {name=MFS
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3920 -230 0 0 {name=l215 lab=SB}
C {lab_pin.sym} 3880 -200 0 0 {name=l216 lab=FK}
C {lab_pin.sym} 3920 -170 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 3920 -200 0 1 {name=l218 lab=VSS}
T {raises HOLD through SB while FB lags far below FBD, as it does while VIN ramps and the filter has not followed the ramp target} 3940 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -200 0 0 {name=MSS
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4220 -170 0 0 {name=l240 lab=N3}
C {lab_pin.sym} 4180 -200 0 0 {name=l241 lab=SS}
C {lab_pin.sym} 4220 -230 0 0 {name=l242 lab=VIN}
C {lab_pin.sym} 4220 -200 0 1 {name=l243 lab=VIN}
T {N3 pull-up while SS is low: holds the pass off while the gain stage starts after PD falls (a 60 mA spike at ff otherwise), and helps the GATE clamp, which the follower can overpower} 4240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -600 0 0 {name=CN2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -630 0 1 {name=l244 lab=N2}
C {lab_pin.sym} 4500 -570 0 1 {name=l245 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -600 0 0 {name=CN2R model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -630 0 1 {name=l246 lab=N2R}
C {lab_pin.sym} 4800 -570 0 1 {name=l247 lab=VIN}
T {2 pF from N2 and from N2R to VIN, matched: at 14 nA per branch both nodes must follow a fast VIN step together, or the slow pair reads the step as a low output} 4500 -680 0 0 0.2 0.2 {}
