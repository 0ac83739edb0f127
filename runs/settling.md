# Receiver settling after a loopback step

Written by scripts/settling.py on 2026-12-20 from `signoff sim bench/records.toml settling --corner CORNER` at each corner (whole receiver at 3 GHz, extracted core). Step 1 is held for 240 ns from the loopback off, its level is read every 10 ns over whole LO periods, and the settling time is the first read after which every read stays within 0.1 dB of the last.

| Corner | Settling to 0.1 dB (ns) | Step 1 at the end (dBV) |
|---|---|---|
| typ | 70 | -53.76 |
| slow_hot | 110 | -55.41 |
| slow_cold | 70 | -55.32 |
| fast_cold | 40 | -54.37 |

The slowest corner is slow_hot at 110 ns. Least hold_count for each reference clock, so that strobe rises after that time:

| ref_clk (MHz) | Least hold_count | Strobe after the step change (ns) |
|---|---|---|
| 10 | 3 | 200 |
| 25 | 4 | 120 |
| 50 | 7 | 120 |
| 100 | 12 | 110 |
