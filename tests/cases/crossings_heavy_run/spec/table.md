| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| deep-mode hold static noise margin, cell and regulator offset drawn together, mean minus three sigma | at least 60 | 278.14 | mV | ff_1v08_70c, 3sigma of 30 samples | 278.14 | 402.55 | met on the schematic |
| deep-mode VVSS less its reference under mismatch, mean plus and minus three sigma | at least -15, at most 15 | -7.1 | mV | fs_1v32_70c, 3sigma of 30 samples | -7.1 | 3.2 | met on the schematic |
