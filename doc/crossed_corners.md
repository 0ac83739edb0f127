# Crossed corners

The four sign-off corners pair slow transistors with a low supply and fast transistors with a
high one. The ranges of the specification also allow the crossings below, where a block can fail
for reasons that no sign-off corner shows: a fast process at a low supply and a high temperature,
a slow process at a high supply, one device type slow and the other fast, and the passives
against the transistors. Each block's shortest bench and the receiver's rx bench at 3.5 GHz were
run once at each crossing, outside CI, with `signoff sim` on 2026-12-20 on the design as
committed with this table, through a scratch configuration (build/cross/cross.toml, not kept)
that holds the benches of signoff/jujra.toml with these corners and the core extracted as in
the sign-off. rx, quadrature, startup and s11 simulate the extracted core; tia_loop opens copies
of the TIA from the core's schematic and lna_loop has no core. The dc bench was not run here.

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

## LNA, TIA and bias

From lna_loop, tia_loop, startup and s11. Margins are VDS minus VDSAT of the LNA devices, and the
common-mode error is each TIA's output common mode against its own reference.

| Crossing | LNA NMOS / PMOS margin (mV) | LNA loop margin (deg) | TIA margin / CM margin (deg) | TIA bandwidth (MHz) | CM error (mV) | S11 (dB) | started |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 271 / 182 | 75.5 | 65.2 / 51.5 | 40.6 | -1.9 | -11.92 | 1 |
| ss_high_cold | 465 / 409 | 65.3 | 76.0 / 63.3 | 30.7 | +4.6 | -12.04 | 1 |
| sf | 374 / 299 | 71.0 | 69.2 / 58.4 | 35.3 | -4.8 | -12.25 | 1 |
| fs | 373 / 303 | 70.1 | 69.4 / 57.9 | 35.8 | +11.4 | -11.92 | 1 |
| ss_bcs_hot | 304 / 189 | 76.1 | 63.1 / 53.6 | 39.8 | -30.8 | -11.77 | 1 |
| ss_bcs_cold | 353 / 281 | 70.5 | 66.8 / 54.3 | 43.2 | -16.9 | -12.70 | 1 |
| ff_wcs_cold | 439 / 399 | 64.5 | 76.0 / 62.2 | 31.0 | +28.7 | -12.12 | 1 |
| ff_wcs_hot | 384 / 325 | 71.7 | 71.1 / 60.7 | 29.4 | +30.5 | -11.16 | 1 |

Every one of these rows holds at every crossing. The first design of the TIA common-mode loop
left -40.7 mV of error at ss_bcs_hot, from the DC drop of its degeneration; the degeneration now
sits between two split tails (doc/design_notes.md), and with the 3.1 kohm Rf the error there is
-30.8 mV. No operating point fell back to a transient. tia_loop at ff_wcs_cold still needed
source stepping, after gmin stepping failed.

## Receiver gain and LO generator

From rx at 3.5 GHz and the quadrature bench without mismatch, at 3.5 GHz.

| Crossing | Gain, 3.5 GHz (dB) | Narrowest pulse (%) | I/Q phase error (deg) |
|---|---|---|---|
| ff_low_hot | 29.86 | 30.10 | 0.076 |
| ss_high_cold | 36.45 | 30.79 | 0.115 |
| sf | 35.57 | 31.72 | 0.099 |
| fs | 35.94 | 29.29 | 0.100 |
| ss_bcs_hot | 28.09 | 19.95 | 0.004 |
| ss_bcs_cold | 32.59 | 29.47 | 0.051 |
| ff_wcs_cold | 37.96 | 28.00 | 0.093 |
| ff_wcs_hot | 38.40 | 28.55 | 0.101 |


Two crossings miss: the gain at 3.5 GHz is 29.86 dB at ff_low_hot and 28.09 dB at ss_bcs_hot
against the specification's 30 dB, and the narrowest pulse at ss_bcs_hot is 19.95% against the
project's own 20%, with the pulses reaching only 0.98 to 1.18 V at the gates there. Both misses
pair a 1.08 V supply and 85 C with bcs passives, the pairing that the sign-off corners leave out:
slow_hot (ss, wcs) gives 32.63 dB at 3.5 GHz in the sign-off run. They are not mended. The locked
corners cannot hold a crossing as a row of the project's own, so both stand in signoff/pending as
open items under keys of their own, with these figures.
