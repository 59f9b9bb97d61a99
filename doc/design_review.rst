Design review
=============

The plan was reviewed before any design work, by hand from the kit's model
cards, and a second set of cases was found later by reading the plan and the
specification. This table keeps each finding with the run that covers it now.
Unless a row says otherwise, the figures in its last column come from the
recorded run in ``doc/runs/gustr`` (``signoff run signoff/gustr.toml`` on
commit 9722f9c, gustr_ref_amp as its extracted layout and every other cell as
its schematic), at tt 27 °C 3.3 V, ss -40 °C 3.0 V and ff 125 °C 3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it printed
   * - R1
     - A follower fed from the native current gets 0.2 to 0.4 µA at ss,
       -40 °C, so the GATE pole drops under the 20 mA unity gain and GATE
       slews at 0.1 V/µs.
     - high
     - The follower, the cascode bias and the start-up block run from
       gustr_bias (a VGS over res_high_po loop), not from the native current.
       A block run of gustr_bias alone, kept outside the repository, gave a
       unit current of 1.000, 0.987 and 0.986 µA at tt, ss and ff.
     - stability prints i_follower = 19.5 µA at tt and 19.7 µA at ss
       (20 mA). phase_margin is met at every corner (63.0°, 52.8° and 65.3°
       at 0.1 mA, 90.5°, 97.2° and 88.6° at 20 mA).
   * - R2
     - The N2 pole follows the native current, which is 50 to 90 times lower
       at ss, -40 °C, and falls under the 20 mA unity gain.
     - high
     - Both branches carry a g5v0d10v5 cascode, and the loop was rebuilt in
       two paths (F1), so that N2 sets only the slow path's pole.
     - stability prints pole_n2_hz = 2.23 MHz at tt and 23.6 kHz at ss
       (20 mA), read from N2's own impedance with every capacitor on the
       node (K9), and phase_margin is met at every corner. The N2 pole
       sits under f_u at ss, where N2 carries only the slow path.
   * - R3
     - N2 follows VIN only when both branches have the same output
       conductance, otherwise rejection at 10 kHz falls to 23 to 33 dB.
     - high
     - The enhancement and native branches have equal cascodes (40 µm,
       L = 1 µm) under one gate bias.
     - psrr prints psrr_db = 36.5 dB at tt and 44.2 dB at ff. At ss it prints
       16.9 dB with eps = 0.74 (J1, H1), and psrr_10k at ss is on the
       pending list.
   * - R4
     - The load error is one-sided and reaches 37 to 59 mV at ff, 125 °C.
     - medium
     - The load share of the error budget is ±35 mV.
     - vout_accuracy is met over every point of -40 to 125 °C, 3.0 to
       3.6 V and 0.1 to 20 mA: 1.746 to 1.819 V at tt, 1.734 to 1.829 V at
       ss and 1.763 to 1.812 V at ff. On the samples at ss one point misses
       (K6).
   * - R5
     - Trim switches in the divider current make the carry at code 16 two LSB,
       and a 14 mV LSB puts code 31 near 2.0 V.
     - medium
     - Binary segments at the bottom of the lower leg, each switch 2 to 3% of
       the 474 Ω LSB segment at every corner. The LSB is 5 mV, chosen from
       the simulated untrimmed spread (3 sigma of 51 mV over 30 mismatch
       samples at tt) plus the corner shifts, so the range (1.725 to 1.884 V)
       covers it with margin. The MSB segment later moved to the bottom of
       Rtop (see J6), so its switch sits at FBD with about 1.3 V of VGS.
     - trim prints step_max = 6.0 mV and vout_code31 = 1.882 V at nominal
       tt (at most 1.916 V over the 30 tt samples and 1.939 V over the ss
       samples), and vout_trimmed is 1.798 to 1.803 V on every tt sample.
   * - R6
     - Nothing limits inrush, so the pass draws 110 to 180 mA at enable and
       the output peaks near 2 V.
     - medium
     - A pass replica in gustr_startup limits the pass current to about
       35 mA while READY is low, so every rise of EN starts limited. A
       device (MRY) disarms it once READY is high, because its limit fell to
       15 mA on one tt sample at 125 °C (design notes).
     - startup_inrush is 16.2 to 49.5 mA over the twelve points of the
       three corners and startup_peak at most 1.849 V. reenable prints
       i_peak = 23.0, 19.7 and 18.6 mA.
   * - R7
     - A settling time measured against the run's own final value passes a
       regulator that never starts.
     - medium
     - The startup bench prints t_settle only when the final output lies
       within 1.728 to 1.872 V.
     - startup prints t_settle from 134 to 295 µs over the corners and both
       temperature ends. The planted fault ``startup_pd_polarity``
       (``tests/faults/startup_pd_polarity.patch``) is a [[fault]] in
       signoff/gustr.toml, and the run fails the startup row with it.
   * - R8
     - A trim load during reset is dropped unseen, and a brown-out returns the
       code to 16 while the domain's logic never reloads.
     - medium
     - READY is a VOUT-domain output, the register loads only while READY is
       high, and TRIM_D is loaded after every rise of READY.
     - sim offers code 3 while READY is low and prints code_dropped = 16,
       code_after_brownout = 16 and code_final = 16 at tt, and trim_sequence
       is met at tt, ss and ff. The logic bench runs the register around the
       model in Icarus through the same sequence (31 checks, failures = 0),
       and the planted reset-code fault ``trim_reg_reset_code`` fails it.
   * - R9
     - With the follower's well on VIN, body effect costs 0.33 to 0.4 V of
       GATE headroom at 3.0 V, ss, -40 °C.
     - low
     - The follower's n-well is tied to GATE.
     - stability prints gate_v = 1.978 V at tt and 1.532 V at ss (20 mA),
       and vout_accuracy at ss, 3.0 V, 20 mA is met (1.7335 V).
   * - R10
     - FB is a threshold difference plus a kT/q term, not a sum of opposite
       drifts.
     - low
     - The description was corrected; the size ratio sets the drift.
     - trim prints tc_ppm = 157 ppm/°C at tt, a stretch row that is missed
       (J5).
   * - S1
     - READY can rise at VOUT = 1.0 V, and a controller that loads at once
       clocks the register near the bottom of its supply.
     - medium
     - TRIM_LD must rise no earlier than 20 µs after READY (VOUT has then
       settled at tt).
     - sim finds READY's rise in a first run and loads at that time plus
       20 µs (t_ready = 171.9 µs, t_first_load = 192 µs, code_loaded = 16 at
       tt). The startup bench loads the corner's code at the latest edge,
       200 µs after READY, and the startup row is met at every corner.
   * - S2
     - Re-enabling with VOUT at 1.5 V skipped soft start and drew over
       100 mA at ff, 3.6 V.
     - medium
     - The inrush limit acts whenever READY is low, whatever VOUT is, so it
       acts at every re-enable.
     - reenable (own rows reenable_peak and reenable_inrush) prints
       vout_peak = 1.806, 1.800 and 1.788 V and i_peak = 23.0, 19.7 and
       18.6 mA at tt, ss and ff.
   * - S3
     - The load-step figure measured from the final value hides the
       load-regulation shift.
     - medium
     - dv is the largest difference between VOUT and its level settled just
       before each edge, over both edges.
     - load_step prints dv = 52.8, 63.3 and 59.7 mV at tt, ss and ff
       (dv_rise = 52.8 mV and dv_fall = 39.1 mV at tt).

Review of the first cut and of the loop
---------------------------------------

The first cut was then run at tt, ss and ff and its loop probed at ss,
-40 °C (F1 to F5), and three reviews of the loop followed (G1 to G4, H1 to H4
and I1 to I3). The loop that came out of them has a slow path through a
filter at FB and a fast PMOS pair across the filter resistor, summed at N3 in
gustr_gain (``doc/design_notes.md``). Unless a row says otherwise, the
figures in this table come from ``signoff run signoff/gustr.toml`` on commit
2b4098d, with gustr_ref_amp taken from its extracted layout and the other
cells from their schematics, at each corner's own temperature and supply
(tt 27 °C 3.3 V, ss -40 °C 3.0 V, ff 125 °C 3.6 V).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it printed
   * - F1
     - At ss, -40 °C each branch carries about 47 nA, the native-side
       cascode is in triode, N2 carries 0.64 pF and its pole (8 kHz) falls
       under the 43 kHz unity gain. Phase margin is -5° at 20 mA, and the
       loop, load-step, ripple and re-enable rows fail from this one cause.
     - high
     - The loop has two paths. N2 now feeds only the slow path, as a PMOS
       diode against a matched diode on the native branch (N2R), so its pole
       no longer sets the loop's phase. The stability bench reads the branch
       current from the enhancement-side diode itself.
     - stability prints i_branch = 13.9 nA, pole_n2_hz = 168 kHz (an
       estimate that left out the 2 pF on N2, see K9),
       f_u = 103 kHz and pm_deg = 99.1° at ss, 20 mA (58.9° at 0.1 mA, gain
       margin 20.8 and 45.5 dB). The per-corner loop budget is in the design
       notes.
   * - F2
     - The trim range misses the spread: ss samples reach code 0.
     - medium
     - Rtop was shortened so that the mean of the tt samples sits at
       1.800 V at code 16 (after 2b4098d). The trim bench prints the spare
       codes at each end.
     - On 2b4098d: codes 14 to 27 over the 30 tt samples, untrimmed mean
       1.7743 V, sigma 15.4 mV, mean -4 sigma not covered. On the commit
       that added the J rows: codes 9 to 22, mean 1.8008 V, sigma 16.0 mV,
       mean ±4 sigma inside codes 4 to 28, vout_code31 at most 1.924 V.
       The samples at ss and ff are now run as well (K6), and trim_range
       stays on the pending list with their figures.
   * - F3
     - The startup bench kept the reset code at ff, -40 °C, the output
       overshot to 1.979 V at ss, -40 °C, and the input drew 60.4 mA.
     - medium
     - The startup bench finds the code at 27 °C and loads it 200 µs after
       READY, the latest edge in the README's port table. The soft start
       ramps the loop's target, and HOLD shorts the filter while the slow
       path is out of range. startup_peak and startup_inrush are project
       rows.
     - startup prints t_settle from 161 to 336 µs and vout_peak from 1.766
       to 1.829 V over the corners and both temperature ends. The inrush is
       39 to 42 mA at 125 °C but 56 to 109 mA at -40 °C, so
       startup_inrush is on the pending list.
   * - F4
     - ``gustr::trim`` returned the closest code of a part out of range, and
       took millivolts as volts.
     - medium
     - Such a part fails with a message naming the best code and its output,
       ``make trim`` exits non-zero, and a value outside a plausible output
       range is rejected with its row.
     - ``tests/trim.test`` (miss_low, miss_high, millivolts, negative_vout
       and others in ``tests/cases/``); all 50 Tcl tests passed in
       ``make test`` on commit 2b4098d.
   * - F5
     - Three schematics were written by Python scripts.
     - low
     - The ``.sch`` files in ``xschem/`` are the sources and ``xschem/gen/``
       is gone.
     - ``make netlist`` builds every leaf from ``xschem/*.sch``.
   * - G1
     - The enhancement device's drain overlap gives a right-half-plane zero
       near 0.2 MHz, and its drain node a pole nearby, so no loop through it
       reaches the f_u that the load step needs.
     - high
     - The fast path does not pass through the enhancement device.
     - stability prints zero_enh_hz = 142 kHz at ss beside f_u = 103 kHz,
       with 99.1° of phase margin at 20 mA.
   * - G2
     - N2 carries a fixed 27 fF plus 8 fF per unit of mirror ratio.
     - high
     - N2 is a diode node in the slow path only, with 20 fF of wire counted
       in the bench.
     - On 2b4098d stability printed pole_n2_hz = 14.4 MHz, 168 kHz and
       276 MHz at tt, ss and ff (20 mA), an estimate that left out the 2 pF
       from N2 to VIN. Read from N2's own impedance (K9), the recorded run
       on 9722f9c prints 2.23 MHz, 23.6 kHz and 47.0 MHz with c_n2 = 2.46,
       2.68 and 2.21 pF.
   * - G3
     - The gain floor was worked at -40 °C only, and at ss, 125 °C the load
       error grows.
     - high
     - Both paths run from a constant-gm cell whose resistor matches N3's
       load.
     - vout_accuracy is met at every corner over -40 to 125 °C, 3.0 to
       3.6 V and 0.1 to 20 mA, 1.7312 V at worst (ss). Stability at the hot
       crossings is in ``doc/crossings.md``.
   * - G4
     - The rejection budget had no term for the ripple that the loop must
       remove.
     - medium
     - The psrr bench prints ε, the open-loop share of VIN ripple at the
       pass VSG.
     - psrr prints eps = 0.116, 1.01 and 0.030 at tt, ss and ff.
   * - H1
     - Rejection with the loop is abs(1+T)/(ε·g_p·abs(Z_out)), and at ss it
       falls short of 35 dB.
     - high
     - The fast path raises T at 10 kHz. At ss, ε is still too large.
     - psrr prints psrr_db = 36.6, 16.8 and 44.4 dB at tt, ss and ff.
       psrr_10k at ss is on the pending list with three attempts.
   * - H2
     - A 0.1 to 20 mA step needs GATE to move 0.25 V, and a gain of 1.57 at
       f_u droops the output about 130 mV.
     - high
     - A fast path with G_f of 5.5 or more.
     - stability prints gain_fast = 7.77, 6.78 and 7.76 at 20 mA, and
       load_step prints dv = 52.5, 58.9 and 59.8 mV at tt, ss and ff.
   * - H3
     - During soft start the error saturates the gain stage and winds up
       the lag, so the output peaks at 1.92 to 1.99 V on release.
     - medium
     - HOLD closes a switch across R_f while the slow path is out of range
       or the clamp is engaged, and the soft start ramps the target.
     - startup_peak is 1.829 V at worst. reenable (``signoff sim
       signoff/gustr.toml reenable --corner C`` on the same netlists with
       reltol at 1e-4) prints vout_peak = 1.787, 1.758 and 1.771 V.
   * - H4
     - The load error passes its share at m = 4.5.
     - low
     - G_DC = m·G_f of 16 or more.
     - stability prints gain_dc = 21.5, 17.4 and 22.6 at 20 mA.
       vout_accuracy is met (1.7312 V at worst).
   * - I1
     - The filter winds up in start-up, re-enable and brown-out.
     - high
     - The switch across R_f (HOLD), with a second detector (SB2) for the
       side that starves while the ramp holds FBD high.
     - sim prints vout_peak = 1.818, 1.847 and 1.821 V over its whole
       sequence, brown-out included, and vout_1ma_reload = 1.800, 1.749
       and 1.802 V after it. startup_peak and reenable_peak are met.
   * - I2
     - G_f falls with temperature under a VGS-over-resistor bias.
     - high
     - The constant-gm cell's resistor is the same res_high_po as N3's load.
     - gain_fast is 7.77 (27 °C), 6.78 (-40 °C) and 7.76 (125 °C). A run
       at ss, 125 °C is in ``doc/crossings.md``.
   * - I3
     - With m = 5 the light-load crossing sits inside the doublet and phase
       margin falls to about 45°.
     - medium
     - The slow side copies are 1:3, which puts m near 3.
     - stability prints doublet_ratio = 2.77, 2.57 and 2.91 and pm_deg at
       0.1 mA = 63.1°, 58.9° and 65.5°.

Fresh review of the two-path loop
---------------------------------

A fresh review, given only the specification, the plan and the leaf
netlists, looked for failing cases in the two-path loop with decks of its
own, on the leaf netlists of about commit 2b4098d (the fast-pair hold
detector was added to gustr_gain while it ran), with the schematic core and
nominal devices. Its figures are quoted as it printed them. The last column gives the
runs made here afterwards, from ``signoff run signoff/gustr.toml`` on the
commit that last changed these rows unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it printed
   * - J1
     - Ripple rejection at ss, -40 °C, 10 kHz, 20 mA is 19.0 dB in the
       review's deck. With the loop open, the output ripple is about 1.5
       times the VIN ripple, and it enters through the reference and the
       gain stage.
     - high
     - None yet. Capacitors on the cascode gates or from N2 and N2R to VIN
       moved it by less than 0.5 dB in the review's decks.
     - psrr prints psrr_db = 16.7 dB and eps = 0.75 at ss.
       psrr_10k at ss is on the pending list.
   * - J2
     - A step of VIN from 3.6 to 3.0 V in 1 µs at ss, -40 °C, 0.1 mA takes
       the output to 2.05 V, and it stays above 1.872 V for about 1.7 ms.
     - high
     - Matched 2 pF capacitors from N2 and N2R to VIN in gustr_gain, with a
       dead-time hold in gustr_startup that keeps the pass off while VIN
       ramps (the capacitors alone raised the start-up inrush). A new bench
       (line_step) with the project rows line_step_peak and line_step_low,
       at 0.1 and 20 mA.
     - line_step prints vout_max = 1.815, 1.846 and 1.794 V at tt, ss and ff
       (2.079 V at ss without the capacitors). vout_min is 1.706 V at ss,
       20 mA, so line_step_low at ss is on the pending list.
   * - J3
     - A brown-out from 3.6 to 2.0 V and back at 20 mA peaks at 2.01 V (tt),
       2.33 V (ss) and 2.01 V (ff), with 124 to 208 mA of input current.
     - medium
     - The J2 capacitors act on the same cause. No brown-out to 2.0 V has
       been run here since.
     - The sim bench's brown-out (VIN at 0.8 V with 20 mA, then the reload)
       prints vout_peak and i_peak_brownout. A brown-out to 2.0 V is on the
       pending list.
   * - J4
     - The accuracy margin is 9 mV at ss, -40 °C, 3.0 V, 20 mA.
     - medium
     - None. The row is met on the nominal part.
     - vout_accuracy prints 1.7335 V at worst (ss) in the recorded run on
       9722f9c. On the ss samples vout_accuracy_samples misses, at 1.7247 V
       (K6).
   * - J5
     - The trimmed temperature coefficient at typical is 114 to 151 ppm/°C
       against the 100 ppm/°C stretch row, because FB is bowed.
     - low
     - None yet. Moving the flat point of FB toward 40 °C needs a new ratio
       of the native and enhancement arrays, which the drawn core fixes.
     - trim prints tc_ppm = 157 ppm/°C at tt (stretch, printed only).
   * - J6
     - The start-up draws 73 to 95 mA at -40 °C at the end of the input ramp.
     - low
     - A third hold detector on the fast pair keeps FB with FBD while VIN
       ramps, a PMOS on SS holds N3 up as PD falls, the divider's MSB
       segment sits in Rtop, and SS is held low through the ramp's dead time
       (design notes).
     - startup_inrush prints 16.4 to 49.9 mA over the twelve points, after
       segment 4 of the divider moved to Rtop so that the register's wake-up
       no longer steps the target, and the dead-time hold (design notes).
       reenable_inrush prints 23.3, 20.5 and 18.9 mA at tt, ss and ff.
   * - J7
     - After a trim step from code 31 to code 0 at 0.1 mA the output is
       still about 100 mV high 600 µs later, because the pass cannot sink
       current.
     - low
     - The trim procedure in the README measures the codes in rising order.
     - No bench runs a falling code sweep.

Review of the recorded circuit
------------------------------

A later review read the circuit of the recorded run on commit 9fbe8f3 and
measured it with copies of the project's decks at tt, ss and ff, on mismatch
draws at corners that the sign-off run did not then sample. Four of its
findings concern what the benches measure, and are covered here (K6, K8, K9
and K11). The others concern the loop's standing level, the transitions and
the model, and are listed in ``signoff/pending`` until the circuit that
answers them is built. Unless a row says otherwise, the last column comes
from the recorded run in ``doc/runs/gustr`` (``signoff run
signoff/gustr.toml`` on commit 9722f9c).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it printed
   * - K6
     - The project's notes said that signoff samples mismatch at tt only,
       but a row with samples runs at every corner it names. No sampled run
       covered the accuracy row at ss or ff, and six ss draws in the review
       trimmed to 1.7339 to 1.7385 V at -40 °C, 3.0 V, 20 mA.
     - medium
     - Project rows vout_accuracy_samples (the trim bench's twelve accuracy
       points) and trim_spare_low and trim_spare_high, each with 30 samples
       at tt, ss and ff.
     - The 30 samples chose codes 11 to 22 at tt, 7 to 19 at ss and 15 to
       27 at ff, so trim_spare_low and trim_spare_high are met with at
       least 4 codes spare. vout_accuracy_samples is 1.7385 to 1.8271 V at
       tt and 1.7576 to 1.8131 V at ff, and misses at ss, where sample 15
       trims to 1.7247 V at -40 °C, 3.0 V, 20 mA (2 of 360 points outside).
       That row and trim_range (mean ±4 sigma at ss and ff) are on the
       pending list.
   * - K8
     - The kit's models depend on total width, so a W=100, nf=10 device and
       the ten fingers that Magic extracts differ, and the schematic core
       trimmed to code 14 where the extracted core trimmed to code 15 (tt).
     - medium
     - Every multi-finger device of the schematics is a vector of
       single-finger instances, and R1 is drawn as its six segments. Rtop
       was shortened so that the tt sample mean stays at 1.800 V.
     - ``signoff sim signoff/gustr.toml trim --corner tt --samples 0`` on
       commit 62647f0 chose code 16 with the extracted core (untrimmed
       1.7980 V) and with ``--schematic`` (1.7982 V). ``signoff sim
       signoff/core.toml core_balance`` gave fb_balance = 0.50739, 0.51194
       and 0.48798 V extracted against 0.50740, 0.51194 and 0.48797 V on
       the schematic at tt, ss and ff. The 30 tt samples of the recorded
       run have a mean of 1.7991 V at code 16.
   * - K9
     - The lowest phase margin lies between the locked row's two loads, and
       pole_n2_hz left out the 2 pF from N2 to VIN.
     - low
     - A project row phase_margin_mid at 0.3, 1 and 3 mA, and the N2 pole
       read from N2's own impedance with every capacitor on the node.
     - phase_margin_mid prints 62.7°, 51.6° and 61.1° at its lowest, each
       at 0.3 mA (tt, ss, ff), against 45°. stability prints pole_n2_hz =
       23.6 kHz at ss, 20 mA with c_n2 = 2.68 pF, of which the MIM
       capacitor is 2.32 pF (c_n2_mim). load_step_temp, the load step at
       -40 and 125 °C, prints at most 62.6, 66.2 and 59.7 mV, so the
       84 mV expected at ss, 125 °C was not seen.
   * - K11
     - The load_step, line_step and iq decks start from an operating point
       at which the register's latches may settle either way, and a crossing
       run held code 0 instead of 16.
     - medium
     - ``scripts/register_state.tcl`` writes ``.ic`` lines from the mapped
       register that hold every latch at 10000 while the operating point is
       solved. The iq deck starts from that point too, because its old
       window followed an unsettled soft start.
     - load_step, line_step (both loads), iq and reenable each print
       code = 16 at tt, ss and ff, and the project rows load_step_code,
       line_step_code, iq_code and reenable_code hold it there. iq now reads
       53.2, 43.3 and 168.0 µA at tt, ss and ff (19.5 µA at ss before, from
       an unsettled window).
   * - M1
     - With EN tied to VIN, a 1 ms VIN ramp overshoots 1.95 V, because
       the soft start ends before the loop has headroom.
     - high
     - EN rises after VIN reaches 3.0 V.
     - None. The startup bench ramps in 10 µs.

Planted faults
--------------

Each fault is a slip that a designer could make, kept as a patch in
``tests/faults/`` and listed as a [[fault]] in a configuration. signoff
applies it to a copy of the project, rebuilds what it touches and reruns the
row it names at every corner, and the fault counts only if that row then
fails. The last column comes from the recorded runs in ``doc/runs/``.

.. list-table::
   :header-rows: 1
   :widths: 18 40 18 24

   * - Fault
     - Slip
     - Row that must fail
     - Result
   * - startup_pd_polarity
     - The power-down driver of gustr_startup takes the Schmitt output
       instead of its inverse, so the regulator never starts (R7).
     - startup
     - caught (gustr run on 9722f9c): none of the six
       startup runs printed t_settle
   * - divider_segment_length
     - One unit of the divider's fixed lower leg is drawn with L = 3.742 µm
       instead of 37.42 µm, so the output sits about 11% high at code 16 and
       no code brings it back into the band. The model takes its divider
       ratios from the faulty divider, so its own output moves.
     - model_vout
     - caught (gustr run on 9722f9c): model_vout
       read 1.841 to 1.958 V, 24 of its 36 points outside the band
   * - trim_reg_reset_code
     - The trim register's reset code is written as 00000 instead of 10000.
     - logic_bench
     - caught (gustr run on 9722f9c): the logic
       bench printed failures = 12
   * - mirror_drain_via
     - In the drawn core, one drain finger of the N2R mirror device is left
       without its via (``signoff/core.toml``).
     - lvs
     - caught (core run on 9722f9c): LVS found 7
       devices of pfet_g5v0d10v5 in the layout against 6
