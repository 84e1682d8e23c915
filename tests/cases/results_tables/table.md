| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit: count-ratio error against the resistance ratio, every corner | at least -3, at most 3 | -0.5 | % | ss_cold | -0.5 | 0.25 | met |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 | 45.5 | ns | tt | 45.5 | 45.5 | met |
