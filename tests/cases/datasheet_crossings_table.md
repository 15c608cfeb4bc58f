| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| deep-mode phase margin against the other passives | at least 45 | 47.1 | deg | sf_bcs | 47.1 | 47.1 | met on the schematic |
| deep-mode phase margin, four banks | at least 45 | 46.2 | deg | ff | 46.2 | 52.4 | met on the schematic |
| regulator bias at tt, 0 C | at most 20 | 13.6 | nA | tt_0c | 13.6 | 13.6 | met on the schematic |
