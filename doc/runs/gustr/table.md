| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at typical, 27 C, 3.3 V, 1 mA, after trim, on every mismatch sample | at least 1.785, at most 1.815 | 1.8026 | V | tt sample 6 | 1.7975 | 1.8026 | met on the schematic |
| Output before trim at typical, 27 C, 3.3 V, 1 mA: spread over mismatch | no limit | 1.7493 | V | tt, 3sigma of 30 samples | 1.7493 | 1.849 | measured on the schematic (stretch) |
| Output from -40 to 125 C, 3.0 to 3.6 V, 0.1 to 20 mA, after the corner's own 27 C trim, extracted core | at least 1.728, at most 1.872 | 1.7335 | V | ss | 1.7335 | 1.8289 | met on the schematic |
| Loop phase margin at 0.1 mA and 20 mA | at least 45 | 52.834 | deg | ss iload=0.0001 | 52.834 | 97.225 | met on the schematic |
| Output deviation for a 0.1 to 20 mA load step in 1 us, both edges | at most 0.08 | 0.063299 | V | ss | 0.052816 | 0.063299 | met on the schematic |
| Ripple rejection at 10 kHz and 20 mA | at least 35 | 16.884 | dB | ss | 16.884 | 44.162 | missed on the schematic |
| Input ramp 0 to 3.0 V in 10 us at 1 mA: time to stay within 2% of the final output | at most 0.0005 | 0.00029495 | s | ss temp=125 vdd=3.0 | 0.00013354 | 0.00029495 | met on the schematic |
| Quiescent current at typical, 3.3 V, no load | at most 9e-05 | 5.3166e-05 | A | tt | 5.3166e-05 | 5.3166e-05 | met on the schematic |
| Trimmed temperature coefficient at typical, box method, -40 to 125 C | at most 100 | 156.73 | ppm/C | tt | 156.73 | 156.73 | missed on the schematic (stretch) |
| Output at 2.7 V input and 20 mA, -40 to 125 C, after trim | at least 1.728, at most 1.872 | 1.6911 | V | ss | 1.6911 | 1.7997 | missed on the schematic (stretch) |
| Whole regulator in transient at typical: output at every settled load level | at least 1.728, at most 1.872 | 1.7822 | V | tt | 1.7822 | 1.8052 | met on the schematic |
| Whole regulator in transient at every corner: output at every settled load level | at least 1.728, at most 1.872 | 1.7343 | V | ss | 1.7343 | 1.8128 | met on the schematic |
| Trimmed output against temperature, model against transistors | at most 0.005 | 0.00013754 | V | ff | 5.0617e-05 | 0.00013754 | met on the schematic |
| Self-checking bench of the trim register around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim register, slow and fast Liberty, 5% derate | at least 0 | 48.321 | ns | tt | 48.321 | 48.321 | met |
| Worst hold slack of the routed trim register, slow and fast Liberty, 5% derate | at least 0 | 0.1139 | ns | tt | 0.1139 | 0.1139 | met |
| Routing violations of the trim register | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim codes left below the chosen code, 27 C, 3.3 V, 1 mA | at least 2 | 7 |  | ss sample 18 | 7 | 27 | met on the schematic |
| Trim codes left above the chosen code, 27 C, 3.3 V, 1 mA | at least 2 | 4 |  | ff sample 2 | 4 | 24 | met on the schematic |
| Output from -40 to 125 C, 3.0 to 3.6 V, 0.1 to 20 mA, after each sample's own 27 C trim, 30 mismatch samples | at least 1.728, at most 1.872 | 1.7247 | V | ss sample 15 | 1.7247 | 1.8359 | missed on the schematic |
| Loop phase margin at 0.3, 1 and 3 mA | at least 45 | 51.614 | deg | ss iload=0.0003 | 51.614 | 99.588 | met on the schematic |
| Output deviation for a 0.1 to 20 mA load step in 1 us, both edges, at both temperature ends | at most 0.08 | 0.066205 | V | ss temp=125 | 0.046241 | 0.066205 | met on the schematic |
| Trim code held by the register before the first load edge | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Output peak over the start-up run, 0 to VIN in 10 us at 1 mA | at most 1.872 | 1.8488 | V | ss temp=125 vdd=3.6 | 1.7791 | 1.8488 | met on the schematic |
| Input current peak over the start-up run, 0 to VIN in 10 us at 1 mA | at most 0.05 | 0.049546 | A | ff temp=-40 vdd=3.6 | 0.01623 | 0.049546 | met on the schematic |
| Trim code held by the register over the quiescent-current window | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Output peak after EN rises with VOUT still at 1.5 V, 0.1 mA | at most 1.872 | 1.8062 | V | tt | 1.7882 | 1.8062 | met on the schematic |
| Input current peak after EN rises with VOUT still at 1.5 V, 0.1 mA | at most 0.05 | 0.022993 | A | tt | 0.018613 | 0.022993 | met on the schematic |
| Trim code held by the register 450 to 500 us after EN rises: the reset code, as no load was sent | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Output 450 to 500 us after EN rises with VOUT still at 1.5 V, 0.1 mA: back inside the 4% band | at least 1.728, at most 1.872 | 1.7761 | V | ss | 1.7761 | 1.804 | met on the schematic |
| Highest output over a 3.6 to 3.0 V input step in 1 us and back, at 0.1 and 20 mA | at most 1.872 | 1.8375 | V | ss iload=0.02 | 1.7748 | 1.8375 | met on the schematic |
| Trim code held by the register before the first input edge, at 0.1 and 20 mA | at least 16, at most 16 | 16 |  | tt iload=0.0001 | 16 | 16 | met on the schematic |
| Lowest output over a 3.6 to 3.0 V input step in 1 us and back, at 0.1 and 20 mA | at least 1.728 | 1.6991 | V | ss iload=0.02 | 1.6991 | 1.8019 | missed on the schematic |
| Codes held by the trim register differ from the expected ones at any step of the sim sequence | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Quiescent current at the corner's VIN, no load, every corner | no limit | 5.3166e-05 | A | tt | 4.3273e-05 | 0.000168 | measured on the schematic (stretch) |
| Input current with EN low, every corner | no limit | 4.7996e-09 | A | tt | 3.8329e-09 | 3.8479e-08 | measured on the schematic (stretch) |
| Model output from -40 to 125 C, 3.0 to 3.6 V, 0.1 to 20 mA, after the model's own 27 C trim | at least 1.728, at most 1.872 | 1.7337 | V | ss | 1.7337 | 1.829 | met on the schematic |
