| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth, 1 Mohm range, 10 pF at the input | at least 150 | 201.8 | kHz | sf | 201.8 | 213.75 | met on the schematic |
| peaking above the DC transimpedance, 1 Mohm range | at most 1 | 3.2222 | dB | sf | 0 | 3.2222 | missed on the schematic |
| peaking above the DC transimpedance, 10 Mohm range | at most 1 |  |  |  |  |  | not measured |
