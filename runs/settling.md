# Receiver settling after a loopback step

Written by scripts/settling.py on 2026-12-21 from `signoff sim bench/records.toml settling --corner CORNER` at each corner (whole receiver at 3 GHz, extracted core). Step 1 is held for 120 ns from the loopback off, its level is read every 10 ns over whole LO periods, and the settling time is the first read after which every read stays within 0.1 dB of the last.

| Corner | Settling to 0.1 dB (ns) | Step 1 at the end (dBV) |
|---|---|---|
| typ | 50 | -55.42 |
| slow_hot | 80 | -55.96 |
| slow_cold | 40 | -55.47 |
| fast_cold | 30 | -54.89 |

The slowest corner is slow_hot at 80 ns. Least hold_count for each reference clock, so that strobe rises after that time:

| ref_clk (MHz) | Least hold_count | Strobe after the step change (ns) |
|---|---|---|
| 10 | 2 | 100 |
| 25 | 3 | 80 |
| 50 | 5 | 80 |
| 100 | 9 | 80 |
