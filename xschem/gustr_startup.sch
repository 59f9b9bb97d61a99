v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=GATE}
C {opin.sym} -400 -20 0 0 {name=p8 lab=READY}
C {opin.sym} -400 20 0 0 {name=p9 lab=SS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
L=2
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
T {trips at 0.75 to 1.1 V against the weak pull-up} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=schmitt}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP1
L=20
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
T {long pull-up keeps EN at 1.8 V under 0.2 uA} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=pullup}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MP2
L=20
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
T {second half of the pull-up} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=pullup}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=schmitt}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MP3
L=20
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
T {extra pull-up while disabled sets the hysteresis} 940 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=hysteresis}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP4
L=0.5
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
T {hysteresis switch} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=hysteresis}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=enable}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=schmitt}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MP5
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
T {inverter} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=schmitt}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=enable}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MN5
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
T {inverter} 1840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=enable}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=schmitt}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MP6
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
T {drives the power-down gates} 2140 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=enable}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=PD}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MN6
L=0.5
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
T {PD driver} 2440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l33 lab=PD}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=enable}
C {lab_pin.sym} 2420 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=MR1
L=0.5
W=1.25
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
T {pass replica, 1/1920 of its width} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} -20 250 0 0 {name=l38 lab=GATE}
C {lab_pin.sym} 20 280 0 1 {name=l39 lab=replica}
C {lab_pin.sym} 20 250 0 1 {name=l40 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=MN2[9:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {replica mirror, 10:1 with MN3} 340 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 220 0 1 {name=l41 lab=replica}
C {lab_pin.sym} 280 250 0 0 {name=l42 lab=replica}
C {lab_pin.sym} 320 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=MN3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {replica share against the reference} 640 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 220 0 1 {name=l45 lab=SS}
C {lab_pin.sym} 580 250 0 0 {name=l46 lab=replica}
C {lab_pin.sym} 620 280 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 250 0 0 {name=MP7[1:0]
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
T {2 uA reference sets the 35 mA limit} 940 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 220 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 880 250 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 920 280 0 1 {name=l51 lab=SS}
C {lab_pin.sym} 920 250 0 1 {name=l52 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=MP8
L=0.5
W=40
nf=4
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
T {GATE pull-up, 2 mA against the follower sink} 1240 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1180 250 0 0 {name=l54 lab=SS}
C {lab_pin.sym} 1220 280 0 1 {name=l55 lab=GATE}
C {lab_pin.sym} 1220 250 0 1 {name=l56 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 250 0 0 {name=MN4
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
T {PD turns MP8 fully on and holds GATE at VIN} 1540 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 220 0 1 {name=l57 lab=SS}
C {lab_pin.sym} 1480 250 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 1520 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 250 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF Miller capacitor damps the clamp loop} 1840 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 220 0 1 {name=l61 lab=SS}
C {lab_pin.sym} 1800 280 0 1 {name=l62 lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 250 0 0 {name=MP9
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
T {1 uA READY bias} 2140 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 220 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 2080 250 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 2120 280 0 1 {name=l65 lab=bias}
C {lab_pin.sym} 2120 250 0 1 {name=l66 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 250 0 0 {name=MN7[3:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {4:1 mirror} 2440 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 220 0 1 {name=l67 lab=bias}
C {lab_pin.sym} 2380 250 0 0 {name=l68 lab=bias}
C {lab_pin.sym} 2420 280 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MN8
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {0.25 uA sink sets the falling threshold} 40 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l71 lab=sense}
C {lab_pin.sym} -20 500 0 0 {name=l72 lab=bias}
C {lab_pin.sym} 20 530 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MN9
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {adds 0.25 uA while READY is low} 340 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 470 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 280 500 0 0 {name=l76 lab=bias}
C {lab_pin.sym} 320 530 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN10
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
model=nfet_01v8
spiceprefix=X
}
T {hysteresis switch} 640 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 470 0 1 {name=l79 lab=sense}
C {lab_pin.sym} 580 500 0 0 {name=l80 lab=sense_b}
C {lab_pin.sym} 620 530 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 620 500 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP10
L=4
W=0.42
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
T {its VSG is VOUT, so READY trips near 1.3 V} 940 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 1 {name=l83 lab=VOUT}
C {lab_pin.sym} 880 500 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 920 530 0 1 {name=l85 lab=sense}
C {lab_pin.sym} 920 500 0 1 {name=l86 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MN11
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
T {READY low while PD} 1240 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 1 {name=l87 lab=sense}
C {lab_pin.sym} 1180 500 0 0 {name=l88 lab=PD}
C {lab_pin.sym} 1220 530 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MP11
L=1
W=0.42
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
T {long devices limit crossover current} 1540 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 470 0 1 {name=l91 lab=VOUT}
C {lab_pin.sym} 1480 500 0 0 {name=l92 lab=sense}
C {lab_pin.sym} 1520 530 0 1 {name=l93 lab=sense_b}
C {lab_pin.sym} 1520 500 0 1 {name=l94 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MN12
L=1
W=0.42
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
T {inverter} 1840 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 470 0 1 {name=l95 lab=sense_b}
C {lab_pin.sym} 1780 500 0 0 {name=l96 lab=sense}
C {lab_pin.sym} 1820 530 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MP12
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
T {READY driver} 2140 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 470 0 1 {name=l99 lab=VOUT}
C {lab_pin.sym} 2080 500 0 0 {name=l100 lab=sense_b}
C {lab_pin.sym} 2120 530 0 1 {name=l101 lab=READY}
C {lab_pin.sym} 2120 500 0 1 {name=l102 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MN13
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
T {READY driver} 2440 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 470 0 1 {name=l103 lab=READY}
C {lab_pin.sym} 2380 500 0 0 {name=l104 lab=sense_b}
C {lab_pin.sym} 2420 530 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2420 500 0 1 {name=l106 lab=VSS}
