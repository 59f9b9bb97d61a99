* GUSTR load step, 0.1 to 20 mA in 1 us and back
.include spice/gustr.spice
.include benches/pins_idle.spice
.include build/rtl/register_state.spice

* The transient starts from the operating point with EN high, so the step
* finds a settled loop and not the tail of a soft start. READY is high there
* and the register's latches could settle either way, so register_state.spice
* holds them at 10000 while the operating point is solved.
vsup sup 0 {vdd}
rsup sup vin 0.1
ven en_src 0 {vdd}
ren en_src en 1k
iload vout 0 pwl(0 0.1m 100u 0.1m 101u 20m 200u 20m 201u 0.1m)
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n

xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr
xpins vout 0 d4 d3 d2 d1 d0 ld pins_idle

.control
set num_threads=1
* gear and trtol=1, as in every transient that holds the trim register
option method=gear
option trtol=1
save v(vout) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 20n 300u 0 20n

* deviation from the level settled just before each edge
meas tran before_rise avg v(vout) from=90u to=100u
meas tran low_rise min v(vout) from=100u to=200u
meas tran high_rise max v(vout) from=100u to=200u
meas tran before_fall avg v(vout) from=190u to=200u
meas tran low_fall min v(vout) from=200u to=300u
meas tran high_fall max v(vout) from=200u to=300u
meas tran drift avg v(vout) from=0 to=10u
let dv_rise = max(before_rise-low_rise, high_rise-before_rise)
let dv_fall = max(before_fall-low_fall, high_fall-before_fall)
let dv = max(dv_rise, dv_fall)
let start_drift = drift-before_rise
echo "dv_rise = $&dv_rise"
echo "dv_fall = $&dv_fall"
echo "dv = $&dv"
echo "start_drift = $&start_drift"

* trim code before the first edge, each bit against half of VOUT
* A bit between 20% and 80% of VOUT is a latch left metastable, and the code is printed as -1.
let code = 0
let unsure = 0
foreach bit 0 1 2 3 4
  meas tran t$bit avg v(xdut.t$bit) from=90u to=100u
  let code = code + 2^$bit * (t$bit gt before_rise/2)
  let unsure = unsure + (t$bit gt 0.2*before_rise) * (t$bit lt 0.8*before_rise)
end
if unsure gt 0
  let code = -1
end
echo "code = $&code"

* VOUT on a 0.1 us grid for the datasheet plot
set wr_singlescale
set wr_vecnames
set step_plot = $curplot
setplot new
compose time start=0 stop=300u step=0.1u
settype time time
setscale time
let vout = interpolate({$step_plot}.v(vout))
wrdata load_step.txt vout
.endc
.end
