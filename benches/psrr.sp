* GUSTR ripple rejection at 10 kHz and 20 mA, and the open-loop share of VIN ripple at the pass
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

* VOUT is held for the open-loop run by raising this capacitor to 1 F
vhold vout nhold 0
chold nhold 0 1e-18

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

* curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rej_db

* With VOUT held, the loop is open: eps is the share of VIN ripple that GATE does not follow,
* and i_pass_per_v the pass current per volt of ripple, its own output conductance included.
alter chold 1
ac dec 20 100 10meg
let eps_all = mag(1 - v(xcore.gate)/v(vin))
let pass_all = mag(i(vhold)/v(vin))
meas ac eps find eps_all at=10k
meas ac i_pass_per_v find pass_all at=10k
.endc
.end
