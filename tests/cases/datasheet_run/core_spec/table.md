| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| capacitance of each side of the BP and LP nodes beyond its four MIM units, driven differentially at 2 MHz (extracted core) | at most 300 | 570 | fF | slow | 568.58 | 570 | missed |
| BPP less BPN node capacitance, so that the BP node turns little common mode into differential signal (extracted core) | at least -10, at most 10 | -5.14 | fF | slow | -5.14 | -4.07 | met |
| LPP less LPN node capacitance (extracted core) | at least -10, at most 10 | 0.19 | fF | tt | 0.19 | 0.19 | met |
