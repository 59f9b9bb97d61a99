# GUSTR real-number model

`gustr_model.sv` stands in for the analog core in logic benches. It reads like the regulator's DC equations, with every parameter taken from a block run of the transistors at one corner, and it runs in Icarus Verilog (`-g2012`) and Verilator alike.

In regulation the loop holds the divider tap FBD at the reference's feedback voltage, so

    VOUT = VFB(T) / K(code, T) + S(I, T) * (VIN - 3.3 V) - dV(I, T)

and VOUT never exceeds VIN - R_drop(T) * I. The parts are:

- VFB(T) = V0 + M * kT/q + c2 dT^2 + ... + c5 dT^5 + L * leak(T), with dT = T - 27 °C. V0 is the threshold difference extrapolated to 0 K, M the multiple of kT/q set by the size ratio of the enhancement and native devices, and the polynomial takes the curvature. The last term is junction leakage, leak(T) = exp(Eg/k * (1/398.15 K - 1/T)) with Eg = 1.12 eV, which is 1 at 125 °C and below 0.02 under 80 °C. It matters at ff, where FB drops by about 1 mV between 110 and 125 °C.
- K(code, T) = K27(code) * (1 + tc1(code) dT + tc2(code) dT^2) + Lk(code) * leak(T), one set for each of the 32 codes. The 2p85 trim segments and the 0p69 legs drift differently, so tc1 runs from about -2.0 ppm/K at code 0 to +1.1 ppm/K at code 31, and leakage at the tap takes about 110 ppm off the ratio at 125 °C at tt.
- S(I, T) is the line sensitivity, taken as linear in the load between its values at 1 and 20 mA.
- dV(I, T) is the load term, with one slope from 0.1 to 1 mA and another from 1 to 20 mA. The pass device's transconductance, and with it the loop gain, falls at light load, so the output moves 6 to 9 mV/mA below 1 mA and 0.8 to 1.0 mV/mA above. A single resistance from 0.1 to 20 mA put the model 3.7 to 5.2 mV low at 3.0 V and both load ends at ss, -40 °C.

S, both slopes of dV and R_drop are measured at -40, 27 and 125 °C and interpolated by a quadratic in temperature. The line sensitivity at 1 mA falls from 10 to 13 mV/V at -40 °C to 0.7 to 3.3 mV/V at 125 °C over the three corners, and R_drop from 52 Ω at -40 °C to 25 Ω at 125 °C at tt. R_drop is taken where the output has fallen 50 mV as VIN ramps down at 20 mA, so it describes the onset of dropout and not the output deep in it.

## Ports

| Port | Direction | Type | Use |
|---|---|---|---|
| vin | input | real, V | input rail |
| iload | input | real, A | load current |
| temp | input | real, °C | junction temperature |
| trim | input | logic [4:0] | trim register output, T4 to T0 |
| en | input | logic | enable |
| vout | output | real, V | output |
| ready | output | logic | READY |

## Start-up, READY and brown-out

The model powers up when EN is high and VIN is at or above VIN_READY_RISE. The output stays at 0 V for T_DEAD, then ramps at RAMP_RATE until it reaches the regulated value, and READY rises T_READY after power-up. EN low, or VIN below VIN_READY_FALL, drops READY and sets the output to 0 V at once, and the next power-up runs the ramp and the READY delay again.

In the transistors READY is a comparator on VOUT (about 1.30 V rising and 1.17 V falling at tt), so its VIN thresholds depend on the load and on how fast VIN moves. The model's thresholds are the VIN at which READY fell and rose again in the bench's brown-out run (90 Ω load, VIN from the corner's supply to 1 V and back at 5.75 V/ms). In that run at tt the output collapsed to about 30 mV, and on the way up READY rose as soon as VOUT passed 1.27 V (VIN 2.55 V), without the soft start's delay, so the model's READY after a brown-out comes later than the transistors'. The model has no dynamics in regulation (load steps, ripple), its soft start is a straight ramp, and an unknown trim code gives 0 V.

## Parameters

The parameters are read from an include file. The committed `gustr_model_tt.svh` is the default, and its first line names the run and commit that made it. Each group names its run.

| Parameters | Block run |
|---|---|
| VFB_* | gustr_core at code 16, 3.3 V, 1 mA, DC sweep of FBD from -40 to 125 °C in 15 °C steps |
| divider_* | gustr_divider alone, VOUT driven at 1.8 V, code through the kit buffers, READY high, HOLD low, DC sweep from -40 to 125 °C in 5 °C steps for each code |
| LINE_*, ROUT_* | gustr_core at code 16 at -40, 27 and 125 °C: 3.0 and 3.6 V at 1 and 20 mA, 0.1, 1 and 20 mA at 3.3 V |
| DROPOUT_* | gustr_core at code 16 and 20 mA at -40, 27 and 125 °C, VIN ramped down from 3.3 V at 5 V/ms until VOUT has fallen 50 mV below its level at 3.3 V |
| VIN_READY_FALL, VIN_READY_RISE | gustr_core brown-out transient at the corner's temperature |
| T_DEAD, RAMP_RATE, T_READY | gustr_core start-up transient from EN at the corner's supply and temperature, 1.8 kΩ load |

The loop holds FB, and FBD sits above it by the leakage at FB through R_f (up to 25 µV at 125 °C at tt and 48 µV at ff), so VFB is fitted to FBD, the node that the divider ratio refers to.

## Using it

Neither simulator looks for an include file next to the file that includes it, so the model folder goes on the include path:

    iverilog -g2012 -I model -o tb.vvp tb.sv model/gustr_model.sv
    verilator --binary --timing -Imodel tb.sv model/gustr_model.sv

Another corner's parameters are taken with `-DGUSTR_MODEL_PARAMS='"file.svh"'` (Icarus) or `+define+GUSTR_MODEL_PARAMS='"file.svh"'` (Verilator), with the file's folder on the include path.

## The model bench

`benches/model.tcl` runs the block runs above at the corner that signoff gives it, writes `gustr_model_params.svh` in its run folder, and builds and runs `benches/model/gustr_model_tb.sv` in both simulators. Every printed value must agree within 1 µV between them, and the module's code table and temperature curve must agree within 1 µV with the fits that the bench computed. The model picks its own code with `gustr::trim_csv` from its 27 °C table, and the transistors pick theirs from `bench::search_codes` as the trim bench does. The bench prints the largest difference of the two trimmed outputs from -40 to 125 °C at 3.3 V and 1 mA (`vout_error`, row model_agreement) and the model's output at -40, 27 and 125 °C, 3.0 and 3.6 V, 0.1 and 20 mA (`vout_model`, row model_vout). It writes the two trimmed curves to `vout_temp.csv`.

`make model CORNER=ss` runs the bench at one corner and prints the table from `vout_temp.csv`. `make model SAVE=1` at tt also copies the run's parameters to `gustr_model_tt.svh` and its transistor code table to `tests/cases/vout_codes_tt.csv`.

The core's operating points are found by source stepping alone (`option gminsteps=0`), which is about five times faster than ngspice's default of gmin stepping first. The two differed by up to 0.13 mV at the output in runs at tt and ss, so the transistors' code could differ from the trim bench's only for a part within about 0.1 mV of a tie. If source stepping fails, the core runs are repeated with the default.

## Results

From `signoff sim signoff/gustr.toml model --corner C` on commit 4dade63 (tt through `make model SAVE=1` on commit 0aa5af9, with the same bench and model), one run per corner on one core while a second run shared the machine.

| Figure | tt, 27 °C, 3.3 V | ss, -40 °C, 3.0 V | ff, 125 °C, 3.6 V |
|---|---|---|---|
| vout_error | 0.060 mV | 0.089 mV | 0.114 mV |
| code, model and transistors | 15 and 15 | 11 and 11 | 19 and 19 |
| vout_model | 1.750 to 1.823 V | 1.732 to 1.827 V | 1.762 to 1.809 V |
| fit residual of VFB | 16 µV | 11 µV | 32 µV |
| fit residual of K, relative | 2.2e-6 | 2.5e-6 | 1.8e-5 |
| divider drift at the chosen code, -40 to 125 °C | -2.2 ppm/K | -3.9 ppm/K | -0.8 ppm/K |
| R_drop at -40 / 27 / 125 °C | 52 / 39 / 25 Ω | 58 / 44 / 29 Ω | 46 / 34 / 22 Ω |
| T_READY | 149 µs | 170 µs | 138 µs |
| VIN_READY_FALL / VIN_READY_RISE | 1.99 / 2.54 V | 2.37 / 2.82 V | 1.50 / 2.15 V |
| run time | 142 s | 123 s | 119 s |
