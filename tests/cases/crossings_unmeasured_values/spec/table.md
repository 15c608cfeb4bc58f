| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| light-mode phase margin, four banks on one VVSS as load | at least 45 | 47.1 | deg | tt | 47.1 | 47.1 | not measured |
