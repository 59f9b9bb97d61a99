# Crossings of the specification's ranges

The locked corners hold each process at one end of the ranges: ss at -40 °C and 3.0 V with high resistors and capacitors, ff at 125 °C and 3.6 V with low ones. The crossings below move each process to the other input voltage or temperature, and pair each process with passives from the opposite extreme. Each regulator bench was run once at every crossing, by hand and outside CI. The runs use the extracted core, because `benches/crossings.toml` gives gustr_ref_amp the same layout key as `signoff/gustr.toml`, and every run's `cells.spice` lists "gustr_ref_amp, extracted by the project". The other cells are their schematic netlists.

The runs started on commit 398f503 with uncommitted changes. Those changes were committed as 2b4098d while the runs were under way, and the netlists, decks and configuration that the runs read are the ones in 2b4098d, with two exceptions. The re-enable deck had not yet received its `option reltol=1e-4` line (see Re-enable and the trim register), and the sim run at ss_passive_low_cold read a later gustr_gain netlist (see Trim and sim). The checkout is now at 2b4098d with uncommitted changes to `xschem/gustr_gain.sch` and two documents. No other figure here depends on them.

## Configuration

`benches/crossings.toml` is a copy of `signoff/gustr.toml`. It includes `signoff/gustr.limits.toml` in the same way and adds seven `[[corner]]` entries beside the locked tt, ss and ff. It is kept out of `signoff/`, so `make signoff` never reads it. `signoff validate benches/crossings.toml` accepted the extra corners and printed "The keys, types and limits are valid. No check was run."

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
signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1 --out /tmp/crossings/CROSSING_BENCH
```

BENCH is one of stability, psrr, iq, load_step, reenable and startup. For example, the PSRR figure of ss_cold_3v0 comes from

```
signoff sim benches/crossings.toml psrr --corner ss_cold_3v0 -j 1 --out /tmp/crossings/ss_cold_3v0_psrr
```

Each figure below comes from the run of its bench at the crossing of its row. Every run finished without an ngspice error. A `signoff sim` run exits with 1 whenever one of its rows is missed, and that is the only reason any of these runs exited with 1.

Some rows carry their own conditions, which replace the crossing's:

- phase_margin runs the stability bench at 0.1 mA and at 20 mA.
- startup_peak and startup_inrush run the start-up bench at 3.0 and 3.6 V and at -40 and 125 °C, and startup judges the 3.0 V points. The start-up bench therefore runs the same four points at crossings that share process and passives, and their figures are identical (ss_cold_3v0 with ss_cold_3v6, the two ss_passive_low crossings, and the two ff_passive_high crossings).
- iq is stated at typical only (`corners = ["tt"]`). Its figure is given here against the same 90 µA for reference.

The stability and psrr decks drive code 16 from ideal sources, and the iq, load_step and reenable decks hold the trim pins at the reset code 10000. The start-up bench loads the code that its own search at 27 °C, 3.3 V and 1 mA chose: 16 for ss with high passives, 17 for ss with low passives, and 24 for ff with either.

## Results

### Loop, ripple and quiescent current

| Crossing | PM, 0.1 mA | PM, 20 mA | f_u, 0.1 mA | f_u, 20 mA | Load step dv | PSRR, 10 kHz | Iq |
|---|---|---|---|---|---|---|---|
| Limit | ≥ 45° | ≥ 45° | | | ≤ 80 mV | ≥ 35 dB | ≤ 90 µA (tt) |
| ss_cold_3v0 | 58.9° | 99.1° | 4.57 kHz | 103 kHz | 58.9 mV | 16.8 dB | 38.6 µA |
| ss_cold_3v6 | 57.9° | 102.8° | 4.81 kHz | 118 kHz | 54.5 mV | 19.4 dB | 40.0 µA |
| ff_hot_3v0 | 66.9° | 88.9° | 3.90 kHz | 92.1 kHz | 62.5 mV | 37.9 dB | 166.5 µA |
| ss_passive_low_cold | 59.7° | 97.9° | 5.31 kHz | 97.8 kHz | 60.5 mV | 18.3 dB | 52.1 µA |
| ss_passive_low_hot | 67.1° | 87.3° | 4.12 kHz | 85.3 kHz | 63.0 mV | 43.5 dB | 100.8 µA |
| ff_passive_high_cold | 61.5° | 95.1° | 5.03 kHz | 133 kHz | 45.8 mV | 32.9 dB | 37.4 µA |
| ff_passive_high_hot | 64.4° | 95.4° (a) | 3.36 kHz | 12.4 kHz (a) | 63.0 mV | 22.2 dB (a) | 155.8 µA |

(a) The operating point of these 20 mA runs has VOUT at 0.647 V, see below.

### Start-up and re-enable

The start-up columns are the point at the crossing's own VIN and temperature. The startup row judges t_settle at 3.0 V only.

| Crossing | Code | t_settle | Start-up VOUT peak | Start-up inrush | Re-enable VOUT peak | Re-enable inrush | Re-enable VOUT, 450 to 500 µs |
|---|---|---|---|---|---|---|---|
| Limit | | ≤ 500 µs | ≤ 1.872 V | ≤ 50 mA | ≤ 1.872 V | ≤ 50 mA | 1.728 to 1.872 V |
| ss_cold_3v0 | 16 | 185.7 µs | 1.767 V | 67.1 mA | 1.679 V | 13.0 mA | 1.676 V |
| ss_cold_3v6 | 16 | 200.5 µs (not judged) | 1.766 V | 104.0 mA | 1.765 V | 23.1 mA | 1.761 V |
| ff_hot_3v0 | 24 | 335.6 µs | 1.803 V | 40.8 mA | 1.769 V | 30.2 mA | 1.766 V |
| ss_passive_low_cold | 17 | 114.7 µs | 1.776 V | 68.2 mA | 1.768 V | 27.8 mA | 1.753 V |
| ss_passive_low_hot | 17 | 186.2 µs | 1.820 V | 41.2 mA | 1.823 V | 23.9 mA | 1.819 V |
| ff_passive_high_cold | 24 | 374.1 µs (not judged) | 1.788 V | 65.5 mA | 1.749 V | 21.0 mA | 1.747 V |
| ff_passive_high_hot | 24 | 413.7 µs (not judged) | 1.805 V | 33.8 mA | 1.697 V | 45.5 mA | 1.695 V |

Every point of the start-up runs, by process and passives:

| Process, passives (crossings) | Point | t_settle | VOUT peak | Inrush |
|---|---|---|---|---|
| ss, high (ss_cold_3v0, ss_cold_3v6) | -40 °C, 3.0 V | 185.7 µs | 1.767 V | 67.1 mA |
| | 125 °C, 3.0 V | 299.5 µs | 1.828 V | 39.2 mA |
| | -40 °C, 3.6 V | 200.5 µs | 1.766 V | 104.0 mA |
| | 125 °C, 3.6 V | 294.6 µs | 1.829 V | 41.7 mA |
| ff, low (ff_hot_3v0) | -40 °C, 3.0 V | 316.4 µs | 1.782 V | 56.0 mA |
| | 125 °C, 3.0 V | 335.6 µs | 1.803 V | 40.8 mA |
| | -40 °C, 3.6 V | 318.4 µs | 1.785 V | 73.3 mA |
| | 125 °C, 3.6 V | 343.6 µs | 1.805 V | 41.8 mA |
| ss, low (ss_passive_low_cold, ss_passive_low_hot) | -40 °C, 3.0 V | 114.7 µs | 1.776 V | 68.2 mA |
| | 125 °C, 3.0 V | 186.2 µs | 1.820 V | 41.2 mA |
| | -40 °C, 3.6 V | 133.2 µs | 1.771 V | 125.2 mA |
| | 125 °C, 3.6 V | 190.4 µs | 1.822 V | 49.1 mA |
| ff, high (ff_passive_high_cold, ff_passive_high_hot) | -40 °C, 3.0 V | 371.5 µs | 1.780 V | 88.9 mA |
| | 125 °C, 3.0 V | 400.0 µs | 1.801 V | 32.3 mA |
| | -40 °C, 3.6 V | 374.1 µs | 1.788 V | 65.5 mA |
| | 125 °C, 3.6 V | 413.7 µs | 1.805 V | 33.8 mA |

### Re-enable and the trim register

The re-enable runs read `benches/reenable.sp` before it gained `option reltol=1e-4`, which 2b4098d added with the note that the set flip-flop of bit 4 lost its bit at ss at the default reltol. The deck that each `signoff sim` run wrote was run again with ngspice, with the trim nets saved. The first set adds only the saves, and the second also sets reltol to 1e-4, as the committed deck does:

```
cp /tmp/crossings/CROSSING_reenable/spec/reenable/CROSSING/{run.sp,cells.spice} WORK/
# in run.sp: save v(vout) i(vsup) v(xdut.t0) ... v(xdut.t4) v(ready), and for the second set option reltol=1e-4 before it
cd WORK && SPICE_USERINIT_DIR=/tmp/crossings/CROSSING_reenable/spice stdbuf -oL ngspice -b run.sp
```

The first set gives the same figures as the `signoff sim` runs. At ss_cold_3v0 and ff_passive_high_hot, T4 ends at 0 V at 500 µs with READY high, so the register holds code 0 instead of 16, and these are the two crossings that miss reenable_final. At the other five crossings T4 is high at 500 µs. With reltol at 1e-4, T4 stays high at every crossing:

| Crossing | VOUT, 450 to 500 µs, default reltol | VOUT peak, reltol 1e-4 | Inrush, reltol 1e-4 | VOUT, 450 to 500 µs, reltol 1e-4 |
|---|---|---|---|---|
| ss_cold_3v0 | 1.676 V (T4 low) | 1.758 V | 22.2 mA | 1.754 V |
| ss_cold_3v6 | 1.761 V | 1.765 V | 23.1 mA | 1.761 V |
| ff_hot_3v0 | 1.766 V | 1.769 V | 31.3 mA | 1.766 V |
| ss_passive_low_cold | 1.753 V | 1.768 V | 27.8 mA | 1.753 V |
| ss_passive_low_hot | 1.819 V | 1.822 V | 23.9 mA | 1.819 V |
| ff_passive_high_cold | 1.747 V | 1.748 V | 21.0 mA | 1.747 V |
| ff_passive_high_hot | 1.695 V (T4 low) | 1.772 V | 46.7 mA | 1.771 V |

### Operating point at ff_passive_high_hot and 20 mA

The stability and psrr runs at ff_passive_high_hot solve their 20 mA operating point with VOUT at 0.647 V (`vout_op` of the stability run, `v(vout)` in the psrr run's log), so their phase margin, f_u and PSRR at that crossing are not those of a regulating loop. The trim runs at ff with high passives give the same kind of DC point at 125 °C and 20 mA: 0.690 V at 3.0 V, 0.651 V at 3.6 V and 0.719 V at 2.7 V. In the load-step run at the same crossing, VOUT is 1.743 V just before the 20 mA load is released. An operating point of the same stability deck, printed with more nodes, has READY low, SS at 2.30 V (the GATE clamp engaged), the ramp node G at 0.60 V and FB equal to FBD. The clamp has paused the soft-start ramp, so the loop holds a target that has only partly risen, and the clamp passes about 20.7 mA. With VOUT forced to 1.0 V in that deck the clamp passes 19.0 mA at 3.6 V and 19.1 mA at 3.0 V. The same forced-VOUT deck gives 37.1 mA at ss, -40 °C, 26.9 mA at ss, 125 °C and 29.2 mA at ff, 125 °C with low passives, so the clamp's limit follows the bias unit, which falls with high resistors at 125 °C. A start-up into a 20 mA current-sink load at this crossing would therefore stall below READY. It is the case listed as startup_full_load in `signoff/pending`. A replica with the pass's own finger width (W = 10 µm, against 1.25 µm) raised these figures by 2 to 4 mA in the same decks and was not kept.

### Trim and sim

The two long benches were run after the others, with `--samples 0` added so that the rows with 30 mismatch samples (vout_trimmed, vout_untrimmed, trim_spare_low and trim_spare_high) are left out:

```
signoff sim benches/crossings.toml trim --corner CROSSING -j 1 --samples 0 --out /tmp/crossings/CROSSING_trim
signoff sim benches/crossings.toml sim --corner CROSSING -j 1 --samples 0 --out /tmp/crossings/CROSSING_sim
```

The trim bench sweeps its own temperatures, inputs and loads (-40, 27 and 125 °C, 3.0 and 3.6 V, 0.1 and 20 mA), so crossings that share process and passives give the same figures. tc is stated at typical only, and tc and dropout_2v7 are stretch rows.

| Process, passives | Code | vout_accuracy (1.728 to 1.872 V) | tc (≤ 100 ppm/°C) | dropout_2v7 (1.728 to 1.872 V) |
|---|---|---|---|---|
| ss, high | 16 | 1.731 to 1.826 V | 222.5 ppm/°C | 1.696 to 1.797 V |
| ff, low | 24 | 1.761 to 1.810 V | 87.7 ppm/°C | 1.756 to 1.778 V |
| ss, low | 17 | 1.735 to 1.825 V | 204.3 ppm/°C | 1.674 to 1.795 V |
| ff, high | 24 | 0.651 to 1.811 V | 103.5 ppm/°C | 0.719 to 1.781 V |

The sim bench ran at four crossings. The run at ss_passive_low_cold started after `build/xschem/gustr_gain.spice` had been regenerated from a schematic edited in the working tree, so its gustr_gain carries three more devices than 2b4098d's. The sim bench was not run at ss_passive_low_hot, ff_passive_high_cold and ff_passive_high_hot.

| Crossing | Code | function (1.728 to 1.872 V) | trim_sequence (code errors) | VOUT peak | Start-up inrush |
|---|---|---|---|---|---|
| ss_cold_3v0 | 16 | 1.731 to 1.756 V | 0 | 1.847 V | 68.9 mA |
| ss_cold_3v6 | 16 | 1.741 to 1.763 V | 0 | 1.777 V | 96.0 mA |
| ff_hot_3v0 | 24 | 1.781 to 1.810 V | 0 | 1.820 V | 66.9 mA |
| ss_passive_low_cold (later gustr_gain) | 17 | 1.735 to 1.759 V | 0 | 1.787 V | 72.1 mA |

## Missed rows

Every crossing meets phase_margin, load_step, startup, startup_peak, reenable_peak and reenable_inrush, and every crossing where the sim bench ran meets function and trim_sequence. The rows missed are:

- ss_cold_3v0: psrr_10k 16.8 dB. startup_inrush 67.1 mA (-40 °C, 3.0 V) and 104.0 mA (-40 °C, 3.6 V). reenable_final 1.676 V, with T4 low (1.754 V with reltol 1e-4).
- ss_cold_3v6: psrr_10k 19.4 dB. startup_inrush 67.1 mA and 104.0 mA, as ss_cold_3v0.
- ff_hot_3v0: startup_inrush 56.0 mA (-40 °C, 3.0 V) and 73.3 mA (-40 °C, 3.6 V). Iq 166.5 µA against the typical-only 90 µA.
- ss_passive_low_cold: psrr_10k 18.3 dB. startup_inrush 68.2 mA (-40 °C, 3.0 V) and 125.2 mA (-40 °C, 3.6 V).
- ss_passive_low_hot: startup_inrush 68.2 mA and 125.2 mA, as ss_passive_low_cold. Iq 100.8 µA against the typical-only 90 µA.
- ff_passive_high_cold: psrr_10k 32.9 dB. startup_inrush 88.9 mA (-40 °C, 3.0 V) and 65.5 mA (-40 °C, 3.6 V). vout_accuracy 0.651 V (125 °C, 3.6 V, 20 mA).
- ff_passive_high_hot: psrr_10k 22.2 dB, at an operating point with VOUT at 0.647 V. startup_inrush 88.9 mA and 65.5 mA, as ff_passive_high_cold. reenable_final 1.695 V, with T4 low (1.771 V with reltol 1e-4). vout_accuracy 0.651 V. Iq 155.8 µA against the typical-only 90 µA.

The stretch rows, which gate nothing, miss tc at ss with high passives (222.5 ppm/°C), ss with low passives (204.3 ppm/°C) and ff with high passives (103.5 ppm/°C), and dropout_2v7 at the same three (1.696 V, 1.674 V and 0.719 V).

## Changes after these runs

These runs predate six changes. A third hold detector on the fast pair keeps FB with FBD while VIN ramps, a PMOS on SS holds N3 up as PD falls, the divider's MSB segment moved to the bottom of Rtop with Rtop shortened to re-centre the trim range, matched 2 pF capacitors tie N2 and N2R to VIN, SS is held low through the soft start's dead time, and a line-step bench (`line_step`) was added. The start-up and inrush figures above are therefore those of commit 2b4098d, and the crossings have not been run again on the later netlists.
