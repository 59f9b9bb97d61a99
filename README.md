# GUSTR

GUSTR is a trimmed 1.8 V linear regulator hard macro on SKY130 for the always-on and PLL domain of an accelerator chip. It runs from the 3.3 V I/O rail (3.0 to 3.6 V), delivers 0.1 to 20 mA into an external 1 µF capacitor, and holds 1.800 V within ±4% from -40 to 125 °C after one trim at 27 °C.

The reference and the error amplifier are one circuit. A native NMOS (nfet_05v0_nvt) with its gate tied to its source sets a current, and an enhancement NMOS (nfet_g5v0d10v5) whose gate is the feedback node FB carries the same current on the diode side of a PMOS mirror. The loop settles where both currents are equal, so FB is a threshold difference plus a kT/q term set by the ratio of the two sizes. Both branches are cascoded alike. N2 drives a PMOS source follower (n-well on its source), which drives a 2.4 mm PMOS pass device. The feedback divider is res_high_po with a MIM feedforward capacitor and five binary trim segments.

```
 VIN ─┬──────────────┬───────────────┬─────────────────┐
      │              │               │                 │
 EN ─►│ gustr_startup│─PD───────────►│ gustr_ref_amp   │
      │ PD, inrush   │──PD──► gustr_bias               │
      │ limit, READY │        │ PB   │ native + enh.,  │
      └─┬──────┬─────┘        │      │ cascodes, mirror│
        │      │ GATE clamp   │      └──┬───────▲──────┘
        │      ▼              ▼      N2 │       │ FB
        │    GATE ◄──── gustr_buffer ◄──┘   gustr_divider ◄── VOUT
        │      │        (PMOS follower)     Rtop ‖ Cff        │
        │      ▼                            Rbot, trim        │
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
| EN | input | VIN | enable, active high, Schmitt input; a 1.8 V or 3.3 V high enables (it tripped between 0.74 and 1.11 V in block runs of gustr_startup at the three corners) |
| TRIM_D[4:0] | input | VOUT | trim code, binary |
| TRIM_LD | input | VOUT | rising edge loads TRIM_D while READY is high, no earlier than 20 µs after READY rises |
| READY | output | VOUT | high once VOUT has passed its threshold (1.30 V rising, 1.17 V falling at tt in a block run of gustr_startup), low while EN is low; the trim register is reset to 10000 while it is low |

The integrator loads TRIM_D after every rise of READY, because a brown-out or a low EN returns the register to 10000.

## Results

Figures from the schematic (no layout is drawn yet), each from `signoff sim signoff/gustr.toml BENCH --corner tt` on the commit that wrote this table. The ss and ff columns say whether `make test` on the same commit met the row there.

| Row | Limit | tt, 27 °C, 3.3 V | ss, -40 °C, 3.0 V | ff, 125 °C, 3.6 V |
|---|---|---|---|---|
| vout_trimmed (30 mismatch samples) | 1.785 to 1.815 V | 1.7977 to 1.8025 V | not run (tt only) | not run (tt only) |
| vout_untrimmed, 3 sigma | printed | 1.800 V nominal, ±51 mV | | |
| vout_accuracy | 1.728 to 1.872 V | 1.7847 to 1.8049 V | met | met |
| phase_margin, 0.1 / 20 mA | 45° | 93.2° / 80.9° | missed (34.1° / -5.0°) | met (90.9° / 145.1°) |
| load_step | 80 mV | 7.3 mV | missed (0.36 V) | met |
| psrr_10k | 35 dB | 46.1 dB | missed (16.8 dB) | met |
| startup, -40 / 125 °C at 3.0 V | 500 µs | 101.7 / 70.2 µs | met | no t_settle at -40 °C (reset code gives 1.699 V) |
| iq | 90 µA | 35.2 µA (85 pA with EN low) | not run (tt only) | not run (tt only) |
| function_typical, function | 1.728 to 1.872 V | 1.7964 to 1.8016 V | met | met |
| tc (stretch) | 100 ppm/°C | 38.4 ppm/°C | | |
| dropout_2v7 (stretch) | 1.728 to 1.872 V | 1.752 to 1.797 V | missed (1.659 V) | met |
| model_agreement, logic rows | | not built | | |

The project adds three rows of its own: trim_sequence (the register holds the right code at every step of the sim sequence, met at all three corners), and reenable_peak and reenable_inrush (EN rising with VOUT still at 1.5 V: 1.805 V and 33.0 mA at tt, the peak missed at ss). Every row that is missed or not built stands in `signoff/pending` with its reason.

## Using it

On a fresh machine with the SKY130 PDK in `$PDK_ROOT`, xschem, ngspice, Yosys and Tcl with tcllib:

```
make sim                     # whole regulator in transient at tt, 27 C, 3.3 V
make sim CORNER=ss TEMP=-40 VIN=3.0
make test                    # Tcl tests, then signoff run on every configuration in signoff/
```

`make netlist` writes the leaf netlists from `xschem/` into `build/xschem/`, `make rtl` maps the trim register onto sky130_fd_sc_hd, and `make trim MEAS=codes.csv` prints the code that `gustr::trim` picks from a file of measured outputs (header `code,vout`, one row for each of the codes 0 to 31). The production trim procedure is `gustr::trim` in `tcl/gustr/`.

Sign-off needs the `signoff` command, which is not part of this repository. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that all stand in `signoff/pending`, each with its reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells; three of them were typed out by the scripts in `xschem/gen/`, which are kept beside them |
| `spice/gustr.spice` | `gustr_core` and `gustr`, hand-written |
| `rtl/`, `scripts/` | the trim register and its mapping onto kit cells |
| `benches/` | ngspice decks and the Tcl command benches `trim` and `sim` |
| `tcl/gustr/` | the trim procedure |
| `signoff/` | the configuration, the copy of the specification's locked limits, and the pending list |
| `doc/` | the design review table and the design notes |
