* GUSTR quiescent current with no load, then with EN low
.include spice/gustr.spice
.include benches/pins_idle.spice

vsup sup 0 {vdd}
rsup sup vin 0.1
ven en_src 0 pwl(0 0 5u 0 5.1u {vdd} 600u {vdd} 600.1u 0)
ren en_src en 1k
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n

xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr
xpins vout 0 d4 d3 d2 d1 d0 ld pins_idle

.control
set num_threads=1
save v(vout) i(vsup)
tran 50n 800u 0 200n
let iin = -i(vsup)
meas tran vout_idle avg v(vout) from=500u to=600u
meas tran iq avg iin from=500u to=600u
meas tran iq_off avg iin from=700u to=800u
.endc
.end
