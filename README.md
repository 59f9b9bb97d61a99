# GUSTR

GUSTR is a trimmed 1.8 V linear regulator hard macro on SKY130 for the always-on and PLL domain of an accelerator chip. It runs from the 3.3 V I/O rail (3.0 to 3.6 V), delivers 0.1 to 20 mA into an external 1 µF capacitor, and holds 1.800 V within ±4% from -40 to 125 °C after one trim at 27 °C.

The reference and the error amplifier are one circuit. A native NMOS (nfet_05v0_nvt) with its gate tied to its source sets a current, and an enhancement NMOS (nfet_g5v0d10v5) whose gate is FB carries the current of a PMOS diode (N2). A matched PMOS diode on the native branch gives N2R, where N2 sits when both currents are equal. FB settles at a threshold difference plus a kT/q term set by the ratio of the two sizes. Both branches carry two cascodes.

The loop has two paths that meet at N3 in gustr_gain. The divider tap FBD reaches FB through a filter (3 MΩ of res_high_po and 9.8 pF of MIM, a corner near 5 kHz). A slow NMOS pair compares N2 with N2R and carries the DC accuracy. A fast PMOS pair takes the voltage across the filter resistor and carries everything above the filter's corner. Both run from a constant-gm cell whose resistor matches N3's 1.5 MΩ load to VIN. N3 drives a PMOS source follower (n-well on its source), which drives a 2.4 mm PMOS pass device. A switch across the filter resistor is closed (HOLD) while the slow path is out of range, while FB lags far below FBD, or while the soft-start clamp is engaged, so that the filter cannot wind up. The soft start ramps the loop's target from below 0 V by steering a current into FBD and keeps the pass off until the ramp is about to lift the target above 0 V, and a GATE clamp set by a pass replica limits the current until READY rises. Matched 2 pF capacitors from N2 and N2R to VIN make both nodes follow a fast VIN step together.

The trim code sets the divider through binary segments of res_high_po with NMOS switches in the VOUT domain. Segments 0 to 3 sit at the bottom of Rbot. Segment 4 sits at the bottom of Rtop and is shorted for codes 0 to 15, so the reset code 10000 closes no switch and the target does not step when the trim register wakes up during the soft start.

```
 VIN ─┬──────────────┬───────────────┬─────────────────┐
      │              │               │                 │
 EN ─►│ gustr_startup│─PD───────────►│ gustr_ref_amp   │
      │ PD, inrush   │──PD──► gustr_bias               │
      │ limit, READY │        │ PB   │ native + enh.,  │
      └─┬──────┬─────┘        │      │ cascodes, diodes│
        │      │ GATE clamp,  │      └──┬──────────▲───┘
        │      │ SS           ▼ N2, N2R ▼          │ FB (filtered)
        │    GATE ◄─ gustr_buffer ◄N3─ gustr_gain ◄┤ FBD, FB, HOLD
        │      │   (PMOS follower)    slow + fast  │
        │      │                             gustr_divider ◄── VOUT
        │      ▼                             Rtop ‖ Cff, Rbot,  │
        │   gustr_pass (PMOS) ───────────────────► VOUT ──────┴── 1 µF
        │ READY (out)                              ▲ T[4:0]
        ▼                                          │
 TRIM_D[4:0], TRIM_LD ─► gustr_trim_reg (1.8 V, from VOUT) ─┘
```

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | input rail |
| VSS | ground | | |
| VOUT | output | 1.8 V | regulated output, 1 µF external (ESR 10 mΩ, ESL 1 nH), 0.1 to 20 mA |
| EN | input | VIN | enable, active high, Schmitt input; a 1.8 V or 3.3 V high enables (it tripped between 0.74 and 1.11 V in block runs of gustr_startup at the three corners); on a VIN ramp slower than 10 µs, raise EN only after VIN has reached 3.0 V |
| TRIM_D[4:0] | input | VOUT | trim code, binary, steady from 50 ns before each rising edge of TRIM_LD until the edge (the flow's constraints) |
| TRIM_LD | input | VOUT | rising edge loads TRIM_D while READY is high, from 20 to 200 µs after READY rises, so that the output settles within 500 µs of the input ramp; at most 10 MHz |
| READY | output | VOUT | high once VOUT has passed its threshold (1.30 V rising, 1.17 V falling at tt in a block run of gustr_startup), low while EN is low; the trim register is reset to 10000 while it is low |

The integrator loads TRIM_D after every rise of READY, because a brown-out or a low EN returns the register to 10000.

## Results

Each figure is from `signoff run signoff/gustr.toml` on commit 9722f9c (recorded in `doc/runs/gustr`, the source of `doc/datasheet.md`), at each corner's own temperature and supply. gustr_ref_amp runs as its extracted layout (Magic, with capacitance) and every other cell as its schematic, so every row below comes partly from the extracted core. Every multi-finger device of the schematics is written as the single fingers that a layout extracts, so a run with the schematic core gives the same trim code (16 at tt, 0.2 mV apart, on commit 62647f0). Where a row sets its own points (loads, temperature ends, supplies or mismatch samples), the worst of them is given.

| Row | Limit | tt, 27 °C, 3.3 V | ss, -40 °C, 3.0 V | ff, 125 °C, 3.6 V |
|---|---|---|---|---|
| vout_accuracy, after trim, -40 to 125 °C, 3.0 to 3.6 V, 0.1 to 20 mA | 1.728 to 1.872 V | 1.746 to 1.819 V | 1.734 to 1.829 V | 1.763 to 1.812 V |
| vout_accuracy_samples, the same points on 30 mismatch samples (project row) | 1.728 to 1.872 V | 1.739 to 1.827 V | missed (1.725 V, sample 15) | 1.758 to 1.813 V |
| vout_trimmed, 30 mismatch samples | 1.785 to 1.815 V | 1.798 to 1.803 V | | |
| trim_spare_low / trim_spare_high, 30 samples (project rows) | 2 codes | 11 / 9 | 7 / 12 | 15 / 4 |
| phase_margin, 0.1 / 20 mA | 45° | 63.0° / 90.5° | 52.8° / 97.2° | 65.3° / 88.6° |
| phase_margin_mid, lowest of 0.3, 1 and 3 mA (project row) | 45° | 62.7° | 51.6° | 61.1° |
| load_step | 80 mV | 52.8 mV | 63.3 mV | 59.7 mV |
| load_step_temp, at -40 / 125 °C (project row) | 80 mV | 53.1 / 62.6 mV | 63.3 / 66.2 mV | 46.2 / 59.7 mV |
| psrr_10k | 35 dB | 36.5 dB | missed (16.9 dB) | 44.2 dB |
| startup, t_settle at -40 / 125 °C, 3.0 V | 500 µs | 158 / 250 µs | 215 / 295 µs | 134 / 213 µs |
| iq | 90 µA | 53.2 µA | | |
| function, settled output over the sim sequence | 1.728 to 1.872 V | 1.782 to 1.805 V | 1.734 to 1.759 V | 1.787 to 1.813 V |
| trim_sequence, code errors | 0 | 0 | 0 | 0 |
| startup_peak (project row) | 1.872 V | 1.824 V | 1.849 V | 1.806 V |
| startup_inrush (project row) | 50 mA | 45.9 mA | 30.8 mA | 49.5 mA |
| reenable_peak / reenable_inrush (project rows) | 1.872 V / 50 mA | 1.806 V / 23.0 mA | 1.800 V / 19.7 mA | 1.788 V / 18.6 mA |
| reenable_final (project row) | 1.728 to 1.872 V | 1.804 V | 1.776 V | 1.785 V |
| line_step_peak / line_step_low, 0.1 and 20 mA (project rows) | 1.872 V / 1.728 V | 1.807 V / 1.761 V | 1.837 V / missed (1.699 V) | 1.786 V / 1.745 V |
| load_step_code, line_step_code, iq_code, reenable_code, the register's code in each deck (project rows) | 16 | 16 | 16 | 16 |
| core_fb_balance, drawn core alone (`signoff/core.toml`) | 0.45 to 0.56 V | 0.507 V | 0.512 V | 0.488 V |
| model_agreement, trimmed output from -40 to 125 °C, model against transistors | 5 mV | 0.05 mV | 0.11 mV | 0.14 mV |
| model_vout, the model's own trimmed output over the vout_accuracy points (project row) | 1.728 to 1.872 V | 1.746 to 1.820 V | 1.734 to 1.829 V | 1.764 to 1.812 V |
| logic_bench / logic_reset, failed checks / unknown outputs (RTL, Icarus) | 0 / 0 | 0 / 0 | | |
| logic_setup_slack / logic_hold_slack, routed register, slow and fast Liberty, 5% derate | 0 ns | 48.321 / 0.114 ns | | |
| logic_route, routing violations | 0 | 0 | | |
| iq_corners / iq_off_corners, at the corner's own VIN (stretch, no limit) | | 53.2 µA / 4.8 nA | 43.3 µA / 3.8 nA | 168.0 µA / 38.5 nA |

The trim searches chose codes 11 to 22 over the 30 tt samples (untrimmed mean 1.7991 V, sigma 16.3 mV), 7 to 19 over the ss samples and 15 to 27 over the ff samples, and codes 16, 13 and 21 at nominal tt, ss and ff. Code 31 gave at most 1.939 V on any corner or sample. The model chose the transistors' code at every corner. The four planted faults (startup_pd_polarity, divider_segment_length, trim_reg_reset_code and, in `signoff/core.toml`, mirror_drain_via) were each caught by their rows, as `doc/design_review.rst` lists. The stretch rows are printed and gate nothing: tc is 157 ppm/°C at tt against 100 ppm/°C, and dropout_2v7 reaches 1.691 V at ss against 1.728 V. The skewed device corners sf and fs, run once outside CI, need about code 38.6 and code -1.7 (`doc/crossings.md`), so the 32 codes do not cover them.

The loop budget for each corner is in `doc/design_notes.md`, the runs at the crossings of the specification's ranges in `doc/crossings.md`, and every row that is missed or not built stands in `signoff/pending` with its reason. The drawn core (gustr_ref_amp) is 5893 µm² (`signoff run signoff/core.toml`, figure gustr_ref_amp.area_um2), DRC clean in Magic and the kit's KLayout deck, and LVS clean. A picture is in `doc/ref_amp_layout.png`. CI (`bash .ci/run` on a clean clone with an empty HOME, 8 cores) took 29.1 minutes on commit 9722f9c, whose run is the one recorded here, of which the 93 trim runs (nominal and 30 samples at each corner) take about 60% of the processor time. The first run on commit 62647f0 failed, because the trim bench could not solve tt sample 4 at 27 °C, 3.6 V, 0.1 mA, and took 31.4 minutes (design notes).

## Using it

On a fresh machine with the SKY130 PDK in `$PDK_ROOT`, xschem, ngspice, Magic, netgen, Yosys and Tcl with tcllib:

```
make sim                     # whole regulator in transient at tt, 27 C, 3.3 V
make sim CORNER=ss TEMP=-40 VIN=3.0
make test                    # Tcl tests, then signoff run on every configuration in signoff/
make model CORNER=ss         # real-number model against the transistors at one corner
make logic                   # trim register around the model, and the reset test, in Icarus
make flow NUM_CORES=2        # trim register through the OpenROAD flow on sky130hd
make datasheet               # doc/datasheet.md from the recorded runs in doc/runs
```

These also need Icarus Verilog, Verilator and OpenROAD-flow-scripts (`$FLOW_HOME`). `make plots` redraws the datasheet's plots from the curves that the benches leave in a sign-off run's folders, and installs matplotlib into `build/venv` for it.

`make netlist` writes the leaf netlists from `xschem/` into `build/xschem/`, `make layout` draws gustr_ref_amp in Magic and runs DRC, extraction and netgen LVS (`make layout-png` redraws the picture), `make rtl` maps the trim register onto sky130_fd_sc_hd, and `make trim MEAS=codes.csv` prints the code that `gustr::trim` picks from a file of measured outputs (header `code,vout`, one row for each of the codes 0 to 31). The production trim procedure is `gustr::trim` in `tcl/gustr/`. The tester should measure the codes in rising order. The pass device cannot pull the output down, so after a step from code 31 to code 0 at 0.1 mA the output stayed about 100 mV high for more than 600 µs in a review deck at ss, -40 °C.

Sign-off needs the `signoff` command, which is not part of this repository. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that all stand in `signoff/pending`, each with its reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, the sources of the circuit |
| `layout/` | the drawn core: `ref_amp.tcl` (Magic), extraction, LVS and the picture |
| `spice/gustr.spice` | `gustr_core` and `gustr`, hand-written |
| `rtl/`, `scripts/` | the trim register, its mapping onto kit cells (Yosys `write_spice`), the `.ic` lines that hold its state in the decks that start from an operating point (`register_state.tcl`), the datasheet, plot and area scripts |
| `model/` | the real-number model `gustr_model.sv` and its typical parameters |
| `flow/` | the trim register's OpenROAD configuration and constraints |
| `benches/` | ngspice decks, the Tcl command benches (`trim`, `startup`, `sim`, `model`, `logic`, `flow`) and the register's testbenches |
| `tcl/gustr/` | the trim procedure |
| `signoff/` | the configurations (`gustr.toml` for the regulator, `core.toml` for the drawn core), the copies of the specification's locked limits, and the pending list |
| `doc/` | the datasheet with its plots, the recorded runs behind it (`doc/runs/`), the design review table and the design notes |
