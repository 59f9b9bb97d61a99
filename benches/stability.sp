* GUSTR loop gain at one load, broken at N3 where the slow and fast paths meet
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

* core cells, the loop opened between gustr_gain and the follower
xbias vin 0 pd pb gustr_bias
xref vin 0 fb n2 n2r pd pb gustr_ref_amp
xgain vin_gain 0 n2 n2r fbd fb n3g ss hold pd pb gustr_gain
xbuf vin_buf 0 n3b gate pb gustr_buffer
xpass vin gate vout gustr_pass
xdiv vout fbd 0 t0 t1 t2 t3 t4 fb hold ready gustr_divider
xstart vin 0 vout en pd pb gate ready ss fbd gustr_startup
xcode vout 0 t0 t1 t2 t3 t4 code_drive code=16
vamp_gain vin vin_gain 0
vamp_buf vin vin_buf 0

* probe
vprobe n3g n3b 0 ac 0
iprobe 0 n3b 0 ac 0

* N2 driving point, inert until the last run
in2_test 0 n2 dc 0 ac 0
cn3_hold n3b 0 1e-18
cfb_hold fb 0 1e-18

.control
set num_threads=1
op

* operating point: branch current from the enhancement-side diode, g_e and C_gd of the 12 units
* The extracted core names one finger of each probed device after the schematic
* device (layout/probe_names.tcl). Every reading is scaled by the whole device's
* width over the probed one's, which is 1 for the schematic's own devices.
let mirror_scale = 100u/@m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[w]
let cascode_scale = 40u/@m.xref.xm3b.msky130_fd_pr__nfet_g5v0d10v5[w]
let enh_scale = 1200u/@m.xref.xm5_0.msky130_fd_pr__nfet_g5v0d10v5[w]
let i_branch = mirror_scale*@m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
let g_e = enh_scale*@m.xref.xm5_0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let c_gd = enh_scale*(@m.xref.xm5_0.msky130_fd_pr__nfet_g5v0d10v5[cgdo] - @m.xref.xm5_0.msky130_fd_pr__nfet_g5v0d10v5[cgd])
let zero_enh_hz = g_e/(2*pi*c_gd)
let i_gain = i(vamp_gain)
let i_follower = i(vamp_buf)
echo "vout_op = $&v(vout)"
echo "n3_v = $&v(n3g)"
echo "gate_v = $&v(gate)"
echo "i_branch = $&i_branch"
echo "g_e = $&g_e"
echo "c_gd = $&c_gd"
echo "zero_enh_hz = $&zero_enh_hz"
echo "i_gain = $&i_gain"
echo "i_follower = $&i_follower"

* N2 pole from the operating point, with every device terminal on N2 and the MIM
* capacitor as its instance reads at the corner. It leaves out the extracted core's
* wiring and the power-down switch, which carry no fixed names there, and counts the
* slow pair's gate to ground although the pair's tail follows N2 by about half.
let pair_scale = 40u/@m.xgain.xmsb.msky130_fd_pr__nfet_g5v0d10v5[w]
let g_n2_op = mirror_scale*(@m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds])
let c_diode = mirror_scale*(@m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgd] + @m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[cdg] + @m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xref.xm1.msky130_fd_pr__pfet_g5v0d10v5[capbd])
let c_cascode = cascode_scale*(@m.xref.xm3b.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xref.xm3b.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xref.xm3b.msky130_fd_pr__nfet_g5v0d10v5[capbd])
let c_pair = pair_scale*(@m.xgain.xmsb.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xgain.xmsb.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xgain.xmsb.msky130_fd_pr__nfet_g5v0d10v5[cgdo])
let c_mim = @c.xgain.xcn2.c1[capacitance]
let c_n2_op = c_diode + c_cascode + c_pair + c_mim
let pole_n2_op_hz = g_n2_op/(2*pi*c_n2_op)
echo "c_n2_mim = $&c_mim"
echo "c_n2_op = $&c_n2_op"
echo "pole_n2_op_hz = $&pole_n2_op_hz"


alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 100meg

* Tian's loop gain from the voltage and current injections
let tv = -ac1.v(n3g)/ac1.v(n3b)
let ti = ac2.i(vprobe)/(1+ac2.i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf_hz
let pm_deg = 180+phase_ugf
echo "pm_deg = $&pm_deg"

* gain from VOUT to GATE through both paths, from the voltage injection run
let path = ac1.v(n3g)/ac1.v(vout)*ac1.v(gate)/ac1.v(n3b)
let path_db = db(path)
meas ac gain_dc_db find path_db at=1
meas ac gain_fast_db find path_db at=ugf_hz
let gain_dc = 10^(gain_dc_db/20)
let gain_fast = 10^(gain_fast_db/20)
let doublet_ratio = gain_dc/gain_fast
echo "gain_dc = $&gain_dc"
echo "gain_fast = $&gain_fast"
echo "doublet_ratio = $&doublet_ratio"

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

* curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_deg

* N2's own pole, wiring included: 1 A into N2 with N3 and FB held by 1 F, so that
* nothing but the node's own devices and capacitors returns to N2
alter @vprobe[acmag]=0
alter @iprobe[acmag]=0
alter @in2_test[acmag]=1
alter @cn3_hold[capacitance]=1
alter @cfb_hold[capacitance]=1
ac dec 40 1 100meg
let z_n2_rel_db = db(v(n2)/v(n2)[0])
meas ac pole_n2_hz when z_n2_rel_db=-3.0103 fall=1
let c_n2_f = imag(1/v(n2))/(2*pi*frequency)
meas ac c_n2 find c_n2_f at=pole_n2_hz
.endc
.end
