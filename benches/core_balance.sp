* gustr_ref_amp alone: FB at which the two branches balance (N2 equal to N2R)

* bias: one unit of the main bias, a PMOS diode fed by 1 uA as gustr_bias gives it
vsup vin 0 {vdd}
ibias pb 0 1u
xpb pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* FB driven from a divider-like source impedance
vfb fb_src 0 0.5
rfb fb_src fb 100k
vpd pd 0 0

xref vin 0 fb n2 n2r pd pb gustr_ref_amp

.control
set num_threads=1
dc vfb 0.3 0.7 1m
let diff = v(n2r)-v(n2)
meas dc fb_balance when diff=0
meas dc n2r_balance find v(n2r) when diff=0
let gain = -deriv(v(n2))
meas dc gain_fb_n2 find gain when diff=0
.endc
.end
