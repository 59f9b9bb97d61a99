# Crossings of the specification's ranges

The locked corners hold each process at one end of the ranges: ss at -40 °C and 3.0 V with high resistors and capacitors, ff at 125 °C and 3.6 V with low ones. The crossings below move each process to the other input voltage or temperature, and pair each process with passives from the opposite extreme. Each regulator bench was run once at every crossing, by hand and outside CI, on commit 65cf874, except that the start-up, trim and sim benches ran once per pair of process and passives. These runs supersede an earlier run of the same crossings on commit 2b4098d. The checkout was clean, and every netlist in `build/xschem` was newer than its schematic. The runs use the extracted core, because `benches/crossings.toml` gives gustr_ref_amp the same layout key as `signoff/gustr.toml`, and every run's `cells.spice` lists "gustr_ref_amp, extracted by the project". The other cells are their schematic netlists.

## Configuration

`benches/crossings.toml` is a copy of `signoff/gustr.toml` as it stood when these crossings were run, with the same benches and rows (line_step included). The project rows added since (vout_accuracy_samples, phase_margin_mid, load_step_temp and the code rows of the decks) are not in it. It includes `signoff/gustr.limits.toml` in the same way and adds seven `[[corner]]` entries beside the locked tt, ss and ff, and two more for the skewed device corners (see Skewed devices at 27 °C). It is kept out of `signoff/`, so `make signoff` never reads it. `signoff validate benches/crossings.toml` accepted the extra corners and printed "The keys, types and limits are valid. No check was run."

| Crossing | Process | VIN | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_3v0 | ss | 3.0 V | -40 °C | high |
| ss_cold_3v6 | ss | 3.6 V | -40 °C | high |
| ff_hot_3v0 | ff | 3.0 V | 125 °C | low |
| ss_passive_low_cold | ss | 3.0 V | -40 °C | low |
| ss_passive_low_hot | ss | 3.0 V | 125 °C | low |
| ff_passive_high_cold | ff | 3.6 V | -40 °C | high |
| ff_passive_high_hot | ff | 3.6 V | 125 °C | high |

Note that ss_cold_3v0 has exactly the conditions of the locked ss corner.

## Commands

Each bench was run at each crossing with one command, two runs at a time, with the default seed and no mismatch samples:

```
signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1 --out /tmp/crossings2/CROSSING_BENCH
```

BENCH is one of stability, psrr, iq, load_step, reenable, line_step and startup. For example, the PSRR figure of ss_cold_3v0 comes from

```
signoff sim benches/crossings.toml psrr --corner ss_cold_3v0 -j 1 --out /tmp/crossings2/ss_cold_3v0_psrr
```

Each figure below comes from the run of its bench at the crossing of its row, unless the text names another run. A `signoff sim` run exits with 1 whenever one of its rows is missed or its bench command fails. Every run of the seven benches above finished without an error, and the runs that exited with 1 did so for missed rows alone. The two failed bench commands are those of trim and sim at ff_passive_high_cold (see Trim and sim).

While the runs were under way, `option method=gear` was added in the working tree to the load_step, line_step and reenable decks and to the startup and sim benches. These changes are not part of 65cf874, and the netlists did not change. The load_step, reenable and line_step runs at ff_passive_high_hot and the four sim runs read the changed files, and every other run read those of 65cf874. Those runs were repeated from an export of 65cf874 (`git archive 65cf874`, with the same `build` folder, and `--out /tmp/crossings2/head_CROSSING_BENCH`), except the sim run at ff_passive_high_cold, which stopped before the changed line. The repeats met and missed the same rows. The three deck runs agreed within 0.1 mV and 0.001 mA, and the sim runs within 0.4 mV in every output level. Of the sim bench's inrush figures, which no row judges, the brown-out inrush at ss_cold_3v0 moved most (49.4 mA at 65cf874 against 45.2 mA). The tables give the figures of the first runs.

Some rows carry their own conditions, which replace the crossing's:

- phase_margin runs the stability bench at 0.1 mA and at 20 mA.
- line_step_peak and line_step_low run the line-step bench at 0.1 and 20 mA, with VIN stepped from 3.6 to 3.0 V and back whatever the crossing's VIN. The two ss crossings with high passives therefore give identical line-step figures.
- startup_peak and startup_inrush run the start-up bench at 3.0 and 3.6 V and at -40 and 125 °C, and startup judges the 3.0 V points. Crossings that share process and passives would run the same four points, so the start-up bench was run once per pair: at ss_cold_3v0 (also standing for ss_cold_3v6), ff_hot_3v0, ss_passive_low_cold (also for ss_passive_low_hot) and ff_passive_high_cold (also for ff_passive_high_hot).
- iq is stated at typical only (`corners = ["tt"]`). Its figure is given here against the same 90 µA for reference.

The stability and psrr decks drive code 16 from ideal sources. The iq, load_step, reenable and line_step decks hold the trim pins at the reset code 10000, and the register holds that code only if it is reset or settles there (see Trim register at the reset code). The start-up bench loads the code that its own search at 27 °C, 3.3 V and 1 mA chose: 11 for ss with high passives, 12 for ss with low passives, and 19 for ff with either.

## Results

### Loop, ripple and quiescent current

| Crossing | PM, 0.1 mA | PM, 20 mA | f_u, 0.1 mA | f_u, 20 mA | Load step dv | PSRR, 10 kHz | Iq |
|---|---|---|---|---|---|---|---|
| Limit | ≥ 45° | ≥ 45° | | | ≤ 80 mV | ≥ 35 dB | ≤ 90 µA (tt) |
| ss_cold_3v0 | 53.0° | 98.1° | 4.31 kHz | 108 kHz | 64.1 mV | 16.7 dB | 19.5 µA |
| ss_cold_3v6 | 52.0° | 100.8° | 4.54 kHz | 125 kHz | 59.3 mV | 19.2 dB | 39.6 µA |
| ff_hot_3v0 | 66.9° | 88.4° | 3.86 kHz | 90.5 kHz | 63.4 mV | 37.7 dB | 166.8 µA |
| ss_passive_low_cold | 54.1° | 96.7° | 5.06 kHz | 104 kHz | 66.1 mV | 17.7 dB | 51.2 µA |
| ss_passive_low_hot | 67.2° | 86.8° | 4.08 kHz | 83.7 kHz | 64.0 mV | 43.2 dB | 100.8 µA |
| ff_passive_high_cold | 60.8° | 96.4° | 4.95 kHz | 128 kHz | 47.6 mV | 32.8 dB | 37.5 µA (b) |
| ff_passive_high_hot | 64.4° | 95.1° | 3.33 kHz | 102 kHz | 61.0 mV (a) | 34.97 dB | 157.8 µA |

(a) The load step at ff_passive_high_hot ran at code 0, not at the reset code. (b) The Iq run at ff_passive_high_cold held code 0 as well. Both are described under Trim register at the reset code.

The 20 mA operating point of the stability deck regulates at every crossing. At ff_passive_high_hot, where the earlier run solved it at 0.647 V with READY low, `vout_op` is now 1.767 V. An operating point of a copy of that run's deck, printed with more nodes, gives:

| Node | Voltage |
|---|---|
| v(vout) | 1.767 V |
| v(ready) | 1.767 V |
| v(ss) | 3.598 V |
| v(xstart.g) | 3.590 V |

The soft start has finished (G and SS near VIN), READY is high and SS is no longer held down by the GATE clamp as it was at 2.30 V in the earlier run, so the phase margin, f_u and PSRR of that crossing are those of a regulating loop. The deck was run as

```
cp /tmp/crossings2/ff_passive_high_hot_stability/spec/stability/ff_passive_high_hot_iload_0.02/{run.sp,cells.spice} /tmp/crossings2/opcheck/
# op.sp: run.sp with its control block replaced by op and print v(vout) v(ready) v(ss) v(xstart.g)
cd /tmp/crossings2/opcheck && SPICE_USERINIT_DIR=/tmp/crossings2/ff_passive_high_hot_stability/spice ngspice -b op.sp
```

### Line step

| Crossing | Peak, 0.1 mA | Low, 0.1 mA | Peak, 20 mA | Low, 20 mA |
|---|---|---|---|---|
| Limit | ≤ 1.872 V | ≥ 1.728 V | ≤ 1.872 V | ≥ 1.728 V |
| ss_cold_3v0 | 1.833 V | 1.787 V | 1.846 V | 1.706 V |
| ss_cold_3v6 | 1.833 V | 1.787 V | 1.846 V | 1.706 V |
| ff_hot_3v0 | 1.794 V | 1.792 V | 1.780 V | 1.754 V |
| ss_passive_low_cold | 1.853 V | 1.789 V | 1.875 V | 1.697 V |
| ss_passive_low_hot | 1.848 V | 1.847 V | 1.833 V | 1.810 V |
| ff_passive_high_cold | 1.776 V | 1.766 V | 1.764 V | 1.738 V |
| ff_passive_high_hot | 1.795 V | 1.791 V | 1.784 V | 1.747 V |

Every ss crossing at -40 °C misses line_step_low at 20 mA, and with low passives it also overshoots past line_step_peak. At 125 °C the same ss part with low passives stays within 12 mV of its settled level.

### Start-up and re-enable

The start-up columns are the point at the crossing's own VIN and temperature, taken from the start-up run of its process and passives. The startup row judges t_settle at 3.0 V only.

| Crossing | Code | t_settle | Start-up VOUT peak | Start-up inrush | Re-enable VOUT peak | Re-enable inrush | Re-enable VOUT, 450 to 500 µs |
|---|---|---|---|---|---|---|---|
| Limit | | ≤ 500 µs | ≤ 1.872 V | ≤ 50 mA | ≤ 1.872 V | ≤ 50 mA | 1.728 to 1.872 V |
| ss_cold_3v0 | 11 | 230.3 µs | 1.800 V | 23.3 mA | 1.809 V | 20.5 mA | 1.786 V |
| ss_cold_3v6 | 11 | 237.7 µs (not judged) | 1.798 V | 31.1 mA | 1.814 V | 21.8 mA | 1.791 V |
| ff_hot_3v0 | 19 | 207.9 µs | 1.801 V | 18.2 mA | 1.795 V | 17.7 mA | 1.792 V |
| ss_passive_low_cold | 12 | 150.9 µs | 1.806 V | 40.2 mA | 1.840 V | 24.4 mA | 1.806 V |
| ss_passive_low_hot | 12 | 183.3 µs | 1.848 V | 29.9 mA | 1.851 V | 25.3 mA | 1.847 V |
| ff_passive_high_cold | 19 | 211.9 µs (not judged) | 1.785 V | 30.1 mA | 1.775 V | 23.2 mA | 1.773 V |
| ff_passive_high_hot | 19 | 331.1 µs (not judged) | 1.803 V | 18.7 mA | 1.797 V | 11.5 mA | 1.796 V |

Every point of the four start-up runs:

| Process, passives (run) | Point | t_settle | VOUT peak | Inrush |
|---|---|---|---|---|
| ss, high (ss_cold_3v0) | -40 °C, 3.0 V | 230.3 µs | 1.800 V | 23.3 mA |
| | 125 °C, 3.0 V | 292.0 µs | 1.854 V | 16.4 mA |
| | -40 °C, 3.6 V | 237.7 µs | 1.798 V | 31.1 mA |
| | 125 °C, 3.6 V | 287.1 µs | 1.855 V | 19.9 mA |
| ff, low (ff_hot_3v0) | -40 °C, 3.0 V | 132.4 µs | 1.778 V | 49.8 mA |
| | 125 °C, 3.0 V | 207.9 µs | 1.801 V | 18.2 mA |
| | -40 °C, 3.6 V | 138.7 µs | 1.784 V | 49.8 mA |
| | 125 °C, 3.6 V | 207.4 µs | 1.803 V | 21.7 mA |
| ss, low (ss_passive_low_cold) | -40 °C, 3.0 V | 150.9 µs | 1.806 V | 40.2 mA |
| | 125 °C, 3.0 V | 183.3 µs | 1.848 V | 29.9 mA |
| | -40 °C, 3.6 V | 163.1 µs | 1.806 V | 43.9 mA |
| | 125 °C, 3.6 V | 186.7 µs | 1.849 V | 32.0 mA |
| ff, high (ff_passive_high_cold) | -40 °C, 3.0 V | 211.7 µs | 1.779 V | 28.3 mA |
| | 125 °C, 3.0 V | 332.4 µs | 1.799 V | 28.7 mA |
| | -40 °C, 3.6 V | 211.9 µs | 1.785 V | 30.1 mA |
| | 125 °C, 3.6 V | 331.1 µs | 1.803 V | 18.7 mA |

Every start-up point meets its rows. The smallest margin is the inrush of ff with low passives at -40 °C, 49.83 mA at 3.0 V and 49.80 mA at 3.6 V against 50 mA. In every start-up run the register held the loaded code at 700 µs, which the bench checks.

### Trim register at the reset code

The decks described here have since been changed: the load_step, line_step and iq decks now hold the register at 10000 while their operating point is solved, and each prints the code it ran at as a row. At the time of these runs the register was reset only while READY was low. A deck that starts from an operating point with READY high leaves the state of each flip-flop to the solver, and the iq deck runs at the default reltol, at which the set flip-flop of bit 4 lost its bit in the re-enable deck at ss. In two runs T4 ended low, so the register held code 0 instead of 16:

| Run | Where | READY | T4 | T0 to T3 | VOUT |
|---|---|---|---|---|---|
| load_step at ff_passive_high_hot | 5 µs, before the first edge | 1.713 V | 0 V | 0 V | 1.713 V |
| iq at ff_passive_high_cold | 550 µs | 1.700 V | 0 V | 0 V | 1.700 V |

The load step therefore settles at 1.713 V before its edges, against 1.794 V at code 16 in the stability run at 0.1 mA, and its dv of 61.0 mV is that of code 0. The Iq run's VOUT over 500 to 600 µs (`vout_idle`) is 1.700 V. In the other load-step runs the level before the first edge matches `vout_op` of the stability run at 0.1 mA within 0.1 mV, so they ran at code 16, and in the Iq run at ss_cold_3v0 T4 is high at 550 µs. The trim nets of the other Iq runs were not read. The re-enable deck, with its `option reltol=1e-4`, met reenable_final at every crossing. The trim nets were read from copies of the run decks:

```
cp /tmp/crossings2/CROSSING_BENCH/spec/BENCH/CROSSING/{run.sp,cells.spice} WORK/
# in run.sp: save v(vout) v(ready) v(xdut.t0) ... v(xdut.t4) and measure them at the time above
cd WORK && SPICE_USERINIT_DIR=/tmp/crossings2/CROSSING_BENCH/spice ngspice -b run.sp
```

### Trim and sim

The two long benches were run after the others at the four pairs of process and passives, with `--samples 0` added so that the rows with 30 mismatch samples (vout_trimmed, vout_untrimmed, trim_spare_low and trim_spare_high) are left out:

```
signoff sim benches/crossings.toml trim --corner CROSSING -j 1 --samples 0 --out /tmp/crossings2/CROSSING_trim
signoff sim benches/crossings.toml sim --corner CROSSING -j 1 --samples 0 --out /tmp/crossings2/CROSSING_sim
```

CROSSING is ss_cold_3v0, ff_hot_3v0, ss_passive_low_cold and ff_passive_high_cold. The trim bench sweeps its own temperatures, inputs and loads (-40, 27 and 125 °C, 3.0 and 3.6 V, 0.1 and 20 mA), so its figures stand for both crossings of a pair. tc is stated at typical only, and tc and dropout_2v7 are stretch rows.

| Process, passives (run) | Code | vout_accuracy (1.728 to 1.872 V) | tc (≤ 100 ppm/°C) | dropout_2v7 (1.728 to 1.872 V) |
|---|---|---|---|---|
| ss, high (ss_cold_3v0) | 11 | 1.732 to 1.826 V | 219.1 ppm/°C | 1.697 to 1.797 V |
| ff, low (ff_hot_3v0) | 19 | 1.761 to 1.809 V | 84.2 ppm/°C | 1.756 to 1.778 V |
| ss, low (ss_passive_low_cold) | 12 | 1.737 to 1.826 V | 200.9 ppm/°C | 1.676 to 1.796 V |
| ff, high (ff_passive_high_cold) | 19 | not measured | not measured | not measured |

The trim run at ff_passive_high_cold chose code 19 and printed ten outputs of its sweep, from 1.762 to 1.809 V, and then stopped at 125 °C, 3.6 V and 0.1 mA. There the operating point failed gmin stepping and source stepping ("Warning: source stepping failed"), ngspice fell back to a transient operating point with `v(vout) = 4.0149202489e-01`, and the bench ended with

```
trim ff_passive_high_cold: the command of bench trim exited with 1: "error "ngspice: [string trim $text]""
```

A second run of the same command (`--out /tmp/crossings2/ff_passive_high_cold_trim_retry`) stopped at the same point with the same output. vout_accuracy, tc and dropout_2v7 are therefore not measured for ff with high passives.

The sim bench ran at the same four crossings and at its own crossing's VIN and temperature. It was not run at ss_cold_3v6, ss_passive_low_hot and ff_passive_high_hot.

| Crossing | Code | function (1.728 to 1.872 V) | trim_sequence (code errors) | VOUT peak | Start-up inrush | Brown-out inrush |
|---|---|---|---|---|---|---|
| ss_cold_3v0 | 11 | 1.732 to 1.758 V | 0 | 1.845 V | 52.0 mA | 45.2 mA |
| ff_hot_3v0 | 19 | 1.780 to 1.809 V | 0 | 1.819 V | 41.8 mA | 56.4 mA |
| ss_passive_low_cold | 12 | 1.737 to 1.915 V | 0 | 2.144 V | 61.4 mA | 63.6 mA |
| ff_passive_high_cold | 19 | not measured | not measured | | | |

The inrush columns are figures of the sim bench, which has no row on them. At ss_passive_low_cold the register holds code 12 after the reload, but the output averages 1.915 V over 1080 to 1100 µs at 1 mA, after the brown-out from 3.0 to 0.8 V and back. The output falls to 0.355 V while VIN is at 0.8 V with 20 mA, and once VIN returns at 822 µs it overshoots to 2.144 V at 863 µs, with READY high again from 850.7 µs. The pass cannot pull the output down, so the 1 mA load discharges the 1 µF at about 1 V/ms and VOUT is still 1.905 V at 1100 µs. These times come from the run's own `sim.sp`, run again with ngspice and extra measures in `/tmp/crossings2/bocheck`.

At ff_passive_high_cold the sim bench stopped in its first pass, which allows READY 200 µs from EN at 5 µs:

```
sim ff_passive_high_cold: the command of bench sim exited with 1: "error "READY stayed low for 200 us after EN rose""
```

READY reached only 0.385 V by the end of that pass. The first-pass deck, run on to 500 µs, has READY rising at 202.8 µs, with VOUT at 1.298 V at 200 µs and within 1.728 V from 241.8 µs on. The part starts, just later than the bench allows, and function and trim_sequence are not measured at that crossing.

## Missed rows

Every crossing meets phase_margin, load_step, startup, startup_peak, startup_inrush, reenable_peak, reenable_inrush and reenable_final. Every crossing where the trim bench finished meets vout_accuracy, and every crossing where the sim bench finished meets trim_sequence. The rows missed are:

| Crossing | Missed rows |
|---|---|
| ss_cold_3v0 | psrr_10k 16.7 dB. line_step_low 1.706 V (20 mA). |
| ss_cold_3v6 | psrr_10k 19.2 dB. line_step_low 1.706 V (20 mA). |
| ff_hot_3v0 | Iq 166.8 µA against the typical-only 90 µA. |
| ss_passive_low_cold | psrr_10k 17.7 dB. line_step_peak 1.875 V and line_step_low 1.697 V (20 mA). function 1.915 V (1 mA after the brown-out and reload). |
| ss_passive_low_hot | Iq 100.8 µA against the typical-only 90 µA. |
| ff_passive_high_cold | psrr_10k 32.8 dB. vout_accuracy, function and trim_sequence not measured, because the trim and sim benches stopped with errors. |
| ff_passive_high_hot | psrr_10k 34.97 dB. Iq 157.8 µA against the typical-only 90 µA. vout_accuracy not measured, as ff_passive_high_cold. |

The stretch rows, which gate nothing, miss tc at ss with high passives (219.1 ppm/°C) and ss with low passives (200.9 ppm/°C), and dropout_2v7 at the same two (1.697 V and 1.676 V, both at -40 °C).

## Skewed devices at 27 °C

Two corners pair the kit's sf and fs device corners with nominal resistors and capacitors, at 27 °C and 3.3 V, the conditions of the trim. signoff writes their headers from the tt header, with `parameters_fet_sf.spice` and `corners/sf.spice` (or fs) in place of the tt files. The trim bench was run once at each on commit 62647f0, outside CI:

```
signoff sim benches/crossings.toml trim --corner sf --samples 0 -j 1 --out /tmp/crossings3/sf_trim
signoff sim benches/crossings.toml trim --corner fs --samples 0 -j 1 --out /tmp/crossings3/fs_trim
```

| Corner | Code 0 | Code 16 (untrimmed) | Code 31 | LSB, mean | Code needed | Code chosen | Trimmed output | vout_accuracy points |
|---|---|---|---|---|---|---|---|---|
| tt (for reference) | | 1.7980 V | 1.8821 V | | | 16 | 1.7980 V | 1.746 to 1.820 V |
| sf | 1.6063 V | 1.6852 V | 1.7639 V | 5.09 mV | 38.6 | 31 | 1.7639 V | 1.683 to 1.772 V |
| fs | 1.8124 V | 1.9013 V | 1.9902 V | 5.74 mV | -1.7 | 0 | 1.8124 V | 1.740 to 1.849 V |

The code needed is 16 plus the distance of the untrimmed output from 1.800 V over the mean LSB. Neither corner is covered with codes to spare. At sf even code 31 leaves the output 36 mV below 1.800 V, `gustr::trim` rejects the part ("no code trims this part within 1.785 to 1.815 V"), and the accuracy points fall to 1.683 V at 125 °C. At fs code 0 trims the part within the ±15 mV window, with no code to spare, and code 31 reaches 1.9902 V V, above the 1.95 V that the domain's 1.8 V devices take while a tester measures every code.

The kit's corner files shift the threshold of the g5v0d10v5 NMOS by +20 mV at ss, -20 mV at ff, -45 mV at sf and +45 mV at fs, and that of the g5v0d10v5 PMOS by -40, +40, -80 and +80 mV, while the native's model has no corner shift of its threshold. A fit of the four code-16 outputs at 27 °C (this table, and 1.8176 V at ss and 1.7743 V at ff from the nominal runs of `signoff sim signoff/gustr.toml trim --corner ss` and `--corner ff` on the same netlists) gives about 1.8 mV of output per mV of the NMOS shift, through FB, and about 0.35 mV per mV of the PMOS shift, through the loop's standing level at N3. At ss and ff the two terms have opposite signs and partly cancel (+19.6 and -23.7 mV from tt), while at sf and fs they add (-112.8 and +103.3 mV). The fit ignores the passives, which also differ at ss and ff, so it is an estimate.

Covering both corners with two codes to spare would take about 10 codes beyond code 31 for sf and 4 below code 0 for fs at the present step, or a step near 9 mV, which would put code 31 of the highest tt sample (1.835 V untrimmed) near 1.97 V, above 1.95 V. The pending list keeps both corners.
