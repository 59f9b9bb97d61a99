| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| FB at which N2 equals N2R, gustr_ref_amp alone, extracted | at least 0.45, at most 0.56 | 0.48798 | V | ff | 0.48798 | 0.51194 | met |
