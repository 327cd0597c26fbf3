| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Falling threshold before trim, trim code 4 | at least 1600, at most 1640 | 1622.9 | mV | ff_hot vdd=3.135 | 1622.9 | 1622.9 | met on the schematic |
| Delay, 1 ns step | at most 100 | 91.1 | ns | ff_hot vdd=3.135 | 91.1 | 91.1 | met on the schematic |
| Delay, same step, stretch goal | at most 60 | 91.1 | ns | ff_hot vdd=3.135 | 91.1 | 91.1 | missed on the schematic (stretch) |
| Stack headroom (reported) | no limit | 305 | mV | ff_hot vdd=3.135 | 305 | 305 | measured on the schematic (stretch) |
| Droop record at typical: wrong or late rst_n events | at most 0 |  |  | ff_hot vdd=3.135 |  |  | not measured |
| Droop record: wrong or late rst_n events | at most 0 |  |  | ff_hot vdd=3.135 |  |  | not measured |
