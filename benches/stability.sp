* GUSTR loop gain at one load, broken at FB (Tian's method)
.include benches/code_drive.spice
.param iload=20m

* supply, enable, load
vsup sup 0 {vdd}
rsup sup vin 0.1
ven en_src 0 {vdd}
ren en_src en 1k
iload vout 0 {iload}
cout vout cesr 1u
resr cesr cesl 10m
lesl cesl 0 1n

* core cells, the loop opened between the divider and the amplifier
xbias vin 0 pd pb gustr_bias
xref vin_ref 0 fb n2 pd pb gustr_ref_amp
xbuf vin_buf 0 n2 gate pb gustr_buffer
xpass vin gate vout gustr_pass
xdiv vout fbd 0 t0 t1 t2 t3 t4 gustr_divider
xstart vin 0 vout en pd pb gate ready gustr_startup
xcode vout 0 t0 t1 t2 t3 t4 code_drive code=16
vamp_ref vin vin_ref 0
vamp_buf vin vin_buf 0

* probe
vprobe fbd fb 0 ac 0
iprobe 0 fb 0 ac 0

.control
set num_threads=1
op
let i_ref = i(vamp_ref)
let i_branch = i_ref/2
let i_follower = i(vamp_buf)
print v(vout) v(fb) v(n2) v(gate)
echo "gate_v = $&v(gate)"
echo "i_branch = $&i_branch"
echo "i_follower = $&i_follower"

alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 100meg

* Tian's loop gain from the voltage and current injections
let tv = -ac1.v(fbd)/ac1.v(fb)
let ti = ac2.i(vprobe)/(1+ac2.i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let n2_db = db(ac1.v(n2)/ac1.v(fb))
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf_hz
meas ac gain_n2_db find n2_db at=100
let pm_deg = 180+phase_ugf
echo "pm_deg = $&pm_deg"

* gain margin only where the phase reaches -180 degrees in the sweep
let deg_min = vecmin(loop_deg)
if deg_min < -180
  meas ac f180 when loop_deg=-180 cross=1
  meas ac gain_f180 find loop_db at=f180
  let gm_db = -gain_f180
  echo "gm_db = $&gm_db"
else
  echo "note: phase stays above -180 degrees up to 100 MHz, no gain margin"
end
.endc
.end
