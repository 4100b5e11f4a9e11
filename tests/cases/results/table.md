| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband gain | at least 80, at most 125 | 87.2 | kOhm | ff_cold | 87.2 | 96.9 | met |
| pulse amplitude | at least 160 | 190.4 | mV | tt sample 2 | 190.4 | 192.5 | met |
| settling after a step | at most 2 |  | us |  |  |  | not measured |
| loop margin with ACQ high | at least 45 |  | deg |  |  |  | not measured |
| input noise under light | at most 3 | 2.09 | pA/rtHz | tt ambient_current=5u | 2.09 | 2.09 | met |
