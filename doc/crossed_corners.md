# Crossed corners

The four sign-off corners pair slow transistors with a low supply and fast transistors with a
high one. The ranges of the specification also allow the crossings below, where a block can fail
for reasons that no sign-off corner shows: a fast process at a low supply and a high temperature,
a slow process at a high supply, one device type slow and the other fast, and the passives
against the transistors. Each block's shortest bench was run once at each crossing, outside CI,
on the schematic with `signoff sim` on 2026-12-20. The process and passive crossings come from a
scratch configuration that holds the benches of signoff/jujra.toml with other corners, and is not
kept. The supply and temperature crossings were made with `--at vdd=... --at temp=...` on a
sign-off corner, and the deck headers show that both settings took.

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

From lna_loop, tia_loop, startup, s11 and dc. Margins are VDS minus VDSAT of the LNA devices,
and the common-mode error is each TIA's output common mode against its own reference.

| Crossing | LNA NMOS / PMOS margin (mV) | LNA level loop margin (deg) | TIA margin / CM margin (deg) | TIA bandwidth (MHz) | CM error (mV) | S11 (dB) | started |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 271 / 182 | 75.5 | 68.7 / 50.5 | 43.2 | +1.6 | -11.94 | 1 |
| ss_high_cold | 465 / 409 | 65.3 | 81.3 / 62.0 | 30.7 | +6.6 | -12.05 | 1 |
| sf | 374 / 299 | 71.0 | 75.2 / 57.2 | 36.3 | -2.4 | -12.27 | 1 |
| fs | 373 / 303 | 70.1 | 74.8 / 56.6 | 36.5 | +14.5 | -11.94 | 1 |
| ss_bcs_hot | 304 / 189 | 76.1 | 67.8 / 52.3 | 42.4 | -25.3 | -11.79 | 1 |
| ss_bcs_cold | 353 / 281 | 70.5 | 72.3 / 52.9 | 44.5 | -12.7 | -12.72 | 1 |
| ff_wcs_cold | 439 / 399 | 64.5 | 80.6 / 61.2 | 30.8 | +30.4 | -12.13 | 1 |
| ff_wcs_hot | 384 / 325 | 71.7 | 76.2 / 59.7 | 30.1 | +33.0 | -11.19 | 1 |

Every row holds at every crossing. The first design of the TIA common-mode loop left
-40.7 mV of error at ss_bcs_hot, from the DC drop of its degeneration. The degeneration now sits
between two split tails, which gives -25.3 mV (doc/design_notes.md).

Still open: at ff_wcs_cold and ss_high_cold the operating points of startup, s11, dc and
tia_loop needed gmin stepping, which failed, and then converged by source stepping. None fell back
to a transient. These runs predate the node sets on the bias core. A scratch rerun with them
converged directly for startup at ff_wcs_cold, but s11 and dc there and at ss_high_cold still
needed source stepping.

## LO generator

From the quadrature bench without mismatch, at 3.5 GHz. These runs were made on a version of
logen just before its last change to the output stage and the reference tap, and were not
repeated on the design as signed off. ss_bcs_hot and ff_wcs_hot were not run for logen.

| Crossing | Narrowest pulse (%) | I/Q phase error (deg) |
|---|---|---|
| ff_low_hot | 33.09 | 0.003 |
| ss_high_cold | 33.46 | 0.030 |
| sf | 34.37 | 0.012 |
| fs | 32.44 | 0.017 |
| ss_bcs_cold | 34.52 | 0.121 |
| ff_wcs_cold | 29.85 | 0.022 |

The divider toggled and the pulses reached every gate at each of these crossings, and no
pulse was narrower than the 20% that the project's own row asks for. None of the crossings
added a row of the project's own, because nothing failed there.
