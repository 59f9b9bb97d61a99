* GUSTR quiescent current with no load, then with EN low
.include spice/gustr.spice
.include benches/pins_idle.spice
.include build/rtl/register_state.spice

* The run starts from the operating point with EN high and the register held
* at 10000 by register_state.spice. After a soft start the unloaded output
* needs tens of milliseconds to settle (at ss it was still 60 mV high 500 us
* later), and the window then read less than half the settled current.
vsup sup 0 {vdd}
rsup sup vin 0.1
ven en_src 0 pwl(0 {vdd} 600u {vdd} 600.1u 0)
ren en_src en 1k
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
save v(vout) i(vsup) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 50n 800u 0 200n
let iin = -i(vsup)
meas tran vout_idle avg v(vout) from=500u to=600u
meas tran iq avg iin from=500u to=600u
meas tran iq_off avg iin from=700u to=800u

* trim code over the iq window, each bit against half of VOUT
* A bit between 20% and 80% of VOUT is a latch left metastable, and the code is printed as -1.
let code = 0
let unsure = 0
foreach bit 0 1 2 3 4
  meas tran t$bit avg v(xdut.t$bit) from=500u to=600u
  let code = code + 2^$bit * (t$bit gt vout_idle/2)
  let unsure = unsure + (t$bit gt 0.2*vout_idle) * (t$bit lt 0.8*vout_idle)
end
if unsure gt 0
  let code = -1
end
echo "code = $&code"
.endc
.end
