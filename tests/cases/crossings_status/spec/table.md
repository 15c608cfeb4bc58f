| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| footer on-resistance, at the range crossings | at most 60 | 45.386 | ohm | ss_rcbcs | 18.422 | 45.386 | waived |
