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
the receiver benches simulate its extraction. A SystemVerilog sequencer (rtl/sequencer.sv) steps
the loopback from the tester's reference clock, and a real-number model (model/rx_model.sv)
stands in for the receiver in the product chip's simulations. doc/datasheet.md is the user
guide, with the tester procedure.

```
 antenna 50R -- 0.5 nH -- pad 60 fF -- rf_in --C--[lna]--C--[balun]==C==[mixer]==[tia I]== ip, in
                                          ^                             ||  ====[tia Q]== qp, qn
                                          |                        lo0 ... lo270 (AC-coupled gates)
                            [loopback] <--+-- lo_ref --[logen]<-- lo2x_p, lo2x_n (3.5 to 7 GHz)
                                       [bias] -- constant-gm currents to lna, balun, tia, logen
 ref_clk, rst_n, test_en, hold_count --[sequencer]-- lb_step[3:0], strobe, done
```

## Results

Every figure below is from the sign-off that `.ci/run` made on a fresh clone of commit 2f69458
on 2026-12-20 (`signoff run signoff/jujra.toml`, the sign-off run), with the core drawn and
extracted and every other block on its schematic. Its verdict was SIGNOFF PASS: every row is met
at every corner, and every planted fault was caught. The open items in signoff/pending are the
project's own (the crossed corners, the CPU budgets, the model's band edges, the receiver's
settling tail and the integration tolerance). Typical is tt, 1.2 V, 27 C. The other corners are
slow_hot (ss, 1.08 V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff,
1.32 V, -20 C, bcs).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 1.75 GHz (dB) | at least 30 | 37.37 | 35.20 | 35.73 | 37.71 | extracted core | met |
| Conversion gain, 3 GHz (dB) | at least 30 | 36.35 | 33.19 | 34.50 | 36.91 | extracted core | met |
| Conversion gain, 3.5 GHz (dB) | at least 30 | 35.84 | 32.63 | 30.44 | 36.56 | extracted core | met |
| Compression at -30 dBm, 3 GHz (dB) | at most 1 | 0.07 | 0.40 | 0.12 | 0.02 | extracted core | met |
| S11, worst of 1.75 to 3.5 GHz (dB) | at most -10 | -12.10 | -10.58 | -11.25 | -13.17 | extracted core | met |
| DSB noise figure, 3 GHz, estimate (dB) | at most 10 | 7.96 | 9.44 | 8.42 | 6.74 | extracted core | met |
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
| Model against transistors, gain at 3 GHz (dB) | at most 1 | 0.13 | 0.04 | 0.34 | 0.06 | model and whole receiver | met |
| Model gain, 3 GHz (dB), own row | at least 30 | 36.30 | 33.41 | 34.42 | 36.86 | model | met |
| Model S11, worst of the band (dB), own row | at most -10 | -12.10 | -10.58 | -11.25 | -13.17 | model | met |
| IIP3, 3 GHz (dBm), stretch | at least -20 | -15.35 | -14.41 | -14.41 | -14.67 | model | met |
| Dynamic range in 1 MHz (dB), stretch | at least 70 | 76.46 | 74.42 | 75.20 | 76.86 | model | met |

The sequencer's rows, from the same run:

| Row | Limit | Result | Bench | Status |
|---|---|---|---|---|
| Failed checks of the sequencer bench around the model | 0 | 0 | sequencer, Icarus | met |
| Unknown outputs after reset | 0 | 0 | sequencer, Icarus | met |
| Setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 4.76 | flow, stock ORFS on ihp-sg13g2 | met |
| Hold slack (ns) | at least 0 | 0.13 | flow | met |
| Routing and antenna violations | 0 | 0 | flow | met |

The routed sequencer has 161 cells with 17 flip-flops. make iip3 gave -15.42 dBm on the model
at typical (runs/iip3_typ.md). make tester stepped the whole receiver at typical from the
co-simulated sequencer at 100 MHz with hold_count 12, and each strobed level lay within 0.11 dB
of the loopback bench (runs/tester_typ.md, PASS). make settling gave 110 ns to settle within
0.1 dB at slow_hot and 70 ns at typical (runs/settling.md).

The quadrature error is the I/Q phase error at the mixer gates, from the fundamentals of
(g0 - g180) and (g90 - g270). Its worst edge spacing (skew_ps) over the 30 samples is 6.0 ps,
which the mixer sees only where adjacent pulses overlap. The noise figure is an estimate from
.noise with the switches frozen, and its bench says so.

The gains are read 100 ns after the tone starts. The receiver's outputs approach their final
value with a slow tail: step 1 of the loopback settles within 0.1 dB in 110 ns at slow_hot and
70 ns at typical (make settling), so the 100 ns windows read the gain at slow_hot about 0.15 dB
short, and the earlier 25 ns windows read it up to 2.8 dB low. Scratch runs with an ideal balun and with half the Miller caps point to the balun's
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

The drawn core passes its own configuration (`signoff run signoff/core.toml` in the CI runs of
2f69458 and 0564722, SIGNOFF PASS): zero DRC errors in the kit's KLayout deck (antenna and density rules are not run),
an LVS match (133 devices and 61 nets in netgen), 3353 fF of extracted wiring capacitance, and a
closed-loop TIA bandwidth of at least 24.4 MHz (slow_hot) with at most 0.09 dB of peaking
(typical). It measures 274.4 by 307.0 um (83342 um2). doc/core_layout.png is a picture of it, made by
layout/picture.py.

The DC levels of every block at every corner are in doc/dc_levels.md, and the crossings of
process, supply, temperature and passives outside the sign-off corners are in
doc/crossed_corners.md.

## Setting up and running

You need the tools of this machine on the PATH: ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, Magic, Netgen, KLayout with its Python module, Icarus Verilog, Verilator 5, Yosys,
OpenROAD with ORFS at FLOW_HOME, and `signoff`, the project's sign-off command. Only a run that
ends with SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the open list
in signoff/pending.

```
make typ    # the whole receiver at typical: gain at 1.75, 3 and 3.5 GHz, compression, power
make test   # the short tests, then signoff run on each configuration, then the open list
```

`make corners` repeats every bench at every corner with the LO mismatch run. `make core` draws
the mixer-and-TIA core in Magic (layout/core.tcl), extracts it, merges the fingers of each
device for the receiver benches (layout/merge_fingers.py), and runs `signoff run
signoff/core.toml` (DRC, LVS, extraction and the core's own bandwidth row). `make test` draws and
extracts the core first, so that every receiver bench simulates it.

Three longer records run outside CI and write their result under runs/, pass or fail:

| Target | Writes | What it runs |
|---|---|---|
| `make tester` | runs/tester_typ.md | the sequencer, built by `ngspice vlnggen` from Verilator, co-simulated through d_cosim while it steps the loopback of the whole receiver on transistors at typical, beside the loopback bench at typical (scripts/tester.py) |
| `make iip3` | runs/iip3_typ.md | the two-tone record on the model at typical, six levels from -45 to -30 dBm a tone (model/iip3.py) |
| `make settling` | runs/settling.md | step 1 of the loopback held for 120 ns at every corner, with the least hold_count for each reference clock (scripts/settling.py) |

`make plots` draws the datasheet's plots from the last sign-off run in build/signoff/jujra
(scripts/datasheet_plots.py, which needs matplotlib: `pip install matplotlib`).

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
| sequencer | rtl/sequencer.sv | ref_clk rst_n test_en hold_count[7:0] lb_step[3:0] strobe done |
| model | model/rx_model.sv | clk lo_freq_hz rf_re rf_im lb_step[3:0] i_out q_out refl_re refl_im |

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
| noise | nf_db | estimate from .noise with the switches frozen, scaled by the conversion gain of a transient run in the same deck: 25 ns with the RF off, then 50 ns at -50 dBm, with the settled vector extrapolated from three reads 10 ns apart at the end (the slow tail taken as geometric); the bench prints no figure when the tail shrinks by less than a fifth in 10 ns |
| quadrature | error_deg, pulse_width_pct, skew_ps | logen loaded by the core and the loopback block, 3.5 GHz, six LO periods from 6 ns; error_deg is the phase between the fundamentals of (g0 - g180) and (g90 - g270) less 90 degrees |
| tia_loop | phase_margin_deg, cm_phase_margin_deg, bandwidth_mhz | Tian probes in each TIA's differential and common-mode loops on open copies of the TIA from the core's schematic, switches frozen, the balun in place; bandwidth from the closed core |
| lna_loop | phase_margin_deg, lna_gm_ms, lna_gain, lna_cin_ff, lna_nmos_margin_mv, lna_pmos_margin_mv | Tian probes in the LNA's Rf loop and its output level loop, with the bond wire and pad; the worst margin of both loops |
| startup | started | supply ramp from 0 V; the reference, LNA, balun and both CMFB loops reach their operating points, and each TIA's output common mode lies within 50 mV of its own reference |
| core_ac (core configuration) | bandwidth_mhz, peaking_db | AC transimpedance of each TIA of the drawn core behind the balun, one LO phase frozen |
| dc | DC levels of every block | operating point; scripts/dc_table.py writes doc/dc_levels.md |
| model | agreement_db, iip3_dbm, dynamic_range_db, gain_db, s11_db | command bench (model/model_bench.py): block runs at the corner in bench/model/ (front end and TIAs by AC, .noise and a DC sweep with the switches frozen; balun, core and logen for 60 ns at 3 GHz; the four couplers), the parameters fitted and written as the corner's include file, the model run in Icarus, then one whole-receiver transient at 3 GHz and -50 dBm (25 ns off, 50 ns on, settled vector extrapolated as in the noise bench) that the model's gain is compared with |
| model_input | s11_db | the model's input reflection alone, from the front end's AC sweep at the corner; a short run that carries the model_s11 row and its planted fault |
| sequencer | failures, unknown_outputs | command bench (bench/sequencer.sh, no corners): the self-checking bench around the model in Icarus, and the reset test, which counts unknown bits of every sequencer signal after reset |
| flow | setup_slack_ns, hold_slack_ns, violations | command bench (flow/run.sh, no corners): the kit's stock ORFS flow on ihp-sg13g2 with the slow and fast corners, a 5% derate and a 10 ns ref_clk; figures from the flow's own reports |

bench/records.toml holds two decks that run outside the sign-off. The deck of `make tester`
(bench/tester.sp) runs a 550 ns whole-receiver transient, longer than the plan's 170 ns, and the
deck of `make settling` (bench/settling.sp) runs two of 140 and 135 ns.

The noise figure is an estimate: ngspice has no periodic noise analysis, and its devices are
silent in transient. The estimate adds the front end's noise at the RF, its noise at three
times the LO folded at one ninth of the power, and the baseband noise at the I output referred
through the conversion gain.

### CPU time

Each run's time in the sign-off run, from the start of its deck or command to the end of its
log, one thread a run (the flow two), at signoff's default parallelism on 8 cores. The whole of
`.ci/run` took 24.3 minutes and 120.6 CPU minutes (user and system), just over the plan's 120;
the budget is open in signoff/pending (ci_cpu_budget). The same decks vary by about 15% in run
time from one run to the next on this machine: other CI runs of this work took 115.0, 125.9 and
129.0 CPU minutes.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| rx | 12 | 545 | 2906 |
| loopback | 4 | 905 | 2425 |
| model | 4 | 264 | 701 |
| quadrature | 30 samples and 4 corners | 21 | 523 |
| noise | 4 | 134 | 374 |
| flow | 1 (two threads) | 62 | 62 |
| model_input | 4 | 11 | 27 |
| s11 | 4 | 4 | 9 |
| lna_loop | 4 | 3 | 9 |
| tia_loop | 4 | 2 | 8 |
| startup | 4 | 2 | 8 |
| sequencer | 1 | 2 | 2 |
| the four planted faults of this configuration | 4 | | 17 |

Every whole-receiver transient of the sign-off stays under the plan's 170 ns of simulated time:
rx runs 145 ns (and at 3 GHz a second transient of about 120 ns for the compression), noise
75 ns, loopback three transients of 140, 165 and 165 ns, and the model bench one of 75 ns beside
a 60 ns run of the balun, core and logen. The plan's 6 CPU minutes a transient is not shown: a
run's time is measured for the whole deck, and a 3 GHz rx run (two transients) takes up to
545 s and a loopback run (three) up to 905 s. The model bench's receiver transient took 55 to
153 CPU seconds, as the bench itself printed. The item is open in signoff/pending. The receiver
benches simulate the drawn core with the fingers of each device merged; Magic's netlist with one
device a finger ran the same rx deck 2.5 times slower.

`.ci/run` on a fresh clone of commit 2f69458, with shared/ beside it, an empty HOME and CI=true,
ended green (exit 0, 116 short tests passed, SIGNOFF PASS for the core and for the receiver,
with every planted fault caught) in 1457 s on 8 cores, with 120.6 CPU minutes in all (the
shell's user and system time, the core configuration and the short tests included). This run
is the sign-off run whose figures the tables above give. CI on a fresh clone of the next commit,
0564722, which changed only documents and the text of signoff/pending, ended green in the same
way in 1392 s with 115.0 CPU minutes, and printed the same figures.

## Tests

`make unit` runs the short tests in tests/. They hold every block to the kit's devices and
labelled parasitic estimates, and run the measurement code of the benches on ideal stand-ins
with known answers (tests/cases/): gain at two frequencies, power by block, compression with
the vector on one channel at two phases, loopback levels in both orders, the combined noise
figure, S11 with its worst at either end of the band, the I/Q phase error with one channel or
one gate late in both senses of rotation, the narrowest pulse in both orders, a dead receiver, a
dead gate and a missing netlist. The finger merge of the extracted core has tests of its own
(tests/test_merge_fingers.py): fingers in both orientations, devices that must stay apart, and
garbled or empty input. The settling deck has known answers on the ideal receiver with three
time constants and one that never settles (tests/test_benches.py).

The model's fitting and measurement code (tests/test_model.py) is held to known answers: tables
and data lines, the worst reflection at either end, a first-order bandwidth, phasors, the I/Q
error in both senses, the compression point on either side, the intercept 9.6 dB above it, the
noise factor and density, tone amplitudes in both rotations and the tail extrapolation, with
missing and garbled inputs refused. The model itself runs in Icarus against known gain, phase,
reflection, loopback and limiting, and in Verilator with the same results as in Icarus. The
tester record (tests/test_tester.py), the settling record (tests/test_settling.py) and the
datasheet plots (tests/test_datasheet_plots.py) have their own known answers and refusals.

Five planted faults in tests/faults/ are patches that `signoff run` applies to a copy of the
project. Each must turn a passing check into a failing one:

| Fault | Configuration | Check that must fail |
|---|---|---|
| LNA feedback resistor drawn at twice its length | jujra | s11 |
| cross-coupled Miller capacitors of the TIA drawn at the size of the same-side ones | jujra | tia_stability |
| feedback capacitor Cf drawn with the Miller capacitor's side | core | lvs |
| the same LNA feedback resistor, against the model | jujra | model_s11 |
| strobe one cycle early | jujra | sequencer_bench |

## Documents

- doc/datasheet.md: the user guide, with the pins, the results at every corner, the plots, the
  loopback test procedure and the use of the model.
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.md: each design failure met so far, its cause and its fix.
- doc/dc_levels.md: the DC level table of every block at every corner (generated).
- doc/crossed_corners.md: each block's shortest bench at the crossings of process, supply,
  temperature and passives outside the sign-off corners.
- doc/core_layout.png: the drawn core (generated by layout/picture.py).
- runs/: the records of make tester, make iip3 and make settling.
