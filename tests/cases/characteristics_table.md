| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband gain at 1 kHz | at least 39, at most 41 | 40.068 | dB | tt | 40.068 | 40.068 | met on the schematic |
| High-pass -3 dB corner | at least 150, at most 450 | 246.77 | Hz | tt | 246.77 | 246.77 | met on the schematic |
| High-pass -3 dB corner, 20 mismatch samples at every corner | at least 150, at most 450 | 179.27 | Hz | tt sample 10 | 179.27 | 325.31 | met on the schematic |
| Low-pass -3 dB corner | at least 8000 | 26270 | Hz | tt | 26270 | 26270 | met on the schematic |
