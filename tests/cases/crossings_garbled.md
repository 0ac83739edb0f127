| Crossing | Process | Resistors and capacitors | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ff_low_hot | ff | bcs | 1.08 | 85 |
| ss_bcs_hot | slow | bcs | 1.08 | hot |
