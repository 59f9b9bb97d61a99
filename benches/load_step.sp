* GUSTR load step, 0.1 to 20 mA in 1 us and back
.include spice/gustr.spice
.include benches/pins_idle.spice

vsup sup 0 {vdd}
rsup sup vin 0.1
ven en_src 0 pwl(0 0 5u 0 5.1u {vdd})
ren en_src en 1k
iload vout 0 pwl(0 0.1m 300u 0.1m 301u 20m 400u 20m 401u 0.1m)
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n

xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr
xpins vout 0 d4 d3 d2 d1 d0 ld pins_idle

.control
set num_threads=1
save v(vout)
tran 20n 500u 0 20n

* deviation from the level settled just before each edge
meas tran before_rise avg v(vout) from=290u to=300u
meas tran low_rise min v(vout) from=300u to=400u
meas tran high_rise max v(vout) from=300u to=400u
meas tran before_fall avg v(vout) from=390u to=400u
meas tran low_fall min v(vout) from=400u to=500u
meas tran high_fall max v(vout) from=400u to=500u
let dv_rise = max(before_rise-low_rise, high_rise-before_rise)
let dv_fall = max(before_fall-low_fall, high_fall-before_fall)
let dv = max(dv_rise, dv_fall)
echo "dv_rise = $&dv_rise"
echo "dv_fall = $&dv_fall"
echo "dv = $&dv"
.endc
.end
