* GUSTR start-up on a 10 us input ramp at 1 mA
.include spice/gustr.spice
.include benches/pins_idle.spice

vsup sup 0 pwl(0 0 1u 0 11u {vdd})
rsup sup vin 0.1
ren vin en 1k
rload vout 0 1.8k
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n

xdut vin 0 vout en d4 d3 d2 d1 d0 ld ready gustr
xpins vout 0 d4 d3 d2 d1 d0 ld pins_idle

.control
set num_threads=1
save v(vout) i(vsup)
tran 50n 700u 0 100n

meas tran vout_final avg v(vout) from=650u to=700u
meas tran vout_peak max v(vout) from=0 to=700u
let iin = -i(vsup)
meas tran i_peak max iin from=0 to=700u

* settling time counts only for a start to a valid output
let band = abs(v(vout)-vout_final) - 0.02*vout_final
meas tran t_out when band=0 cross=last
if vout_final > 1.728
  if vout_final < 1.872
    let t_settle = t_out - 1u
    echo "t_settle = $&t_settle"
  else
    echo "note: no t_settle, final output above 1.872 V"
  end
else
  echo "note: no t_settle, final output below 1.728 V"
end
.endc
.end
