| Row | Limit | Worst | Where | Unit | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| footer on-resistance with SLEEP low at the read current of 16 cells, at the range crossings | at most 60 | 45.386 | ohm | ss_rcbcs | 18.422 | 45.386 | met on the schematic |
