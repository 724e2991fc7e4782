| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 0.5 | 1 | V | slow | 1 | 3 | met on the schematic |
| Gain at the typical corner | at least 0.5 | 2 | V | tt | 2 | 2 | met on the schematic |
| Offset | at most 10 | 9 | mV | slow iload=0.0001 | 4 | 9 | met on the schematic |
| Spread with mismatch | at least 1, at most 5 | 3 | V | tt sample 1 | 3 | 4 | met on the schematic |
| Leakage | at most 2 | 1.5 | uA | fast | 1.5 | 1.5 | met on the schematic |
| Model error | at most 10 |  | % |  |  |  | not measured |
| Extra row | at most 2 | 2.1 | V | fast iload=0.0001 | 1.8 | 2.1 | missed on the schematic |
