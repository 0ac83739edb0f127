# Jujra verification

The receiver is signed off by `signoff run` on two configurations. signoff/jujra.toml (kind
models) holds every row of the specification, the project's own rows and the planted faults, and
runs each bench at the four corners. signoff/core.toml (kind analog) holds the drawn core's DRC,
LVS and extraction and one row on the core alone. The receiver benches simulate the core's
extraction with the fingers of each device merged (layout/merge_fingers.py), and every other
block on its schematic with estimated wire loads.

## Benches

Each bench is a plain ngspice deck in bench/ that signoff runs at every corner. Every
whole-receiver deck feeds the antenna port through 50 ohm, the 0.5 nH bond wire (Q of 20 at the
RF) and the 60 fF pad, and the LO from a 50 ohm a side sine at twice the RF with 0 dBm available
a side (bench/front.inc). The decks start the divider from a defined state (bench/start.inc).
Each level is the mean over whole LO periods (about 4 ns) at the end of its window. The receiver
settles to 0.1 dB in 80 ns at slow_hot (runs/settling.md), longer than any window, so the rx,
loopback and noise benches extrapolate the tail that remains from three reads 5 ns apart. The
tail turns on the I/Q plane as it shrinks, because the mixer couples I into Q, so the ratio of
successive changes is taken as a complex number. A level is not printed where the magnitude of
that ratio is 0.8 or more, and neither is any figure that depends on it, unless the offset's last
change is under a thousandth of the smallest level read against it, when its last read stands.
Each deck starts with a lead-in with no input, which reads the offset in the same way while the
LO starts: 30 ns with reads 6 ns apart in the loopback and noise decks, and 40 ns with reads
10 ns apart in rx, where the offset's fast start-up part and a slow part of about 19 ns leave no
geometric tail earlier. Note that a tone in the lead-in is
read wrongly, because the conversion only starts once the LO runs. The model bench's transients
hold each tone only until its tail can be extrapolated (see "The model bench" below).

| Bench | Prints | How |
|---|---|---|
| rx | gain_db, compression_db, power_mw and each block's power | whole receiver, one transient: the offset in the lead-in, then 30 ns at -50 dBm (70 ns in all), with the power averaged over the last 4 ns; at 3 GHz the run pauses there, sets a -30 dBm tone in the phase that puts the whole vector on I, and reads it in a third window of 22 ns (92 ns in all) |
| loopback | step1_dbv to step4_dbv | whole receiver at 3 GHz, one transient of 148 ns: the offset in the lead-in, step 1 for 30 ns, steps 2, 3 and 4 for 22 ns each and the tone at -50 dBm for the gain in the last 22 ns; step 1, the largest level, takes the window after the lead-in because the conversion still settles from the start there; each level is referred to the available input voltage through the measured gain (dBV of the peak) |
| s11 | s11_db | AC at the antenna port with the mixer switches frozen, lo0 on |
| noise | nf_db | estimate from .noise with the switches frozen, scaled by the conversion gain of a transient run in the same deck, timed as the rx bench without its large tone (60 ns) |
| quadrature | error_deg, pulse_width_pct, skew_ps, on_min_pct, on_max_pct, turn_on_v, each logen stage's charge a cycle and power_logen_mw | logen fed from a fixed 50 uA reference and loaded by the core and the loopback block, 3.5 GHz, six LO periods from 6 ns with each LO output started at 0.3 of vdd, so that the switch gate couplings start near their running level; error_deg is the phase between the fundamentals of (g0 - g180) and (g90 - g270) less 90 degrees; the on-times are read at the switch turn-on level, which a bench-side copy of one switch gives at the RF node's mean level |
| quadrature_rx | error_deg, drift_deg, power_logen_mw | whole receiver at 3.5 GHz with the antenna at rest and the loopback off, logen fed by the bias block; two windows of six LO periods from the first whole period after 40 ns, where the LO has settled at slow_cold; error_deg is the worse window's, drift_deg the change between them, and no figure is printed where a gate's fundamental is under 0.1 V |
| quadrature_rx_schematic | error_deg, drift_deg, power_logen_mw | the quadrature_rx deck unchanged, run by bench/quadrature_rx_schematic.py on the core's schematic (spice/core.spice) beside the other five blocks on theirs, because signoff gives every deck bench the extracted core; the instances keep the order of spice/rx.spice, so sample N draws what option seed=N gives that netlist |
| tia_loop | phase_margin_deg, cm_phase_margin_deg, bandwidth_mhz | Tian probes in each TIA's differential and common-mode loops on open copies of the TIA from the core's schematic, switches frozen, the balun in place; bandwidth from the closed core |
| lna_loop | phase_margin_deg, lna_gm_ms, lna_gain, lna_cin_ff, lna_nmos_margin_mv, lna_pmos_margin_mv | Tian probes in the LNA's Rf loop and its output level loop, with the bond wire and pad; the worst margin of both loops |
| startup | started | supply ramp from 0 V; the reference, LNA, balun and both CMFB loops reach their operating points, and each TIA's output common mode lies within 50 mV of its own reference |
| core_ac (core configuration) | bandwidth_mhz, peaking_db | AC transimpedance of each TIA of the drawn core behind the balun, one LO phase frozen |
| dc | DC levels of every block | operating point; scripts/dc_table.py writes doc/dc_levels.md |
| model | agreement_db, iip3_dbm, dynamic_range_db, gain_db, s11_db, and the fitted step response | command bench (model/model_bench.py): block runs at the corner in bench/model/ (front end and TIAs by AC, .noise and a DC sweep with the switches frozen; one transient of the balun, core and logen that steps the LO and the tone through 3, 1.75 and 3.5 GHz; the four couplers), then one whole-receiver transient at 3 GHz and -50 dBm whose gain the model is compared with and whose step response the model's settling is fitted to; the parameters are written as the corner's include file and the model runs in Icarus |
| model_input | s11_db | the model's input reflection alone, from the front end's AC sweep at the corner; a short run that carries the model_s11 row and its planted fault |
| sequencer | failures, unknown_outputs | command bench (bench/sequencer.sh, no corners): the self-checking bench around the model in Icarus, once with the typical parameters and once at the datasheet's least hold_count with the slowest corner's, and the reset test, which counts unknown bits of every sequencer signal after reset |
| flow | setup_slack_ns, hold_slack_ns, violations | command bench (flow/run.sh, no corners): the kit's stock ORFS flow on ihp-sg13g2 with the slow and fast corners, a 5% derate and a 10 ns ref_clk; figures from the flow's own reports |

The noise figure is an estimate: ngspice has no periodic noise analysis, and its devices are
silent in transient. The estimate adds the front end's noise at the RF, its noise at three
times the LO folded at one ninth of the power, and the baseband noise at the I output referred
through the conversion gain.

The rx, loopback and noise decks above were timed one run at a time with `signoff sim` and
one thread on 2026-12-21, on the netlists of the sign-off run of commit 69bc1c2 and with the rx
bench's 30 ns lead-in of that commit, alongside other work on the machine. Each CPU time is ngspice's own (the noise deck by its process, because it resets before
its noise analyses).

| Bench | Corner | Simulated (ns) | CPU (s) |
|---|---|---|---|
| loopback | fast_cold | 148 | 768 |
| loopback | slow_hot | 148 | 342 |
| rx, 3 GHz | fast_cold | 82 | 377 |
| rx, 3 GHz | slow_hot | 82 | 183 |
| rx, 3.5 GHz | slow_hot | 60 | 125 |
| noise | fast_cold | 60 | 242 |
| noise | slow_hot | 60 | 129 |

The sign-off run of commit fd12c25 took 1288 and 578 s for the loopback bench at fast_cold and slow_hot, 711 s for
rx at 3 GHz and fast_cold, 163 s for rx at 3.5 GHz and slow_hot and 364 s for noise at
fast_cold. On that machine the loopback run at fast_cold stayed over the plan's 8 CPU minutes, because six
levels need 148 ns with windows that hold 0.1 dB at slow_hot, and fast_cold cost about 3.5 CPU s
a nanosecond (516 s for 148 ns in the sign-off run of commit 8be33b8); on the machine of the
sign-off run of 2026-12-22 it took 214 s (CPU time, below).

## Records outside the sign-off

These make targets run longer or wider than CI allows and write their record under runs/, pass
or fail.

| Target | Writes | What it runs |
|---|---|---|
| `make settling` | runs/settling.md | loopback step 1 held at every corner and read every 10 ns, with the least hold_count for each reference clock (bench/settling.sp, scripts/settling.py) |
| `make convergence` | runs/convergence.md | the worst cases at reltol 1e-3, 1e-4 and 1e-5 (scripts/convergence.py) |
| `make crossings` | runs/crossings.md | rx at 1.75 and 3.5 GHz, quadrature, dc and each block's shortest bench at every crossing of doc/crossed_corners.md (scripts/crossings.py) |
| `make tester` | runs/tester_typ.md | the sequencer, built by `ngspice vlnggen` from Verilator and co-simulated through d_cosim, stepping the loopback of the whole receiver on transistors (scripts/tester.py) |
| `make iip3` | runs/iip3_typ.md | the two-tone record on the model at typical (model/iip3.py) |

bench/records.toml holds the decks of make tester and make settling. The tester's deck runs a
550 ns whole-receiver transient, longer than 170 ns, and the settling deck runs two of 140 and
135 ns.

## CPU time

Each run's CPU time in the sign-off run (`signoff run signoff/jujra.toml` on 2026-12-22 on the
netlists of the design whose LO pulses end on the next cell's output, nothing else running,
signoff's default parallelism on 8 cores), from scripts/cpu_table.py. A run is timed by what it
printed where that covers the whole run, and otherwise by the wall clock from its start to the
end of its log, because ngspice restarts its analysis time at every reset. The model bench's
block runs are counted in its CPU time but not in its simulated nanoseconds.

| Bench | Runs | Simulated (ns) | CPU (s) | Longest run (s) | Longest run | CPU per simulated ns (s) | Timed by |
|---|---|---|---|---|---|---|---|
| rx | 13 | 999 | 1192 | 145 | rx/fast_cold_frf_3000000000.0 | 1.19 | printed |
| quadrature_rx_schematic | 20 | 869 | 891 | 61 | quadrature_rx_schematic/slow_cold_sample_1 | 1.03 | printed |
| model | 4 | 771 | 705 | 204 | model/typ | 0.915 | printed |
| loopback | 4 | 592 | 700 | 214 | loopback/fast_cold | 1.18 | printed |
| quadrature | 35 | 270 | 630 | 26 | quadrature/typ_sample_15 | 2.33 | printed |
| quadrature_rx | 10 | 434 | 599 | 70 | quadrature_rx/slow_cold_sample_5 | 1.38 | printed |
| noise | 4 | 240 | 274 | 85 | noise/fast_cold | 1.14 | wall clock |
| flow | 1 | 0 | 76 | 76 | flow/typ | no transient | wall clock |
| model_input | 4 | 0 | 35 | 11 | model_input/slow_cold | no transient | printed |
| model_input (faults/lna_feedback_model/run) | 4 | 0 | 32 | 11 | model_input/slow_cold | no transient | printed |
| s11 (faults/lna_feedback_length/run) | 4 | 0 | 17 | 6 | s11/fast_cold | no transient | wall clock |
| s11 | 4 | 0 | 13 | 4 | s11/typ | no transient | wall clock |
| startup | 4 | 12000 | 5 | 2 | startup/fast_cold | 0.000431 | printed |
| tia_loop | 4 | 0 | 5 | 1 | tia_loop/typ | no transient | printed |
| tia_loop (faults/tia_cross_dimension/run) | 4 | 0 | 4 | 1 | tia_loop/slow_hot | no transient | printed |
| sequencer (faults/strobe_early/run) | 1 | 0 | 4 | 4 | sequencer/typ | no transient | wall clock |
| sequencer | 1 | 0 | 3 | 3 | sequencer/typ | no transient | wall clock |
| lna_loop | 4 | 0 | 3 | 1 | lna_loop/typ | no transient | printed |
| all | 125 | | 5189 | | | | |

The sign-off run took 707 s of wall time and 88.6 CPU minutes (88.0 user and 0.7 system), and
the core's configuration 53 s and 1.7 CPU minutes more; the plan allows 80 CPU minutes for the whole of CI and 8 CPU
minutes a run. Every run is under 8 minutes: the longest are the loopback bench at fast_cold
(214 s), the model bench at typ (204 s) and rx at 3 GHz at fast_cold (145 s). The same decks
took 516, 429 and 330 s in the sign-off of commit 8be33b8 on 2026-12-21, so this machine runs
them about 2.3 times as fast as the one of that run; the figures of one machine do not carry to
the other. The 20 quadrature_rx_schematic runs added 891 s. The whole of `.ci/run` on a fresh clone of
commit 0c6bb19 (2026-12-22, empty HOME, nothing else running) took 689 s and 78.3 CPU minutes
(77.5 user and 0.7 system) with the core's configuration and the short tests: within the plan's
80 with 1.7 to spare, on this machine.

## Short tests

`make unit` runs the short tests in tests/. They hold every block to the kit's devices and
labelled parasitic estimates, and run the measurement code of the benches on ideal stand-ins
with known answers (tests/cases/): gain at two frequencies, power by block, compression with
the vector on one channel at two phases, the extrapolation of a slow tail in the rx, loopback
and noise benches, straight or turning in either sense, and the refusal of one too slow to
extrapolate, an output offset, a ramp in each window that withholds just the figures that depend
on that window, loopback levels in both orders, a dead receiver in each bench, the combined
noise figure, S11 with its worst at either end of the band, the I/Q phase
error with one channel or one gate late in both senses of rotation, the narrowest pulse in both
orders, the on-times at the switch turn-on level with 22% and 28% pulses in both orders, a gate
held on and a dead gate, the turn-on level following the RF node, each logen stage's charge, a
dead receiver and a missing netlist. The whole-receiver quadrature bench runs on an ideal
receiver with ideal LO pulses (tests/cases/rx_lo_ideal.spice): no error, a late channel in both
senses of rotation, one late gate, the worse of two windows in either order, opposite gates
moved apart, logen's power, and a dead gate that leaves no figure. The finger merge of the extracted core has tests of its own
(tests/test_merge_fingers.py): fingers in both orientations, devices that must stay apart, and
garbled or empty input. The settling deck has known answers on the ideal receiver with three
time constants and one that never settles (tests/test_benches.py).

The model's fitting and measurement code (tests/test_model.py) is held to known answers: tables
and data lines, the worst reflection at either end, phasors, the I/Q error in both senses, the
compression point on either side, the intercept 9.6 dB above it, the noise factor and density,
tone amplitudes in both rotations, the tail extrapolation, a step response read one LO period
at a time, and a fit of two time constants given in either order or of one alone, with missing
and garbled inputs refused. The model bench's decks run on ideal cells: the core deck steps its
LO and tone through the band and holds each tone for the time that a 4 or 10 ns pole needs, with
each tone's settled level and LO frequency checked, and a 100 ns pole held to 40 ns and refused.
The receiver deck stops at the time that a 5 or 8 ns pole needs with the gain of the ideal
receiver, follows a vector that turns as it settles, and holds a 100 ns pole to 40 ns. The reads
at a half, three quarters and the whole of a tone recover a single pole under LO ripple, and a
tone too short for its reads, a tone past the run and a core log or table with a tone or column
missing are refused. The model itself runs in Icarus against known gain, phase,
reflection, loopback and limiting, and in Verilator with the same results as in Icarus. The
tester, settling, convergence and crossing records, the CPU table and the datasheet plots have
their own known answers and refusals.

## Planted faults

Five planted faults in tests/faults/ are patches that `signoff run` applies to a copy of the
project. Each must turn a passing check into a failing one:

| Fault | Configuration | Check that must fail |
|---|---|---|
| LNA feedback resistor drawn at twice its length | jujra | s11 |
| cross-coupled Miller capacitors of the TIA drawn at the size of the same-side ones | jujra | tia_stability |
| feedback capacitor Cf drawn with the Miller capacitor's side | core | lvs |
| the same LNA feedback resistor, against the model | jujra | model_s11 |
| strobe one cycle early | jujra | sequencer_bench |
