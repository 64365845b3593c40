| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest frequency of band 0 | at least 600 | 687.1 | MHz | ss, 125 C | 687.1 | 812.4 | met |
| Duty-cycle error after trim | at most 1.5 | 0.65 | % | ss sample 4 | 0.1 | 0.65 | met |
| Divider cycles whose count differs from the ratio | at most 0 | 0 |  | tt | 0 | 0 | met |
| Each duty detector tap decides a duty on either side of it | at least 1 | 1 |  | ff | 1 | 1 | met on the schematic |
| Input offset of the phase buffer, standard deviation over the samples | at most 2.5 | 3.1 | mV | ss | 3.1 | 3.1 | missed on the schematic (pending) |
