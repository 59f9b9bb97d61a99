Design review
=============

The plan was reviewed before any design work, by hand from the kit's model
cards, and a second set of cases was found later by reading the plan and the
specification. This table keeps each finding with the run that covers it now.
Unless a row says otherwise, the figures come from the schematic at tt, 27 °C,
3.3 V, each from ``signoff sim signoff/gustr.toml BENCH --corner tt`` on the
commit that added this table, and the corner figures from ``make test`` on the
same commit.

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
     - stability prints i_follower = 19.5 µA and i_branch = 5.1 µA at 20 mA.
       phase_margin at ss, 20 mA is still missed (about -5°), see R2.
   * - R2
     - The N2 pole follows the native current, which is 50 to 90 times lower
       at ss, -40 °C, and falls under the 20 mA unity gain.
     - high
     - Both branches carry a g5v0d10v5 cascode. The gain at N2 is not yet
       budgeted per corner, so this stays open.
     - stability prints gain_n2_db = 51.1 dB and pm_deg = 80.9° at 20 mA
       (93.2° at 0.1 mA). At ss it prints 34.1° at 0.1 mA and -5.0° at 20 mA
       (an oscillation), and
       gustr:spec:phase_margin is on the pending list.
   * - R3
     - N2 follows VIN only when both branches have the same output
       conductance, otherwise rejection at 10 kHz falls to 23 to 33 dB.
     - high
     - The enhancement and native branches have equal cascodes (40 µm,
       L = 1 µm) under one gate bias.
     - psrr prints psrr_db = 46.1 dB. trim prints vout at 3.0 and 3.6 V,
       1.785 to 1.805 V over all twelve points. At ss, psrr is 16.8 dB with
       the loop unstable (pending).
   * - R4
     - The load error is one-sided and reaches 37 to 59 mV at ff, 125 °C.
     - medium
     - The load share of the error budget is ±35 mV.
     - trim prints vout over temperature, input and load; vout_accuracy is met
       at tt, ss and ff in ``make test`` (all 36 points inside 1.728 to
       1.872 V).
   * - R5
     - Trim switches in the divider current make the carry at code 16 two LSB,
       and a 14 mV LSB puts code 31 near 2.0 V.
     - medium
     - Binary segments at the bottom of the lower leg, each switch 2 to 3% of
       the 474 Ω LSB segment at every corner. The LSB is 5 mV, chosen from
       the simulated untrimmed spread (3 sigma of 51 mV over 30 mismatch
       samples at tt) plus the corner shifts, so the range (1.725 to 1.884 V)
       covers it with margin.
     - trim prints step_max = 5.9 mV and vout_code31 = 1.884 V (1.941 V at
       worst over the 30 samples). vout_trimmed is 1.798 to 1.803 V on every
       sample.
   * - R6
     - Nothing limits inrush, so the pass draws 110 to 180 mA at enable and
       the output peaks near 2 V.
     - medium
     - A pass replica in gustr_startup limits the pass current to about
       35 mA, always active, so every rise of EN starts limited.
     - startup prints vout_peak = 1.802 V and i_peak = 39.8 mA at 125 °C, but
       1.869 V and 60.4 mA at -40 °C (a VIN-ramp transient, over the 50 mA
       budget, still open). reenable prints i_peak = 33.0 mA.
   * - R7
     - A settling time measured against the run's own final value passes a
       regulator that never starts.
     - medium
     - The startup bench prints t_settle only when the final output lies
       within 1.728 to 1.872 V.
     - startup prints t_settle = 101.7 µs (-40 °C) and 70.2 µs (125 °C). On a
       copy patched with ``tests/faults/startup_pd_polarity.patch`` the final
       output is 6 µV and no t_settle is printed, so the row fails. The
       planted fault is listed in signoff/gustr.toml and waits on the pending
       list until the startup row passes at every corner.
   * - R8
     - A trim load during reset is dropped unseen, and a brown-out returns the
       code to 16 while the domain's logic never reloads.
     - medium
     - READY is a VOUT-domain output, the register loads only while READY is
       high, and TRIM_D is loaded after every rise of READY.
     - sim offers code 3 while READY is low and prints code_dropped = 16,
       then code_after_brownout = 16 and code_final equal to the chosen code;
       trim_sequence (code_error = 0) is met at tt, ss and ff.
   * - R9
     - With the follower's well on VIN, body effect costs 0.33 to 0.4 V of
       GATE headroom at 3.0 V, ss, -40 °C.
     - low
     - The follower's n-well is tied to GATE.
     - stability prints gate_v = 1.981 V at 20 mA. trim prints vout at 3.0 V
       and 20 mA at ss within the row.
   * - R10
     - FB is a threshold difference plus a kT/q term, not a sum of opposite
       drifts.
     - low
     - The description was corrected; the size ratio sets the drift.
     - trim prints tc_ppm = 38.4 ppm/°C after trim.
   * - S1
     - READY can rise at VOUT = 1.0 V, and a controller that loads at once
       clocks the register near the bottom of its supply.
     - medium
     - TRIM_LD must rise no earlier than 20 µs after READY (VOUT has then
       settled at tt).
     - sim finds READY's rise in a first run and loads at that time plus
       20 µs (t_ready = 76.9 µs, t_first_load = 97 µs, code_loaded correct).
       A load at the latest edge is not yet run (pending trim_load_latest).
   * - S2
     - Re-enabling with VOUT at 1.5 V skipped soft start and drew over
       100 mA at ff, 3.6 V.
     - medium
     - The inrush limit is always active, whatever VOUT is.
     - reenable (own rows reenable_peak and reenable_inrush) prints
       vout_peak = 1.805 V and i_peak = 33.0 mA at tt; ff is met, ss peaks at
       1.949 V on the ss loop oscillation (pending).
   * - S3
     - The load-step figure measured from the final value hides the
       load-regulation shift.
     - medium
     - dv is the largest difference between VOUT and its level settled just
       before each edge, over both edges.
     - load_step prints dv_rise = 7.3 mV and dv_fall = 5.2 mV, dv = 7.3 mV.
