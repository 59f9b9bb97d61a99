* GUSTR ripple rejection at 10 kHz and 20 mA
.include spice/gustr.spice
.include benches/code_drive.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.1
ven en_src 0 {vdd}
ren en_src en 1k
iload vout 0 20m
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n

xcore vin 0 vout en ready t0 t1 t2 t3 t4 gustr_core
xcode vout 0 t0 t1 t2 t3 t4 code_drive code=16

.control
set num_threads=1
op
print v(vout)
ac dec 20 100 10meg
let rej_db = -db(v(vout)/v(sup))
meas ac psrr_db find rej_db at=10k
meas ac psrr_1meg_db find rej_db at=1meg
.endc
.end
