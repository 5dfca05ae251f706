| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| low-range -3 dB bandwidth | at least 2 | 3.0083 | MHz | ff_hot_rchigh | 3.0083 | 5.889 | met |
| failed checks of the self-checking bench | at most 0 |  |  |  |  |  | not measured |
