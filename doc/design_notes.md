# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from ngspice runs at tt, 27 °C, 3.3 V unless a corner is named.

## Reference and amplifier

**Native current a hundred times below the estimate.** The plan expected 12 to 20 µA per branch from the native device at VGS = 0. The kit's nfet_05v0_nvt gives 1.6 µA per 100 µm at L = 0.9 µm (5.8 nA at -40 °C and 2.4 µA at 125 °C for 10 µm), so a 15 µA branch would need about a millimetre of native device. We run the branches at about 5 µA from four 100 µm natives and keep the quiescent budget for the follower.

**No model bin for wide natives.** A single nfet_05v0_nvt wider than 100 µm stops ngspice with "could not find a valid modelname", because the kit bins this device on total width. Wide devices are vectors of 100 µm instances, which also gives each instance its own mismatch draw.

**Native cascode in triode.** With the cascode gates at 2.4 V (two stacked diodes) the native's cascode sat at 20 mV of drain-source voltage at 20 mA, and the native side lost its output resistance. The cascode gate now comes from one diode and a res_high_po, so both lower drains sit about 0.3 V above ground at 27 °C.

**FB falls at 125 °C.** The branch current rises about 25 times from 27 to 125 °C, the cascodes' VGS grows, and the enhancement drain collapsed to 13 mV, pulling FB down by 15 mV. The cascodes were widened from 10 to 40 µm to stay in weak inversion, and the gate bias diode is a quarter of their width.

**Output drift of 400 ppm/°C.** The first enhancement device (800 µm against six natives) sat high enough in weak inversion that FB rose 32 mV from -40 to 42 °C. A lower current density nulls the drift: 2.4 mm of enhancement device against four natives keeps FB within 3 mV from -40 to 125 °C, and the trim bench prints 38 ppm/°C at tt after trim. FB dropped from 0.596 to 0.505 V, so Rtop was lengthened to put code 16 at 1.800 V.

**Power-down current of 85 µA.** With EN low the cascodes are off and N2 floated low, so the follower conducted from GATE, which the start-up block holds at VIN. A PMOS now holds N2 at VIN in power-down, and the iq bench prints 85 pA with EN low.

## Bias, start-up and READY

**Bias stuck near zero after a fast VIN ramp at ss, -40 °C.** Subthreshold current in the start-up sense device lifted its node before the loop ran, the kick stopped early, and the bias sat at 0.6 nA. A 0.2 pF MIM capacitor on that node means only bias-level current can lift it.

**Bias overdriven by its kick when PD falls at ss, -40 °C and 3.6 V.** A strong kick device (W = 1 µm, L = 2 µm) overdrove the NMOS gate node and the loop sat near 2 nA for 1.5 µs, with a result that depended on the time step. The kick is now W = 0.5 µm, L = 8 µm.

**Inrush limit lost against a strong follower.** With a 40 µm follower the limit failed at 53 mA because the GATE pull-up (20 µm) was in triode and could not source 2 mA. The pull-up is 40 µm in four fingers.

## Benches

**A trim load lost in simulation.** With the default reltol and a 100 ns step limit, a kit flip-flop that received a TRIM_LD pulse at 700 µs of the sim transient lost its bit after the falling clock edge, and a 50 ns limit lost a later load. The flip-flop itself loads correctly in a short run. The sim bench sets reltol to 1e-4, which kept every load in a 1.1 ms run and costs about 50 s.

**The 0.1 mA level read before it settled.** The sim bench first read the output at 0.1 mA right after the trim load, while the 1 µF capacitor was still discharging from the untrimmed level through 0.1 mA (1.831 V against 1.800 V). The sequence now settles at 1 mA first and steps down to 0.1 mA afterwards.

**Nested includes.** ngspice resolves an `.include` inside an included file against the deck's folder, not the including file's, so `spice/gustr.spice` could not find the trim register when included from a deck elsewhere. The command benches write project files into their decks in place, and the plain decks name files from the project root, as signoff resolves them.

**A deck parameter named `ln`** clashes with ngspice's ln() function and shows up as "Undefined parameter [swx_nrds]" inside the kit's models. Such names are avoided.
