`vout_codes_tt.csv` holds the transistors' output at every code (tt, no mismatch, 27 °C, 3.3 V, 1 mA). The tt run of the model bench writes it, and `make model SAVE=1` copies it here together with `model/gustr_model_tt.svh`, whose first line names the commit.
