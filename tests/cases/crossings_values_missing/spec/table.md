| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| deep-mode phase margin, array as load, process against the other passives | at least 45 | 44.498 | deg | sf_bcs | 44.498 | 46.781 | missed on the schematic |
| footer on-resistance with SLEEP low at the read current of 16 cells, at the range crossings | at most 60 | 45.386 | ohm | ss_rcbcs | 18.422 | 45.386 | met on the schematic |
| light-mode phase margin, four banks on one VVSS as load | at least 45 |  | deg |  |  |  | not measured |
