# Jujra receiver

Jujra is the receive front end of a stepped-frequency microwave imaging radar for breast
screening. It takes 1.75 to 3.5 GHz from a 50 ohm antenna to DC on I and Q, with a loopback
test mode for the production tester, on IHP SG13G2 (sg13_lv MOS, rppd, rsil and cap_cmim) from
a single 1.08 to 1.32 V supply over -20 to 85 C. The transmitter shares the receiver's
synthesiser, so the echo arrives at exactly the LO frequency and leaves as DC.

A current-reuse inverter LNA with resistive feedback matches the antenna, and a slow loop on
its NMOS gate holds its output at half the supply. A common-gate and common-source balun turns
its output into a balanced RF current, which a 25% double-balanced passive I/Q mixer steers into
the virtual grounds of two fully differential TIAs. The mixer is driven in current mode, so no
DC flows through its switches. A CML divide-by-two, fed at twice the RF, makes the four LO
phases. Each phase is converted to full CMOS swing by stages whose NMOS and PMOS gates are
AC-coupled and biased one threshold from their own rails, and each 25% pulse is formed at the
output that drives the switch gate. A switched cap_cmim coupler injects a buffered LO phase at
the antenna pin for the loopback test. The mixer and the TIAs (the core) are drawn in Magic, and
the receiver benches simulate its extraction.

```
 antenna 50R -- 0.5 nH -- pad 60 fF -- rf_in --C--[lna]--C--[balun]==C==[mixer]==[tia I]== ip, in
                                          ^                             ||  ====[tia Q]== qp, qn
                                          |                        lo0 ... lo270 (AC-coupled gates)
                            [loopback] <--+-- lo_ref --[logen]<-- lo2x_p, lo2x_n (3.5 to 7 GHz)
                                       [bias] -- constant-gm currents to lna, balun, tia, logen
```

## Results

Every figure below is from one run, `signoff run signoff/jujra.toml` on 2026-12-20 (the
sign-off run) on the design as committed, with the core drawn and extracted and every other
block on its schematic. Its verdict was SIGNOFF OPEN: every row on transistors is met at every
corner, and what failed is the model, sequencer and flow rows, whose parts are not built yet
(signoff/pending). Typical is tt, 1.2 V, 27 C. The other corners are slow_hot (ss, 1.08 V, 85 C,
wcs passives), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C, bcs).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 1.75 GHz (dB) | at least 30 | 37.37 | 35.20 | 35.73 | 37.71 | extracted core | met |
| Conversion gain, 3 GHz (dB) | at least 30 | 36.35 | 33.19 | 34.50 | 36.91 | extracted core | met |
| Conversion gain, 3.5 GHz (dB) | at least 30 | 35.84 | 32.63 | 30.44 | 36.56 | extracted core | met |
| Compression at -30 dBm, 3 GHz (dB) | at most 1 | 0.07 | 0.40 | 0.12 | 0.02 | extracted core | met |
| S11, worst of 1.75 to 3.5 GHz (dB) | at most -10 | -12.10 | -10.58 | -11.25 | -13.17 | extracted core | met |
| DSB noise figure, 3 GHz, estimate (dB) | at most 10 | 7.95 | 9.44 | 8.38 | 6.73 | extracted core | met |
| Quadrature error, 3.5 GHz (deg) | at most 3 | 2.52 worst of 30 samples | 0.08 | 0.04 | 0.09 | extracted core load | met |
| Narrowest LO pulse, 3.5 GHz (%), own row | at least 20 | 30.6 | 24.3 | 29.6 | 28.8 | extracted core load | met |
| Power, 3 GHz (mW) | at most 36, typical | 35.84 | 27.51 | 22.44 | 45.45 | extracted core | met |
| TIA phase margin, differential (deg) | at least 45 | 69.3 | 75.2 | 72.6 | 70.0 | open TIA copies, schematic | met |
| TIA phase margin, common mode (deg) | at least 45 | 58.1 | 62.2 | 63.6 | 51.5 | open TIA copies, schematic | met |
| TIA closed-loop bandwidth (MHz), own row | at least 20 | 35.7 | 24.6 | 29.4 | 45.2 | extracted core | met |
| LNA phase margin (deg) | at least 45 | 70.7 | 76.4 | 71.2 | 63.5 | schematic | met |
| Start-up from a supply ramp | 1 | 1 | 1 | 1 | 1 | extracted core | met |
| Loopback step 1 referred to the input (dBV) | spread at most 3 dB | -53.77 | -55.65 | -55.31 | -54.37 | extracted core | met, 1.88 dB |
| Loopback step 2 (dBV) | spread at most 3 dB | -59.25 | -60.43 | -60.61 | -59.20 | extracted core | met, 1.41 dB |
| Loopback step 3 (dBV) | spread at most 3 dB | -66.44 | -68.36 | -67.83 | -66.16 | extracted core | met, 2.20 dB |
| Loopback step 4 (dBV) | spread at most 3 dB | -71.87 | -73.28 | -73.29 | -72.45 | extracted core | met, 1.42 dB |

The quadrature error is the I/Q phase error at the mixer gates, from the fundamentals of
(g0 - g180) and (g90 - g270). Its worst edge spacing (skew_ps) over the 30 samples is 6.0 ps,
which the mixer sees only where adjacent pulses overlap. The noise figure is an estimate from
.noise with the switches frozen, and its bench says so.

The gains are read 100 ns after the tone starts. In scratch copies of the rx deck with 75 ns
windows (extracted core), the receiver's outputs approached their final value with a tail of
about 17 ns at slow_hot and 8 ns at typical, and the earlier 25 ns windows read the gain up to
2.8 dB low. Scratch runs with an ideal balun and with half the Miller caps point to the balun's
output resistance, seen through the mixer where the TIA's loop gain is low (doc/design_notes.md). Power at
typical is 35.84 mW against 36 mW, with bias 0.42 mW, LNA 6.10 mW, balun 3.17 mW, core 4.64 mW
and logen 21.51 mW.

At the crossed corners outside the sign-off corners (doc/crossed_corners.md), two pairings of a
1.08 V supply, 85 C and bcs passives miss: the gain at 3.5 GHz is 29.86 dB at ff_low_hot and
28.09 dB at ss_bcs_hot, and the narrowest LO pulse at ss_bcs_hot is 19.95%. Both are open in
signoff/pending.

The LNA prints its own figures at every corner (bench lna_loop, same run, schematic):

| Corner | gm (mS) | Voltage gain | Input capacitance (fF) | Output (V) | NMOS margin (mV) | PMOS margin (mV) |
|---|---|---|---|---|---|---|
| typ | 67.8 | 1.70 | 499 | 0.595 | 372 | 299 |
| slow_hot | 57.1 | 1.52 | 493 | 0.541 | 317 | 221 |
| slow_cold | 52.0 | 1.59 | 462 | 0.542 | 365 | 305 |
| fast_cold | 80.8 | 1.85 | 511 | 0.649 | 424 | 374 |

The drawn core passes its own configuration (`signoff run signoff/core.toml`, SIGNOFF PASS on
2026-12-20): zero DRC errors in the kit's KLayout deck (antenna and density rules are not run),
an LVS match (133 devices and 61 nets in netgen), 3353 fF of extracted wiring capacitance, and a
closed-loop TIA bandwidth of at least 24.4 MHz (slow_hot) with at most 0.09 dB of peaking
(typical). It measures 274.4 by 307.0 um (83342 um2). doc/core_layout.png is a picture of it, made by
layout/picture.py.

The DC levels of every block at every corner are in doc/dc_levels.md, and the crossings of
process, supply, temperature and passives outside the sign-off corners are in
doc/crossed_corners.md.

## Setting up and running

You need the tools of this machine on the PATH: ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, and `signoff`, the project's sign-off command. Only a run that ends with SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every failure is on the open list in signoff/pending.

```
make typ    # the whole receiver at typical: gain at 1.75, 3 and 3.5 GHz, compression, power
make test   # the short tests, then signoff run on each configuration, then the open list
```

`make corners` repeats every bench at every corner with the LO mismatch run. `make core` draws
the mixer-and-TIA core in Magic (layout/core.tcl), extracts it, merges the fingers of each
device for the receiver benches (layout/merge_fingers.py), and runs `signoff run
signoff/core.toml` (DRC, LVS, extraction and the core's own bandwidth row). `make test` draws and
extracts the core first, so that every receiver bench simulates it. `make tester` and `make iip3`
stop with a message, because the sequencer and the model are not built yet. You also need Magic,
Netgen and KLayout with its Python module for the core.

## Blocks

| Block | File | Ports |
|---|---|---|
| lna | spice/lna.spice | in out vdd vss ibias |
| balun | spice/balun.spice | in outp outn vdd vss ibias |
| core (drawn, layout/core.tcl) | spice/core.spice | rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd vss ibias_i ibias_q |
| logen | spice/logen.spice | lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd vss ibias |
| loopback | spice/loopback.spice | lo_ref step1 step2 step3 step4 out vdd vss |
| bias | spice/bias.spice | ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd vss |
| rx | spice/rx.spice | rf_in lo2x_p lo2x_n lb_step1 lb_step2 lb_step3 lb_step4 ip in qp qn vdd vss |

The rx netlist only connects the blocks, with estimated wire loads and a 0.1 ohm estimate of
each block's supply strap, across which the benches read each block's current.

## Benches

Each bench is a plain ngspice deck in bench/ that signoff runs at every corner. Every
whole-receiver deck feeds the antenna port through 50 ohm, the 0.5 nH bond wire (Q of 20 at the
RF) and the 60 fF pad, and the LO from a 50 ohm a side sine at twice the RF with 0 dBm available
a side (bench/front.inc). The decks start the divider from a defined state (bench/start.inc).

| Bench | Prints | How |
|---|---|---|
| rx | gain_db, compression_db, power_mw and each block's power | whole receiver, a 25 ns window with the RF off, then 100 ns at -50 dBm, long enough for the outputs to settle; at 3 GHz a second run at -30 dBm with the tone delayed so that the whole vector lies on I |
| loopback | step1_dbv to step4_dbv | whole receiver at 3 GHz, three transients under 170 ns each: 25 ns off and 100 ns RF for the gain, then steps 1 and 2, then steps 3 and 4 (90 ns for the first step of a pair, 60 ns for the second); each level is referred to the available input voltage through the measured gain (dBV of the peak) |
| s11 | s11_db | AC at the antenna port with the mixer switches frozen, lo0 on |
| noise | nf_db | estimate from .noise with the switches frozen, scaled by the conversion gain of a transient run in the same deck with the rx bench's windows |
| quadrature | error_deg, pulse_width_pct, skew_ps | logen loaded by the core and the loopback block, 3.5 GHz, six LO periods from 6 ns; error_deg is the phase between the fundamentals of (g0 - g180) and (g90 - g270) less 90 degrees |
| tia_loop | phase_margin_deg, cm_phase_margin_deg, bandwidth_mhz | Tian probes in each TIA's differential and common-mode loops on open copies of the TIA from the core's schematic, switches frozen, the balun in place; bandwidth from the closed core |
| lna_loop | phase_margin_deg, lna_gm_ms, lna_gain, lna_cin_ff, lna_nmos_margin_mv, lna_pmos_margin_mv | Tian probes in the LNA's Rf loop and its output level loop, with the bond wire and pad; the worst margin of both loops |
| startup | started | supply ramp from 0 V; the reference, LNA, balun and both CMFB loops reach their operating points, and each TIA's output common mode lies within 50 mV of its own reference |
| core_ac (core configuration) | bandwidth_mhz, peaking_db | AC transimpedance of each TIA of the drawn core behind the balun, one LO phase frozen |
| dc | DC levels of every block | operating point; scripts/dc_table.py writes doc/dc_levels.md |

The noise figure is an estimate: ngspice has no periodic noise analysis, and its devices are
silent in transient. The estimate adds the front end's noise at the RF, its noise at three
times the LO folded at one ninth of the power, and the baseband noise at the I output referred
through the conversion gain.

### CPU time

Each run's time in the same sign-off run, from the start of its deck to the end of its log, one
thread a run, six runs at a time on 8 cores. The receiver's sign-off took 24.4 minutes and 102.1
CPU minutes (the sum of the runs below; the shell's user time was 102.5 minutes), within the
plan's 120 CPU minutes. The core's configuration (`signoff run signoff/core.toml`: DRC, LVS,
extraction, its bandwidth row and its fault) adds about 2 minutes.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| rx | 12 | 515 | 2799 |
| loopback | 4 | 791 | 2123 |
| noise | 4 | 248 | 682 |
| quadrature | 30 samples and 4 corners | 19 | 494 |
| s11 | 4 | 4 | 9 |
| lna_loop | 4 | 2 | 7 |
| tia_loop | 4 | 2 | 7 |
| startup | 4 | 2 | 5 |

Every whole-receiver transient stays under the plan's 170 ns of simulated time: rx runs 145 ns
(and at 3 GHz a second 145 ns transient for the compression), noise 145 ns, and loopback three
transients of 140, 165 and 165 ns. The plan's 6 CPU minutes a transient is not shown: a run's time
is measured for the whole deck, and a 3 GHz rx run (two transients) takes up to 515 s and a
loopback run (three) up to 791 s. ngspice printed an analysis time of 118 to 276 s at the end of
each loopback run; which of its transients that covers was not checked. The item is open in
signoff/pending. The receiver benches simulate the drawn
core with the fingers of each device merged; Magic's netlist with one device a finger ran the
same rx deck 2.5 times slower.

`.ci/run` on a fresh clone of commit e7a3ce1, with shared/ beside it, an empty HOME and CI=true,
ended green (exit 0, 34 short tests passed, SIGNOFF PASS for the core and SIGNOFF OPEN for the
receiver, with every failure on the open list and every planted fault caught) in 1403 s on
8 cores, with 108.2 CPU minutes in all (the shell's user time, core configuration and short tests
included). Its figures are the same as the sign-off run's.

## Tests

`make unit` runs the short tests in tests/. They hold every block to the kit's devices and
labelled parasitic estimates, and run the measurement code of the benches on ideal stand-ins
with known answers (tests/cases/): gain at two frequencies, power by block, compression with
the vector on one channel at two phases, loopback levels in both orders, the combined noise
figure, S11 with its worst at either end of the band, the I/Q phase error with one channel or
one gate late in both senses of rotation, the narrowest pulse in both orders, a dead receiver, a
dead gate and a missing netlist. The finger merge of the extracted core has tests of its own
(tests/test_merge_fingers.py): fingers in both orientations, devices that must stay apart, and
garbled or empty input.

Three planted faults in tests/faults/ are patches that `signoff run` applies to a copy of the
project. Each must turn a passing check into a failing one:

| Fault | Configuration | Check that must fail |
|---|---|---|
| LNA feedback resistor drawn at twice its length | jujra | s11 |
| one Miller capacitor of the TIA left out | jujra | tia_stability |
| feedback capacitor Cf drawn with the Miller capacitor's side | core | lvs |

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.md: each design failure met so far, its cause and its fix.
- doc/dc_levels.md: the DC level table of every block at every corner (generated).
- doc/crossed_corners.md: each block's shortest bench at the crossings of process, supply,
  temperature and passives outside the sign-off corners.
- doc/core_layout.png: the drawn core (generated by layout/picture.py).
