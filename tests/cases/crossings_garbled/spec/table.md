| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth, 1 Mohm range, 10 pF at the input | at least 150 | 201.8 | kHz | sf | met on the schematic |
