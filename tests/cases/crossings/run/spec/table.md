| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain | at least 15, at most 25 | 15.8 | mV/fC | cold_low | 15.8 | 24.1 | met on the schematic |
| ENC | at most 1000 | 1012 | e- | hot_low | 702.5 | 1012 | missed on the schematic |
| ENC stretch | at most 700 | 1012 | e- | hot_low | 702.5 | 1012 | missed on the schematic (stretch) |
| One hit | at least 1, at most 1 | 0 |  | hot_low | 0 | 1 | missed on the schematic |
