# Crossed corners

The four sign-off corners pair slow transistors with a low supply and fast transistors with a
high one. The ranges of the specification also allow the crossings below, where a block can fail
for reasons that no sign-off corner shows: a fast process at a low supply and a high temperature,
a slow process at a high supply, one device type slow and the other fast, and the passives
against the transistors. `make crossings` (scripts/crossings.py) runs rx at 1.75 and 3.5 GHz, the
quadrature bench without mismatch, dc and each block's shortest bench at every crossing below,
outside CI, and writes runs/crossings.md, pass or fail. It reads the crossings from the table
below.

| Crossing | Process | Resistors and capacitors | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ff_low_hot | ff | bcs | 1.08 | 85 |
| ss_high_cold | ss | wcs | 1.32 | -20 |
| sf | sf | typical | 1.2 | 27 |
| fs | fs | typical | 1.2 | 27 |
| ss_bcs_hot | ss | bcs | 1.08 | 85 |
| ss_bcs_cold | ss | bcs | 1.08 | -20 |
| ff_wcs_cold | ff | wcs | 1.32 | -20 |
| ff_wcs_hot | ff | wcs | 1.32 | 85 |

## Results

From runs/crossings.md of 2026-12-20 (commit fd12c25, extracted core, every other block on its
schematic, the sign-off's reltol 1e-3). Every crossing holds the gain at 1.75 GHz and the plan's
31 dB at 3.5 GHz, every loop keeps at least 45 degrees, S11 stays under -11 dB and every block
starts.

| Crossing | Gain 1.75 GHz (dB) | Gain 3.5 GHz (dB) | Midpoint pulse (%) | On-time at turn-on (%) | TIA margin, differential / CM (deg) | S11 (dB) |
|---|---|---|---|---|---|---|
| ff_low_hot | 36.02 | 34.36 | 30.21 | 36.04 to 36.49 | 55.3 / 51.6 | -11.94 |
| ss_high_cold | 38.15 | 36.70 | 30.90 | 35.48 to 36.04 | 66.0 / 63.6 | -12.06 |
| sf | 37.70 | 36.24 | 31.83 | 36.62 to 37.16 | 61.2 / 58.7 | -12.28 |
| fs | 37.46 | 36.15 | 29.41 | 34.55 to 35.07 | 60.5 / 58.2 | -11.95 |
| ss_bcs_hot | 34.68 | 32.90 | 19.66 | 15.98 to 25.57 | 54.5 / 53.3 | -11.80 |
| ss_bcs_cold | 34.37 | 32.53 | 29.58 | 33.27 to 34.47 | 57.9 / 54.0 | -12.73 |
| ff_wcs_cold | 39.35 | 38.09 | 28.09 | 32.08 to 32.34 | 65.7 / 63.0 | -12.14 |
| ff_wcs_hot | 40.31 | 39.00 | 28.64 | 34.13 to 34.64 | 62.4 / 61.1 | -11.19 |

The record fails on the LO pulses. At every crossing but ss_bcs_hot the widest pulse is on for
more than the plan's 28% at the switch turn-on level, and at ss_bcs_hot the narrowest pulse is
19.66% wide at the midpoint of its swing and on for 15.98% at the turn-on level. The quadrature
bench feeds logen a fixed 50 uA, while the constant-gm reference gives about 1.5 times that with
bcs resistors, so at the two crossings with bcs passives it understates the pulses. The dc bench
at fs failed: gmin and source stepping both failed, and the transient operating point had not
finished after 18 minutes, when the run was stopped. Both are open in signoff/pending.

The record above is of the LO generator and TIA compensation before the present design and is
not yet remade. On the present design the sign-off run of commit 69bc1c2 (2026-12-21) reads
33.55 dB at 3.5 GHz and on-times of 37.8 to 38.3% at ff_low_hot, the quadrature bench at
ss_bcs_hot gives a 31.91% narrowest midpoint pulse and on-times of 29.46 to 36.20%, and tia_loop
keeps at least 53.7 degrees differential and 52.6 degrees common mode at every crossing
(doc/design_notes.md).
