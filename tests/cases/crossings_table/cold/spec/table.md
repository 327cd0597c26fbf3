| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Falling threshold before trim, trim code 4 | at least 1600, at most 1640 | 1621.8 | mV | ss_cold vdd=3.465 | 1621.8 | 1621.8 | met on the schematic |
| Delay, 1 ns step | at most 100 | 108.9 | ns | ss_cold vdd=3.465 | 108.9 | 108.9 | missed on the schematic |
| Delay, same step, stretch goal | at most 60 | 108.9 | ns | ss_cold vdd=3.465 | 108.9 | 108.9 | missed on the schematic (stretch) |
| Stack headroom (reported) | no limit | 212 | mV | ss_cold vdd=3.465 | 212 | 212 | measured on the schematic (stretch) |
| Droop record at typical: wrong or late rst_n events | at most 0 | 0 |  | ss_cold vdd=3.465 | 0 | 0 | met on the schematic |
| Droop record: wrong or late rst_n events | at most 0 | 0 |  | ss_cold vdd=3.465 | 0 | 0 | met on the schematic |
