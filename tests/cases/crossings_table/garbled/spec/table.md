| Row | Limit | Worst |
|---|---|---|
| Delay, 1 ns step | at most 100 | 91.1 |
