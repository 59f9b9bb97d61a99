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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=MP8[3:0]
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MRC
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
T {ramp current, about 1/35 of a PB unit (20 to 40 nA over the corners): the L=20 keeps the ramp capacitor small} 40 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l108 lab=PB}
C {lab_pin.sym} 20 830 0 1 {name=l109 lab=GC}
C {lab_pin.sym} 20 800 0 1 {name=l110 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MRS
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
T {the ramp pauses while the current clamp is engaged, so the target never runs ahead of a clamped output} 340 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 1 {name=l111 lab=GC}
C {lab_pin.sym} 280 800 0 0 {name=l112 lab=SSB}
C {lab_pin.sym} 320 830 0 1 {name=l113 lab=G}
C {lab_pin.sym} 320 800 0 1 {name=l114 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MIP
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
T {SS inverter, PMOS strong: trips near 2.3 V, between the engaged (1.5 V) and idle (VIN) clamp} 640 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 580 800 0 0 {name=l116 lab=SS}
C {lab_pin.sym} 620 830 0 1 {name=l117 lab=SSB}
C {lab_pin.sym} 620 800 0 1 {name=l118 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=MIN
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
T {weak NMOS of the SS inverter} 940 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 770 0 1 {name=l119 lab=SSB}
C {lab_pin.sym} 880 800 0 0 {name=l120 lab=SS}
C {lab_pin.sym} 920 830 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MRR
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
T {resets the ramp while powered down} 1240 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l123 lab=G}
C {lab_pin.sym} 1180 800 0 0 {name=l124 lab=PD}
C {lab_pin.sym} 1220 830 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CR model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {3.5 pF ramp capacitor: G rises at 6 to 11 V/ms over the corners} 1540 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 770 0 1 {name=l127 lab=G}
C {lab_pin.sym} 1500 830 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MRT
L=2
W=24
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
T {tail, 12 PB units (10 to 14 uA): above the 8 uA that holds the target at 0 V with the divider at res low} 40 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} -20 1100 0 0 {name=l130 lab=PB}
C {lab_pin.sym} 20 1130 0 1 {name=l131 lab=TT}
C {lab_pin.sym} 20 1100 0 1 {name=l132 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1100 0 0 {name=MRW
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
model=pfet_g5v0d10v5
spiceprefix=X
}
T {tail switch: opens once G passes VIN less a threshold, so the finished ramp draws nothing} 340 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 1 {name=l133 lab=TT}
C {lab_pin.sym} 280 1100 0 0 {name=l134 lab=G}
C {lab_pin.sym} 320 1130 0 1 {name=l135 lab=TS}
C {lab_pin.sym} 320 1100 0 1 {name=l136 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1100 0 0 {name=MRA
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
T {soft-start side: its share of the tail lifts FBD and so holds the target below the final output} 640 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 1 {name=l137 lab=TSA}
C {lab_pin.sym} 580 1100 0 0 {name=l138 lab=G}
C {lab_pin.sym} 620 1130 0 1 {name=l139 lab=FBD}
C {lab_pin.sym} 620 1100 0 1 {name=l140 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1100 0 0 {name=MRB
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
T {the other side, at the NMOS diode voltage: the ramp window sits near 0.9 V of G whatever VIN} 940 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 1 {name=l141 lab=TSB}
C {lab_pin.sym} 880 1100 0 0 {name=l142 lab=bias}
C {lab_pin.sym} 920 1130 0 1 {name=l143 lab=RB}
C {lab_pin.sym} 920 1100 0 1 {name=l144 lab=VIN}
C {iopin.sym} -400 60 0 0 {name=p10 lab=FBD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1100 0 0 {name=RDA
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l145 lab=TS}
C {lab_pin.sym} 1200 1130 0 0 {name=l146 lab=TSA}
C {lab_pin.sym} 1180 1100 0 0 {name=l147 lab=VSS}
T {50 kOhm degeneration: with 6 uA at the hand-over it spreads the target's rise over about 1 V of G, so the output ramps at 11 to 16 mA into 1 uF and not at the clamp} 1240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1100 0 0 {name=RDB
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 1070 0 0 {name=l148 lab=TS}
C {lab_pin.sym} 1500 1130 0 0 {name=l149 lab=TSB}
C {lab_pin.sym} 1480 1100 0 0 {name=l150 lab=VSS}
T {the same on the other side, so that the pair stays symmetric} 1540 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=MRY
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
T {disarms the clamp once READY is high: the replica's mismatch puts its limit as low as 15 mA at 125 C, under a full load} 1840 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 770 0 1 {name=l151 lab=replica}
C {lab_pin.sym} 1780 800 0 0 {name=l152 lab=READY}
C {lab_pin.sym} 1820 830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MRD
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
C {lab_pin.sym} 20 1370 0 0 {name=l155 lab=RB}
C {lab_pin.sym} -20 1400 0 0 {name=l156 lab=RB}
C {lab_pin.sym} 20 1430 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l158 lab=VSS}
T {the bias side of the ramp pair returns through a diode} 40 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1400 0 0 {name=MDM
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
C {lab_pin.sym} 320 1370 0 0 {name=l159 lab=DT}
C {lab_pin.sym} 280 1400 0 0 {name=l160 lab=RB}
C {lab_pin.sym} 320 1430 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 320 1400 0 1 {name=l162 lab=VSS}
T {its copy against one PB unit: DT stays high until the bias side takes one of the 12 tail units, well before the target crosses 0 V at about four} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1400 0 0 {name=MDP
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
C {lab_pin.sym} 620 1430 0 0 {name=l163 lab=DT}
C {lab_pin.sym} 580 1400 0 0 {name=l164 lab=PB}
C {lab_pin.sym} 620 1370 0 0 {name=l165 lab=VIN}
C {lab_pin.sym} 620 1400 0 1 {name=l166 lab=VIN}
T {one PB unit} 640 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1400 0 0 {name=MDL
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
C {lab_pin.sym} 920 1430 0 0 {name=l167 lab=SD}
C {lab_pin.sym} 880 1400 0 0 {name=l168 lab=G}
C {lab_pin.sym} 920 1370 0 0 {name=l169 lab=SS}
C {lab_pin.sym} 920 1400 0 1 {name=l170 lab=VIN}
T {off once G nears VIN, so the finished ramp, whose tail switch has opened, does not read as dead time} 940 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1400 0 0 {name=MDS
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
C {lab_pin.sym} 1220 1370 0 0 {name=l171 lab=SD}
C {lab_pin.sym} 1180 1400 0 0 {name=l172 lab=DTC}
C {lab_pin.sym} 1220 1430 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l174 lab=VSS}
T {holds SS low through the dead time: HOLD is raised, N3 and GATE are held up, and the pass stays off while VIN ramps and while the target is below 0 V} 1240 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1400 0 0 {name=MDIP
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
C {lab_pin.sym} 1520 1430 0 0 {name=l175 lab=DTB}
C {lab_pin.sym} 1480 1400 0 0 {name=l176 lab=DT}
C {lab_pin.sym} 1520 1370 0 0 {name=l177 lab=VIN}
C {lab_pin.sym} 1520 1400 0 1 {name=l178 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1400 0 0 {name=MDIN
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
C {lab_pin.sym} 1820 1370 0 0 {name=l179 lab=DTB}
C {lab_pin.sym} 1780 1400 0 0 {name=l180 lab=DT}
C {lab_pin.sym} 1820 1430 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l182 lab=VSS}
T {DT inverted} 1540 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1400 0 0 {name=MRS2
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
C {lab_pin.sym} 2120 1430 0 0 {name=l183 lab=G}
C {lab_pin.sym} 2080 1400 0 0 {name=l184 lab=DTB}
C {lab_pin.sym} 2120 1370 0 0 {name=l185 lab=GC}
C {lab_pin.sym} 2120 1400 0 1 {name=l186 lab=VIN}
T {keeps the ramp running through the dead time, when SS is held low} 2140 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1400 0 0 {name=MDCP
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
C {lab_pin.sym} 2420 1430 0 0 {name=l187 lab=DTC}
C {lab_pin.sym} 2380 1400 0 0 {name=l188 lab=DTB}
C {lab_pin.sym} 2420 1370 0 0 {name=l189 lab=VIN}
C {lab_pin.sym} 2420 1400 0 1 {name=l190 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1400 0 0 {name=MDCN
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
C {lab_pin.sym} 2720 1370 0 0 {name=l191 lab=DTC}
C {lab_pin.sym} 2680 1400 0 0 {name=l192 lab=DTB}
C {lab_pin.sym} 2720 1430 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 2720 1400 0 1 {name=l194 lab=VSS}
T {DT restored: the SS pull-down and the ramp bypass switch at the same threshold, or an analog DT would hold SS low with the bypass open and stall the ramp} 2440 1330 0 0 0.2 0.2 {}
