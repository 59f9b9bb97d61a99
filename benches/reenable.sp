* GUSTR re-enabled with VOUT still charged to 1.5 V, at 0.1 mA
.include spice/gustr.spice
.include benches/pins_idle.spice

vsup sup 0 {vdd}
rsup sup vin 0.1
ven en_src 0 pwl(0 0 2u 0 2.1u {vdd})
ren en_src en 1k
iload vout 0 0.1m
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n

xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr
xpins vout 0 d4 d3 d2 d1 d0 ld pins_idle

* The output capacitor holds what is left after EN was low for about 3 ms.
* READY is low at the operating point and holds the register at 10000, so
* register_state.spice is not needed here.
.ic v(vout)=1.5

.control
set num_threads=1
* At the default reltol the kit set flip-flop of bit 4 lost its bit as READY rose at ss
option reltol=1e-4
option method=gear
option trtol=1
save v(vout) i(vsup) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 20n 500u 0 50n
let iin = -i(vsup)
meas tran vout_peak max v(vout) from=2u to=500u
meas tran i_peak max iin from=2u to=500u
meas tran vout_end avg v(vout) from=450u to=500u

* trim code once READY has risen, each bit against half of VOUT
* A bit between 20% and 80% of VOUT is a latch left metastable, and the code is printed as -1.
let code = 0
let unsure = 0
foreach bit 0 1 2 3 4
  meas tran t$bit avg v(xdut.t$bit) from=450u to=500u
  let code = code + 2^$bit * (t$bit gt vout_end/2)
  let unsure = unsure + (t$bit gt 0.2*vout_end) * (t$bit lt 0.8*vout_end)
end
if unsure gt 0
  let code = -1
end
echo "code = $&code"
.endc
.end
