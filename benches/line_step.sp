* GUSTR line step, 3.6 to 3.0 V in 1 us and back
.include spice/gustr.spice
.include benches/pins_idle.spice
.include build/rtl/register_state.spice

* The run starts from the operating point at 3.6 V with EN high. EN is a 3.0 V
* high, so it stays enabled over the whole step. READY is high there, so
* register_state.spice holds the register at 10000 while the point is solved.
vsup sup 0 pwl(0 3.6 100u 3.6 101u 3.0 400u 3.0 401u 3.6)
rsup sup vin 0.1
ven en_src 0 3.0
ren en_src en 1k
iload vout 0 {iload}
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
tran 20n 700u 0 50n

* extremes over both edges, against the level settled before the first
meas tran vout_before avg v(vout) from=90u to=100u
meas tran vout_max max v(vout) from=100u to=700u
meas tran vout_min min v(vout) from=100u to=700u
meas tran vout_end avg v(vout) from=690u to=700u

* trim code before the first edge, each bit against half of VOUT
* A bit between 20% and 80% of VOUT is a latch left metastable, and the code is printed as -1.
let code = 0
let unsure = 0
foreach bit 0 1 2 3 4
  meas tran t$bit avg v(xdut.t$bit) from=90u to=100u
  let code = code + 2^$bit * (t$bit gt vout_before/2)
  let unsure = unsure + (t$bit gt 0.2*vout_before) * (t$bit lt 0.8*vout_before)
end
if unsure gt 0
  let code = -1
end
echo "code = $&code"
.endc
.end
