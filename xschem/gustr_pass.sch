v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VIN}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=GATE}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1[59:0]
L=0.5
W=40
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
T {2.4 mm in 60 fingers of 40 um: 20 mA at VSG 1.5 V at ss, -40 C. Fingers of 40 um rather than 10 um keep the device count of every bench down; gate poly of 80 squares a finger adds under 1 ns to the GATE pole} 60 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VOUT}
