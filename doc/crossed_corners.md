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

From runs/crossings.md of 2026-12-21 (commit 3eaaea3, the design of the sign-off run of
69bc1c2 with documents changed, extracted core, every other block on its schematic, the
sign-off's reltol 1e-3). That design's LO generator formed its pulses from unlike edges and had
the bias block before the present one; the record is not remade on the present design. Every
crossing holds the gain at 1.75 GHz and the plan's 31 dB at 3.5 GHz, every loop keeps at least
45 degrees, S11 stays under -11 dB, every block in the start-up bench (the bias reference, the
LNA, the balun and the TIAs with their common-mode loops) starts, and the dc bench finds its
operating point at every crossing. The LO generator is not among the blocks of the start-up
bench, which puts a diode in its place. With no LO applied after a fast supply ramp, the LO
generator can oscillate (it does at ss_high_cold), and it follows the LO once the LO is
applied: on the LO generator before the present one at ss_high_cold, after a 10 ns ramp with each LO input held at
ground through 50 ohm, the divider runs free with a period of 0.26 ns from about 115 ns on, the
mixer gates swing from 0.35 to 1.45 V, and once a 7 GHz LO is applied at 150 ns the phases lock
to it (a plain ngspice copy of a `signoff sim` rx run at slow_cold and 3.5 GHz on the netlists of
commit 6d36bdc, extracted core and every other block on its schematic, set to ss_high_cold,
2026-12-21, not kept). Start-up with no LO was not rerun on the present LO generator, whose
pulses end on the next cell's output, nor run at the other crossings or corners.

| Crossing | Gain 1.75 GHz (dB) | Gain 3.5 GHz (dB) | Midpoint pulse (%) | On-time at turn-on (%) | TIA margin, differential / CM (deg) | S11 (dB) |
|---|---|---|---|---|---|---|
| ff_low_hot | 35.74 | 33.55 | 35.61 | 37.76 to 38.27 | 54.3 / 52.6 | -11.94 |
| ss_high_cold | 38.06 | 36.40 | 36.76 | 37.45 to 37.81 | 62.3 / 65.0 | -12.06 |
| sf | 37.51 | 35.66 | 37.61 | 38.72 to 39.23 | 59.4 / 59.9 | -12.28 |
| fs | 37.36 | 35.78 | 34.56 | 35.71 to 36.12 | 58.5 / 59.3 | -11.95 |
| ss_bcs_hot | 34.04 | 31.89 | 31.91 | 29.46 to 36.20 | 53.7 / 54.0 | -11.80 |
| ss_bcs_cold | 34.22 | 32.02 | 37.70 | 35.09 to 36.82 | 56.1 / 55.0 | -12.73 |
| ff_wcs_cold | 39.30 | 37.88 | 31.70 | 32.94 to 33.20 | 62.5 / 65.0 | -12.14 |
| ff_wcs_hot | 40.09 | 38.52 | 32.83 | 35.17 to 35.50 | 60.9 / 62.4 | -11.19 |

The record fails on the widest LO pulse alone. At every crossing it is on for more than the
plan's 28% at the switch turn-on level (33.20 to 39.23%), while the narrowest stays above 22%
(29.46% at ss_bcs_hot). The quadrature bench feeds logen a fixed 50 uA, while the constant-gm
reference gives about 1.5 times that with bcs resistors, so at the two crossings with bcs
passives the bench understates the LO current. The margin of the gain at 3.5 GHz is thinnest at
ss_bcs_hot (31.89 dB). The widest pulse is open in signoff/pending.
