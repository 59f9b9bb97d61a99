* GUSTR line step, 3.6 to 3.0 V in 1 us and back
.include spice/gustr.spice
.include benches/pins_idle.spice

* The run starts from the operating point at 3.6 V with EN high. EN is a 3.0 V
* high, so it stays enabled over the whole step.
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
save v(vout)
tran 20n 700u 0 50n

* extremes over both edges, against the level settled before the first
meas tran vout_before avg v(vout) from=90u to=100u
meas tran vout_max max v(vout) from=100u to=700u
meas tran vout_min min v(vout) from=100u to=700u
meas tran vout_end avg v(vout) from=690u to=700u
.endc
.end
