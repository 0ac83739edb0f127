# Crossed corners

Some words before the table.

| Crossing | Process | Resistors and capacitors | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ff_low_hot | ff | bcs | 1.08 | 85 |
| sf | sf | typical | 1.2 | 27 |
| ss_bcs_hot | ss | bcs | 1.08 | 85 |

## Results

| Crossing | Gain, 3.5 GHz (dB) | Narrowest pulse (%) |
|---|---|---|
| ff_low_hot | 29.86 | 30.10 |
