v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=N3}
C {opin.sym} -400 -180 0 0 {name=p4 lab=GATE}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M1[19:0]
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
T {twenty bias units, 20 uA: GATE pole and upward slew} 40 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=M2[5:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
T {follower, 60 um so that VSG at ss, -40 C leaves N3 at 0.39 V for the cascoded sinks of gustr_gain; well on GATE keeps the 1.4 V floor at ss} 40 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=N3}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=GATE}
C {capa.sym} 300 -150 0 0 {name=C1
m=1
value=50f
footprint=1206
device="wire load"}
T {GATE wire estimate: 300 um of met2 along the pass array} 340 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -180 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 300 -120 0 0 {name=l10 lab=VSS}
