# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from ngspice runs at tt, 27 °C, 3.3 V unless a corner is named.

## Reference and amplifier

**Native current a hundred times below the estimate.** The plan expected 12 to 20 µA per branch from the native device at VGS = 0. The kit's nfet_05v0_nvt gives 1.6 µA per 100 µm at L = 0.9 µm (5.8 nA at -40 °C and 2.4 µA at 125 °C for 10 µm), so a 15 µA branch would need about a millimetre of native device. The first cut ran the branches at about 5 µA from four 100 µm natives and kept the quiescent budget for the follower. The two-path loop halved the native to 200 µm (twenty fingers of 10 µm), because the branches there only set the slow path, and the stability bench prints the branch current of each corner (see the loop budget below).

**No model bin for wide natives.** A single nfet_05v0_nvt wider than 100 µm stops ngspice with "could not find a valid modelname", because the kit bins this device on total width. Wide devices are vectors of 100 µm instances, which also gives each instance its own mismatch draw.

**Native cascode in triode.** With the cascode gates at 2.4 V (two stacked diodes) the native's cascode sat at 20 mV of drain-source voltage at 20 mA, and the native side lost its output resistance. The cascode gate now comes from one diode and a res_high_po, so both lower drains sit about 0.3 V above ground at 27 °C.

**FB falls at 125 °C.** The branch current rises about 25 times from 27 to 125 °C, the cascodes' VGS grows, and the enhancement drain collapsed to 13 mV, pulling FB down by 15 mV. The cascodes were widened from 10 to 40 µm to stay in weak inversion, and the gate bias diode is a quarter of their width.

**Output drift of 400 ppm/°C.** The first enhancement device (800 µm against six natives) sat high enough in weak inversion that FB rose 32 mV from -40 to 42 °C. A lower current density nulled the drift in the first cut: 2.4 mm of enhancement device against four natives kept FB within 3 mV from -40 to 125 °C, and the trim bench printed 38 ppm/°C at tt after trim. FB dropped from 0.596 to 0.505 V, so Rtop was lengthened to put code 16 at 1.800 V. The two-path loop moved to 1.2 mm of enhancement device (120 fingers of 10 µm) against 200 µm of native, and with its loop error the trimmed drift at tt is now about 155 ppm/°C (the stretch row tc), most of it from the loop's own DC error over temperature rather than from FB.

**Power-down current of 85 µA.** With EN low the cascodes are off and N2 floated low, so the follower conducted from GATE, which the start-up block holds at VIN. A PMOS now holds N2 at VIN in power-down. The first cut's iq bench then printed 85 pA with EN low. The present circuit leaks more with EN low (the iq bench's iq_off, 4.8 nA at tt in the recorded run on 9722f9c), mostly through the wider two-path cells.

## Bias, start-up and READY

**Bias stuck near zero after a fast VIN ramp at ss, -40 °C.** Subthreshold current in the start-up sense device lifted its node before the loop ran, the kick stopped early, and the bias sat at 0.6 nA. A 0.2 pF MIM capacitor on that node means only bias-level current can lift it.

**Bias overdriven by its kick when PD falls at ss, -40 °C and 3.6 V.** A strong kick device (W = 1 µm, L = 2 µm) overdrove the NMOS gate node and the loop sat near 2 nA for 1.5 µs, with a result that depended on the time step. The kick is now W = 0.5 µm, L = 8 µm.

**Inrush limit lost against a strong follower.** With a 40 µm follower the limit failed at 53 mA because the GATE pull-up (20 µm) was in triode and could not source 2 mA. The pull-up is 40 µm in four fingers.

## Benches

**A trim load lost in simulation.** With the default reltol and a 100 ns step limit, a kit flip-flop that received a TRIM_LD pulse at 700 µs of the sim transient lost its bit after the falling clock edge, and a 50 ns limit lost a later load. The flip-flop itself loads correctly in a short run. The sim bench sets reltol to 1e-4, which kept every load in a 1.1 ms run and costs about 50 s.

**Two flip-flops flipped together under trapezoidal integration.** In the CI run of commit 65cf874 the startup bench at ff, 125 °C, 3.6 V read code 16 at 700 µs instead of the loaded 19. Saving the register's nets in the same deck showed the load taken at 342.45 µs and T0 and T1 falling together at 384.3 µs, with READY high, TRIM_LD low and VOUT steady at 1.80 V, and a 16 µV blip on TRIM_LD at that instant. The full run of the same circuit in the working tree had passed that point, with an extracted core whose parasitic elements were listed in another order. The same deck kept both bits with `option method=gear` and with `option trtol=1`. Every transient bench that holds the trim register now runs under gear.

**Two flip-flops flipped again under gear.** In the CI run of commit eaa2712 the sim bench at ff read code 16 at 500 µs instead of the loaded 19 (trim_sequence failed). Its deck, rerun as it was, showed T0 and T1 falling together at 416.5 µs, 15 µs after the 20 mA load step, with READY and VOUT steady at 1.761 to 1.767 V and TRIM_LD at 1 µV. The full run of the same commit in the working tree had kept the code, again with the extracted core's elements in another order. The same deck kept both bits with `option trtol=1`, with a 50 ns step limit, with reltol at 1e-5 and under trapezoidal integration. Every transient bench that holds the register now runs under gear with trtol=1, which made the sim run at ff about 20% longer.

**The 0.1 mA level read before it settled.** The sim bench first read the output at 0.1 mA right after the trim load, while the 1 µF capacitor was still discharging from the untrimmed level through 0.1 mA (1.831 V against 1.800 V). The sequence now settles at 1 mA first and steps down to 0.1 mA afterwards.

**Nested includes.** ngspice resolves an `.include` inside an included file against the deck's folder, not the including file's, so `spice/gustr.spice` could not find the trim register when included from a deck elsewhere. The command benches write project files into their decks in place, and the plain decks name files from the project root, as signoff resolves them.

**A deck parameter named `ln`** clashes with ngspice's ln() function and shows up as "Undefined parameter [swx_nrds]" inside the kit's models. Such names are avoided.

**Slow operating points in the trim search.** Every operating point of the core took about 5,400 iterations and 3 s, because Newton alone never converges and ngspice tries gmin stepping before source stepping. A trim run (59 operating points) took about 220 s, and the 30 tt samples set the length of CI. `bench::output` now asks for source stepping alone (`option gminsteps=0`) and falls back to the default (`gminsteps=1`) where that fails. `signoff sim signoff/gustr.toml trim --corner tt --samples 0` on the schematic with the extracted core, on the benches of commit f9ef573, then took 52 s, chose the same code (15) and printed outputs within 0.12 mV of the earlier run.

**A single output resistance put the model low at ss.** The model first took one output resistance from 0.1 to 20 mA, and in a model bench run at ss before commit bcd01d4 it gave 1.72798 V at -40 °C, 3.0 V, 20 mA, where the transistors (schematic with the extracted core) give 1.732 V, so its own row (model_vout) failed. The pass device leaves weak inversion above about 1 mA and the loop gain rises with it, so the output moves 6 to 9 mV/mA below 1 mA and 0.8 to 1.0 mV/mA above. The model's load term now has the two slopes, each measured at -40, 27 and 125 °C.

**The register stayed unknown when READY started low in Icarus.** The register resets on the falling edge of rst_n, and a model output that is low from time 0 has no edge, so the first version of the logic bench saw q at X until the first load. READY now reaches rst_n in the testbench through a 1 ps delay, which gives the edge from X to 0 that a real power-up gives. The reset test drives rst_n low at time 0 through a nonblocking update for the same reason.

## Schematics, benches and samples

**Schematic and layout disagreed through width binning.** The kit's models depend on a device's total width, so one W=100, nf=10 instance does not carry what the ten W=10 fingers that Magic extracts carry. With the schematic core the nominal trim at tt picked code 14 (1.8079 V untrimmed) and with the extracted core code 15 (1.8066 V). Every multi-finger device in the schematics is now a vector of single-finger instances, and R1 of gustr_ref_amp is the six L = 20 µm segments that the layout draws, so that only the parasitic capacitors separate the two netlists of the core. Both runs of the trim bench then chose the same code, 0.1 mV apart, and core_balance agreed within 0.01 mV at tt, ss and ff. The probed devices of the stability bench (XM1, XM3B, XM5_0 and XMSB) keep one finger under their plain names, because ngspice cannot read a device parameter through a bracketed instance name.

**The sample mean moved with the split.** The nominal output did not move, but the mean of the 30 tt samples rose from 1.8007 to 1.8086 V, since each finger now takes its own mismatch draw. Rtop's units were shortened from L = 49.15 to 48.81 µm, which put the sample mean at 1.8003 V (sigma 17.1 mV, codes 10 to 22 chosen) and the nominal part at 1.798 V. With the pass at 60 fingers of 40 µm (below) the recorded run on 9722f9c gives a tt sample mean of 1.7991 V, sigma 16.3 mV, codes 11 to 22.

**Samples at every corner.** A row with samples runs at every corner it names, and the project's notes had said otherwise. With the trim rows sampled at tt, ss and ff, the 30 samples of the recorded run on 9722f9c chose codes 11 to 22 at tt, 7 to 19 at ss and 15 to 27 at ff, so every sample keeps at least four codes in hand. Their untrimmed means sit at 1.7991, 1.8189 and 1.7752 V with sigmas of 16.3, 16.8 and 15.9 mV. Mean + 4 sigma at ss needs about code 0.5 and mean - 4 sigma at ff about code 32.7, against the budget's two codes to spare at each end. Sample 15 at ss trims to 1.7247 V at -40 °C, 3.0 V, 20 mA, 3.3 mV below the accuracy row's limit, because the loop's own DC error over temperature (the standing level at N3) takes most of the band there. Both stay on the pending list.

**The split tripled the run time.** The nominal trim run at tt (`signoff sim signoff/gustr.toml trim --corner tt --samples 0`, extracted core) went from 43 s to 103 s, because every operating point now evaluates about 790 devices instead of about 460, and the pass device alone had 240 fingers of 10 µm. The pass is now 60 fingers of 40 µm, which gave the same outputs within 0.4 mV and brought the run to 75 s. We also tried to speed the trim search with DC sweeps that continue from one point to the next, over the code or over temperature. Newton did not converge from the neighbouring point even with `itl2` at 2000, so every point fell back to source stepping and some to a transient operating point with nonsense outputs, and a sweep of 12 temperatures took 132 s. The bench keeps one operating point per point.

**A sample that no operating point method solved.** In the first CI run with the sampled rows at every corner, tt sample 4 failed at 27 °C, 3.6 V, 0.1 mA: source stepping failed, the fallback with gmin stepping failed as well, and ngspice's transient operating point returned 3.60 V, so the trim bench stopped and four rows had no value from that sample. The same point converged (1.8059 V) without ngspice's first plain Newton pass (`option noopiter`), with reltol at 1e-4, or with gmin at 1e-13, so the failure follows the solver's path rather than the circuit. `bench::operating_point` now skips that first pass, which also cut the nominal trim run from about 75 to 53 s, and tries reltol at 1e-4 and then gmin stepping before it gives up.

**The iq window was not settled.** The iq deck raised EN at 5 µs and read the current over 500 to 600 µs. With no load the output was still about 60 mV high at ss then, so the pass was nearly off and the deck read 19.6 µA against a settled 43.2 µA (`signoff sim signoff/gustr.toml iq --corner ss` with the old and the new deck on the same netlists, extracted core). In the same deck at ff the set flip-flop of bit 4 lost its state as READY rose, and the window ran at code 0. The deck now starts from the operating point with EN high and the register held at 10000, under gear with trtol=1.

**Latches left to the solver.** The load_step, line_step and iq decks start from an operating point with READY high, where the register's latches can settle either way, and a crossing run had held code 0 instead of 16. `scripts/register_state.tcl` reads the mapped register and writes `.ic` lines that hold the low node of each latch at 0 V while the point is solved, and each deck prints the code it ran at as a row. The first version also held the high nodes at 1.8 V, which fought their pull-ups and started the load step 0.2 mV away from its settled output. On the split netlists the load_step deck without the hold failed its operating point at tt, -40 °C and fell back to a transient one, which left VOUT at 2.281 V before the first edge.

**The N2 pole was read several times too high.** The stability bench estimated N2's capacitance from the diode, the cascode and the slow pair's gate, and left out the 2 pF MIM capacitor to VIN, so it printed 168 kHz at ss. It now drives N2 with a test current while N3 and FB are held by 1 F, and reads the pole and the capacitance from N2's impedance, wiring included. In the recorded run on 9722f9c the pole sits at 23.6 kHz at ss, 20 mA (2.68 pF on N2), under the unity gain of 109 kHz there. N2 carries only the slow path, whose share of the loop gain has fallen well below the fast path's there, so the phase margin is still 97.2° at 20 mA and 51.6° at its lowest (0.3 mA, the project row phase_margin_mid).

## The two-path loop

The loop now meets at N3 in gustr_gain. The reference stage is two matched PMOS diodes, one on the enhancement branch (N2) and one on the native branch (N2R), so N2 minus N2R is a logarithm of the current ratio and the gain from FB to N2 is the ratio of the two slope factors (0.80 to 0.99 over the corners). A slow NMOS pair compares N2 with N2R. A fast PMOS pair takes FBD against FB, the voltage across the filter resistor R_f (3 MΩ with 9.8 pF, a corner near 5 kHz). Both pairs run from a weak-inversion constant-gm cell whose resistor is the same res_high_po as N3's 1.5 MΩ load to VIN, and both are used differentially, so neither adds a standing current to N3 at balance. The slow side copies are 1:3 and the fast ones 1:1, which puts the doublet ratio m near 3.

### Loop budget per corner

From the stability and psrr benches in `signoff run signoff/gustr.toml` on commit 2b4098d, with the extracted core, code 16, at each corner's own temperature and supply. Gains are from VOUT to GATE, the fast one read at the unity-gain frequency. ε is printed by the psrr bench with VOUT held by 1 F.

| Figure | tt, 27 °C, 3.3 V | ss, -40 °C, 3.0 V | ff, 125 °C, 3.6 V |
|---|---|---|---|
| branch current at 20 mA | 1.70 µA | 13.9 nA | 52.5 µA |
| g_e (12 units) | 30.9 µS | 0.32 µS | 736 µS |
| C_gd of the enhancement array | 0.384 pF | 0.364 pF | 0.626 pF |
| its zero, g_e/(2π C_gd) | 12.8 MHz | 142 kHz | 187 MHz |
| N2 pole at 20 mA, as then estimated without the 2 pF to VIN | 14.4 MHz | 168 kHz | 276 MHz |
| gain_dc at 20 mA | 21.5 | 17.4 | 22.6 |
| gain_fast at 20 mA | 7.77 | 6.78 | 7.76 |
| doublet ratio m at 20 mA | 2.77 | 2.57 | 2.91 |
| f_u at 20 mA / 0.1 mA | 108 kHz / 4.7 kHz | 103 kHz / 4.6 kHz | 99 kHz / 4.1 kHz |
| phase margin at 20 mA / 0.1 mA | 91.6° / 63.1° | 99.1° / 58.9° | 89.3° / 65.5° |
| gain margin at 20 mA / 0.1 mA | | 20.8 dB / 45.5 dB | |
| ε at 10 kHz | 0.116 | 1.01 | 0.030 |

The enhancement device's zero and the N2 pole are outside the loop's high-frequency path, so at ss they sit only 1.4 and 1.6 times above f_u without harm. The bench prints the gain margin only where the phase crosses -180° inside its sweep, which happens at ss alone. At ss, ε has grown from 0.43 to 1.01 since the slow pair was widened (see "Ripple rejection at ss" below).

### Failures on the way, with cause and fix

**A ratio load at the mirror output limited N2's swing.** The first version kept the PMOS mirror and put a PMOS diode at its output beside the native (a 3:1 native ratio). Below balance the diode can only take up the native current, so N2 could fall at most n·kT/q·ln 3 (about 38 mV) below N2R, and the FB to N2 gain fell from 1.6 at balance to 0.71 at tt, 20 mA once the slow pair needed an offset. It also ranged from 1.7 (ss) to 7.7 (ff) because the diode left weak inversion at ff. The mirror output was replaced by a second diode of the same size on the native branch, which is N2R.

**The constant-gm cell stuck at 10 µA.** The start-up pull-up (W = 2 µm, L = 2 µm from PB) beat its release device, and the kick device kept pulling the PMOS mirror, so the cell ran at 10 µA instead of 1.3 µA. The pull-up is now W = 1 µm, L = 8 µm and the release device 10 µm wide.

**N3 did not follow VIN.** With plain NMOS sinks at N3 the psrr deck printed 20 dB at ss. N3 sits at 0.39 V at ss, -40 °C, 20 mA, and the sinks' output conductance (60 to 80 nS each there) took 25 to 70% of the VIN ripple off N3. The sinks now share one cascode (NS about 0.2 V), the two copies that cross between VIN- and VSS-referred nodes have cascodes of their own, the constant-gm mirrors are 8 µm long, and the follower is 60 µm wide so that N3 sits 60 mV higher. At ss the open-loop share ε is still 0.43, see psrr_10k below.

**Narrow cascodes broke 125 °C.** Narrowing the reference cascodes to 10 µm (to take capacitance off N2) put the enhancement drain in triode at ff, 125 °C with 51 µA per branch, and VOUT at 1 mA fell 135 mV from 27 to 125 °C. They are back at 40 µm.

**The filter wound up.** Without the switch across R_f the start-up run peaked at 2.4 to 2.9 V and was still at 2.0 to 2.5 V after 400 µs at every corner. Closing the switch while READY was low was not enough (1.93 to 2.65 V), because READY rises at 1.3 V and VOUT still has 0.5 V to go. HOLD is now raised while the slow pair's N2R side carries less than half its balance current or the soft-start clamp (SS from gustr_startup) is engaged. At tt this gives a load-step run whose start-up settles by 290 µs (1.786 V at code 16). At ss, -40 °C the slow pair leaves the detector's window before FB has caught up, and the load-step run still reads 2.008 V at 290 µs.

**The soft start let the output run ahead of the loop.** The first soft start was the GATE current clamp alone, and the loop took over only near the final output with N3 at its floor. At ss, -40 °C the start-up overshot to 1.979 V and the load-step run still read 2.008 V at 290 µs. gustr_startup now ramps the loop's target instead. A tail of 12 bias units is steered by a PMOS pair between FBD and VSS. One gate sits on a 3.5 pF capacitor (G) charged by 20 to 40 nA, the other at an NMOS diode voltage. The share that reaches FBD lifts the tap, so at EN the loop holds a target below 0 V, and the target rises to its final value as G passes the diode voltage. The ramp pauses while the clamp is engaged (SS low), and a switch in the tail opens once G nears VIN, so the finished ramp draws nothing. This adds FBD to the block's ports.

Without degeneration the pair handed over within about 0.1 V of G at ss, -40 °C. The target then rose at 40 V/ms, the clamp engaged twice, the output overshot to 1.826 V and coasted down with the pass off, and the load step at 300 µs found the pass off (179 mV, `signoff sim signoff/gustr.toml load_step --corner ss`). 50 kΩ of res_high_po in each source spreads the hand-over over about 1 V of G, and the output ramps at 11 to 16 mA. The same load-step run then printed 79.4 mV at ss, and the re-enable run (`signoff sim signoff/gustr.toml reenable --corner C`, now 500 µs long) peaked at 1.789, 1.756 and 1.774 V at tt, ss and ff and was back inside the band by 450 µs at each.

**Inrush at the end of the ramp's dead time.** With VOUT at 0 V the target sits below 0 V for the first 60 to 90 µs, and FBD falls by about 2.8 mV/µs while the pass is off. FB follows through R_f·C_f (29 µs), so it lags FBD by about 80 mV when the target crosses 0 V. The fast pair reads that lag as a falling output and turns the pass fully on before the clamp engages. The start-up bench printed 65 and 84 mA at tt, -40 °C (3.0 and 3.6 V). Two further changes were tried in transient runs of that bench's deck and not kept. A fast precharge of G that stopped at a fixed share of side A's current, with SS pulled low meanwhile, ended too early while VIN was still ramping, because the tail is short of headroom there (64 mA). A precharge that stopped at a fixed ratio of the two sides' currents still left the target above 0 V at tt, -40 °C, so the clamp charged the output at 48 to 52 mA. A fix needs the filter held while the target is below the output, which gustr_gain's HOLD does not yet see.

**The inrush limit lost against the wider follower.** With the 60 µm follower and N3 at its floor, the GATE clamp no longer holds the pass: the re-enable run drew 86 mA at tt and the start-up run 75 mA at tt, -40 °C, 3.6 V. The soft start that ramps the target (above) and the fast-pair hold detector (below) now keep N3 off its floor during start-up.

**HOLD fell while the target still held FBD high.** The first hold detector watched only the N2R side of the slow pair. During the soft start the ramp lifts FBD above balance, so it is the other side (SB) that starves, and at ss, -40 °C HOLD fell before FB had caught up. A second detector (SB2) compares twice side B's current with one tail unit, and HOLD is now the NAND of both detectors and SS. The full run on commit 2b4098d printed a load step of 58.9 mV at ss.

**The slow pair set the untrimmed spread.** With the slow pair at W = 10 µm, L = 1 µm its offset dominated the spread, and the trim bench printed an untrimmed sigma of 23.4 mV over the 30 tt samples. At W = 40 µm, L = 4 µm (160 µm² a side) the same bench printed 15.4 mV on commit 2b4098d. The wider pair loads N2 and N2R, which cost ripple rejection at ss (26.1 dB before, 16.8 dB after, ε 0.43 before and 1.01 after). We kept the wider pair because psrr_10k was missed at ss either way and the spread sets the trim range.

**The load-step bench measured the end of the soft start.** The first bench raised EN at 5 µs and stepped the load at 300 µs, so at ss it judged the tail of the start-up and printed 0.64 V. The bench now starts from the operating point with EN high and steps at 100 and 200 µs. It also prints start_drift, the move over the first 10 µs against the level before the first step, so that a start which is not settled shows up.

**A set flip-flop lost its bit in simulation.** At ngspice's default reltol the kit's set flip-flop of bit 4 lost its state as READY rose in the re-enable run at ss. The register then held code 0 and the run printed 1.676 V at 450 to 500 µs against 1.754 V. The same happened after a load at tt, 125 °C, 3.6 V in the startup bench. Both benches now set reltol to 1e-4, as the sim bench does, and `signoff sim signoff/gustr.toml reenable --corner C` then printed 1.785, 1.754 and 1.768 V at tt, ss and ff. The re-enable run is 500 µs long, and the project row reenable_final asks for the output inside the 4% band over its last 50 µs.

**The clamp's limit spreads with the replica's mismatch.** The GATE clamp mirrors 2 µA ten times against a pass replica of 1/1920, an ideal limit of 38.4 mA. Operating points with VOUT forced to a low value gave 31.7 and 33.6 mA at -40 °C (3.0 and 3.6 V), 28.6 and 30.6 mA at 27 °C and 23.3 and 29.8 mA at 125 °C. On tt sample 15 they gave 15.2 mA at 125 °C, 3.0 V, because the replica's drain sits about 2.4 V from its source and its mismatch adds about 5%. A limit that low would hold the pass under a full load after READY, so a device (MRY) now disarms the clamp once READY is high. Before READY it still limits, so a start-up into a 20 mA load can stall on such a part. That case is on the pending list.

**Inrush at the end of the input ramp.** The startup run at tt, -40 °C, 3.6 V drew 109 mA about 1 µs after VIN reached 3.6 V, not at the end of the ramp's dead time. While VIN ramps, the ramp's tail lifts FBD to 0.7 V within a few microseconds, but FB follows only through R_f·C_f and sits near 0.24 V. N2 and N2R ride on VIN and stay within 20 to 40 mV of each other, so both hold detectors read the slow pair as in range and HOLD stays low. Once VIN stops rising, the reference settles to FB's true level, the slow path pulls N3 to its floor within 0.5 µs, and the pass turns fully on before HOLD rises and before the GATE clamp engages. A third detector now watches the fast pair. A quarter copy of its FBD side (MFK) is compared with about a twentieth of a tail unit (MFR), and when FB lags more than 60 to 100 mV below FBD the detector pulls SB low, which raises HOLD. With it FB follows FBD from the moment the constant-gm cell starts, and `signoff sim signoff/gustr.toml startup --corner tt` printed 49.9 and 52.3 mA at -40 °C (3.0 and 3.6 V) against 81 and 109 mA, while the same run at ss printed 45.4 and 48.5 mA. The ss load-step run (`signoff sim signoff/gustr.toml load_step --corner ss`) printed 59.1 mV, so the detector does not trip on the 0.1 to 20 mA step.

The 52.3 mA that remained was the trim register waking up. Its set flip-flop holds T4 at 0 V until VOUT reaches about 0.81 V and then drives it to VOUT within 2 µs. The MSB switch closed, FBD fell by about 12 mV, and the fast path answered with about 30 mA on top of the ramp's 18 mA before the clamp caught it. An inverter after a reset flip-flop behaves the same, because the kit cells' high-threshold PMOS devices cannot pull an output up below about 0.8 V, so no register output can follow VOUT from the start. A larger ramp capacitor (4.6 pF against 3.5 pF) was tried and not kept. It brought a deck of the tt, -40 °C, 3.6 V startup run to 46.6 mA, but the full run still printed 50.4 and 50.7 mA at ff, -40 °C, and the sim bench stopped at tt because READY rose more than 200 µs after EN.

The divider now needs no switch closed at the reset code. Segment 4 moved from the bottom of Rbot to the bottom of Rtop, as 41 units (the same step as 16 units in Rbot), and its switch is driven by G4, which is T4 inverted and held low while READY is low. Codes 16 to 31 leave it open, so the target does not step when the register wakes up. A DC run of the divider alone gave steps of 4.8 to 6.0 mV from -40 to 125 °C at tt and 5.0 mV from code 15 to 16, against 4.9 to 5.9 mV before. The full run on the commit that made this change printed startup_inrush of 39.7 to 49.9 mA over the twelve points (49.9 mA at ff, -40 °C, 3.6 V, then set by the end of the ramp's dead time).

**A line step overshot to 2.05 V at ss.** A step of VIN from 3.6 to 3.0 V in 1 µs at ss, -40 °C and 0.1 mA took the output to 2.051 V, and 600 µs later it was still at 1.989 V. At 20 mA it peaked at 1.980 V and dipped to 1.436 V (`signoff sim signoff/gustr.toml line_step --corner ss`). The same bench held 1.746 to 1.788 V at tt and 1.729 to 1.768 V at ff. When VIN falls, the PMOS diodes at N2 and N2R turn off, and at 14 nA per branch each node can only follow VIN as its own current discharges the slow pair's gate. The two lag unequally, the slow pair reads the difference as a low output and drives N3 to its floor, and with no load the output falls only through the divider.

Matched MIM capacitors from N2 and from N2R to VIN make both nodes follow the step together. With 2 pF each the ss run printed 1.804 V (0.1 mA) and 1.817 V (20 mA), with a dip to 1.679 V at 20 mA. The first full run with them showed three side effects: the start-up inrush at tt, -40 °C, 3.6 V rose from 52 to 89 mA, because the capacitors inject C·dVIN/dt into both diodes while VIN ramps and the slow pair reads the unequal result as a low output; the phase margin at ss, 0.1 mA fell from 58.9° to 52.9°; and at ff the sim bench read code 0 instead of 16 at 940 µs, after the brown-out. With 0.5 pF each the ss line step still peaked at 1.949 and 1.973 V. The capacitors are kept at 2 pF together with the dead-time hold below, which keeps the pass off while VIN ramps. The full run then printed line_step_peak of 1.815, 1.846 and 1.794 V at tt, ss and ff, and line_step_low of 1.773, 1.706 and 1.754 V. At ss and 20 mA the output still dips below 1.728 V as VIN drops, because the pass VSG takes most of the step with the loop open (ε of 0.75 at ss), so line_step_low at ss is on the pending list.

**The pass conducted while VIN ramped and before the target rose.** Until the soft-start ramp has lifted the target above 0 V the pass has nothing to do, but the slow path can still pull N3 down while VIN ramps (above) or while FB lags FBD at the end of the dead time. gustr_startup now detects the dead time from the ramp pair itself. The bias side of the pair returns through a diode (MRD), and a copy of its current (MDM) is compared with one PB unit at node DT. While that side carries less than one of the twelve tail units, DT is high and holds SS low through MDS, which raises HOLD, holds N3 up through MSS and GATE up through the clamp's pull-up. A PMOS on G in series with MDS (MDL) opens once G nears VIN, so the finished ramp, whose tail switch is open, does not read as dead time. The ramp pauses while SS is low, so a bypass (MRS2) keeps it running through the dead time. DT is restored by two inverters before it drives MDS and MRS2, because an analog DT near its threshold first held SS low with the bypass open and stalled the ramp at G = 0.36 V (a startup deck at tt, -40 °C, 3.6 V never started). The full run printed startup_inrush of 16.4 to 49.8 mA over the twelve points, with t_settle of 132 to 292 µs.

**A 60 mA spike when EN rose at ff.** The re-enable run at ff drew 60 mA for about 0.1 µs, 0.45 µs after EN rose. As PD fell, the sinks at N3 started before the loads, N3 dipped to 0.88 V and the follower pulled GATE to 2.6 V, faster than the clamp's pull-up could hold it. A PMOS from VIN to N3 in gustr_gain (MSS, W = 2 µm, L = 4 µm), with its gate on SS, now holds N3 up while SS is low. SS is low in power-down and for about 0.3 µs after it, and again whenever the clamp engages, so it also acts through N3 on the pass, where the follower can overpower the clamp at GATE. The full run printed reenable_inrush of 23.4, 26.0 and 19.0 mA at tt, ss and ff.

**The trim range sat low.** The 30 tt samples chose codes 14 to 27, with an untrimmed mean of 1.7743 V and a sigma of 15.4 mV, so a part at the mean minus 4 sigma needed about 1.870 V from the nominal table, which code 31 (1.862 V) did not give. Rtop was shortened with segment 4's move so that the sample mean sits at 1.800 V at code 16. The full run printed a mean of 1.8008 V and a sigma of 16.0 mV over the 30 tt samples, codes 9 to 22 chosen and at most 1.924 V at code 31. Mean ±4 sigma needs codes 4 to 28 of the nominal tt table, so two codes are spare at each end. The nominal ss and ff parts sit 19.7 mV above and 24.0 mV below the nominal tt part at code 16. If their sigma were tt's, they would need about two codes more at each end than the 32 codes give, and a wider step that covered them would put code 31 of the highest tt sample near 1.946 V. Sampled rows at ss and ff now show what the samples there choose (see "Samples at every corner" below).

### Ripple rejection at ss, three attempts

The psrr row needs 35 dB at 10 kHz. Each attempt is a run of the psrr deck on the netlists of that step.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | cascoded sinks at N3, follower 60 µm | 36.4 dB | 22.8 dB | 24.4 dB |
| 2 | long constant-gm mirrors and slow tail, cascoded crossing copies | 33.5 dB | 17.9 dB | 34.2 dB |
| 3 | fixed sink from the constant-gm cell, reference cascodes back at 40 µm, narrow slow pair | 36.7 dB | 24.5 dB | 41.7 dB |

At ss the branch current is 14 nA, so N2 and N2R are high-impedance nodes (1/g about 1 MΩ). Their VIN ripple differs by 1.3% at 10 kHz and 9.7% at 100 kHz, through the ground-referred capacitance of each node against the two branches' different currents, and the slow path amplifies that difference about a hundred times into N3. A fix needs either more native current at ss (with a matching enhancement array, several millimetres) or a slow path that is filtered before N2 and N2R reach the pair. Neither is built yet.
