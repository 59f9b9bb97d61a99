| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at typical, 27 C, 3.3 V, 1 mA, after trim, on every mismatch sample | at least 1.785, at most 1.815 | 1.8029 | V | tt sample 13 | 1.7973 | 1.8029 | met on the schematic |
| Output before trim at typical, 27 C, 3.3 V, 1 mA: spread over mismatch | no limit | 1.7525 | V | tt, 3sigma of 30 samples | 1.7525 | 1.8489 | measured on the schematic (stretch) |
| Output from -40 to 125 C, 3.0 to 3.6 V, 0.1 to 20 mA, after the corner's own 27 C trim, extracted core | at least 1.728, at most 1.872 | 1.7317 | V | ss | 1.7317 | 1.8264 | met on the schematic |
| Loop phase margin at 0.1 mA and 20 mA | at least 45 | 52.986 | deg | ss iload=0.0001 | 52.986 | 98.082 | met on the schematic |
| Output deviation for a 0.1 to 20 mA load step in 1 us, both edges | at most 0.08 | 0.064084 | V | ss | 0.053457 | 0.064084 | met on the schematic |
| Ripple rejection at 10 kHz and 20 mA | at least 35 | 16.711 | dB | ss | 16.711 | 44.213 | missed on the schematic |
| Input ramp 0 to 3.0 V in 10 us at 1 mA: time to stay within 2% of the final output | at most 0.0005 | 0.00029201 | s | ss temp=125 vdd=3.0 | 0.00013244 | 0.00029201 | met on the schematic |
| Quiescent current at typical, 3.3 V, no load | at most 9e-05 | 5.154e-05 | A | tt | 5.154e-05 | 5.154e-05 | met on the schematic |
| Trimmed temperature coefficient at typical, box method, -40 to 125 C | at most 100 | 154.25 | ppm/C | tt | 154.25 | 154.25 | missed on the schematic (stretch) |
| Output at 2.7 V input and 20 mA, -40 to 125 C, after trim | at least 1.728, at most 1.872 | 1.6967 | V | ss | 1.6967 | 1.797 | missed on the schematic (stretch) |
| Whole regulator in transient at typical: output at every settled load level | at least 1.728, at most 1.872 | 1.7856 | V | tt | 1.7856 | 1.8089 | met on the schematic |
| Whole regulator in transient at every corner: output at every settled load level | at least 1.728, at most 1.872 | 1.7325 | V | ss | 1.7325 | 1.8102 | met on the schematic |
| Trimmed output against temperature, model against transistors | at most 0.005 | 0.00011427 | V | ff | 6.0118e-05 | 0.00011427 | met on the schematic |
| Self-checking bench of the trim register around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim register, slow and fast Liberty, 5% derate | at least 0 | 48.321 | ns | tt | 48.321 | 48.321 | met |
| Worst hold slack of the routed trim register, slow and fast Liberty, 5% derate | at least 0 | 0.1139 | ns | tt | 0.1139 | 0.1139 | met |
| Routing violations of the trim register | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim codes left below the chosen code, 27 C, 3.3 V, 1 mA | at least 2 | 9 |  | tt sample 25 | 9 | 22 | met on the schematic |
| Trim codes left above the chosen code, 27 C, 3.3 V, 1 mA | at least 2 | 9 |  | tt sample 7 | 9 | 22 | met on the schematic |
| Output peak over the start-up run, 0 to VIN in 10 us at 1 mA | at most 1.872 | 1.8549 | V | ss temp=125 vdd=3.6 | 1.778 | 1.8549 | met on the schematic |
| Input current peak over the start-up run, 0 to VIN in 10 us at 1 mA | at most 0.05 | 0.049941 | A | ff temp=-40 vdd=3.6 | 0.016364 | 0.049941 | met on the schematic |
| Output peak after EN rises with VOUT still at 1.5 V, 0.1 mA | at most 1.872 | 1.815 | V | tt | 1.7962 | 1.815 | met on the schematic |
| Input current peak after EN rises with VOUT still at 1.5 V, 0.1 mA | at most 0.05 | 0.023316 | A | tt | 0.018899 | 0.023316 | met on the schematic |
| Output 450 to 500 us after EN rises with VOUT still at 1.5 V, 0.1 mA: back inside the 4% band | at least 1.728, at most 1.872 | 1.7855 | V | ss | 1.7855 | 1.8127 | met on the schematic |
| Highest output over a 3.6 to 3.0 V input step in 1 us and back, at 0.1 and 20 mA | at most 1.872 | 1.8459 | V | ss iload=0.02 | 1.7801 | 1.8459 | met on the schematic |
| Lowest output over a 3.6 to 3.0 V input step in 1 us and back, at 0.1 and 20 mA | at least 1.728 | 1.7063 | V | ss iload=0.02 | 1.7063 | 1.8107 | missed on the schematic |
| Codes held by the trim register differ from the expected ones at any step of the sim sequence | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Quiescent current at the corner's VIN, no load, every corner | no limit | 5.154e-05 | A | tt | 1.9471e-05 | 0.00017027 | measured on the schematic (stretch) |
| Input current with EN low, every corner | no limit | 4.6199e-09 | A | tt | 3.7054e-09 | 3.8462e-08 | measured on the schematic (stretch) |
| Model output from -40 to 125 C, 3.0 to 3.6 V, 0.1 to 20 mA, after the model's own 27 C trim | at least 1.728, at most 1.872 | 1.7317 | V | ss | 1.7317 | 1.8266 | met on the schematic |
