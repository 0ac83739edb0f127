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
Each level is the mean over whole LO periods at the end of its window. The receiver settles to
0.1 dB in 70 ns at slow_hot (runs/settling.md), longer than the 40 ns windows, so the rx,
loopback and noise benches and the model bench's receiver run extrapolate the tail that remains
from three reads 10 ns apart.

| Bench | Prints | How |
|---|---|---|
| rx | gain_db, compression_db, power_mw and each block's power | whole receiver, 20 ns of lead-in, a 25 ns window with the RF off, then 40 ns at -50 dBm, with the settled vector extrapolated from three reads 10 ns apart at the end and no figure where the tail shrinks by less than a fifth in 10 ns; at 3 GHz a second run at -30 dBm with the tone delayed so that the whole vector lies on I |
| loopback | step1_dbv to step4_dbv | whole receiver at 3 GHz, two transients under 170 ns: the offset, the tone for the gain and then step 1 (125 ns), and the offset with steps 4, 3 and 2 in turn (165 ns), 40 ns a window, each level extrapolated from three reads as in rx; each level is referred to the available input voltage through the measured gain (dBV of the peak) |
| s11 | s11_db | AC at the antenna port with the mixer switches frozen, lo0 on |
| noise | nf_db | estimate from .noise with the switches frozen, scaled by the conversion gain of a transient run in the same deck: 25 ns with the RF off, then 40 ns at -50 dBm, with the settled vector extrapolated from three reads 10 ns apart at the end; the bench prints no figure when the tail shrinks by less than a fifth in 10 ns |
| quadrature | error_deg, pulse_width_pct, skew_ps, on_min_pct, on_max_pct, turn_on_v, each logen stage's charge a cycle and power_logen_mw | logen fed from a fixed 50 uA reference and loaded by the core and the loopback block, 3.5 GHz, six LO periods from 6 ns with each LO output started at 0.3 of vdd, so that the switch gate couplings start near their running level; error_deg is the phase between the fundamentals of (g0 - g180) and (g90 - g270) less 90 degrees; the on-times are read at the switch turn-on level, which a bench-side copy of one switch gives at the RF node's mean level |
| tia_loop | phase_margin_deg, cm_phase_margin_deg, bandwidth_mhz | Tian probes in each TIA's differential and common-mode loops on open copies of the TIA from the core's schematic, switches frozen, the balun in place; bandwidth from the closed core |
| lna_loop | phase_margin_deg, lna_gm_ms, lna_gain, lna_cin_ff, lna_nmos_margin_mv, lna_pmos_margin_mv | Tian probes in the LNA's Rf loop and its output level loop, with the bond wire and pad; the worst margin of both loops |
| startup | started | supply ramp from 0 V; the reference, LNA, balun and both CMFB loops reach their operating points, and each TIA's output common mode lies within 50 mV of its own reference |
| core_ac (core configuration) | bandwidth_mhz, peaking_db | AC transimpedance of each TIA of the drawn core behind the balun, one LO phase frozen |
| dc | DC levels of every block | operating point; scripts/dc_table.py writes doc/dc_levels.md |
| model | agreement_db, iip3_dbm, dynamic_range_db, gain_db, s11_db, and the fitted step response | command bench (model/model_bench.py): block runs at the corner in bench/model/ (front end and TIAs by AC, .noise and a DC sweep with the switches frozen; balun, core and logen at 1.75, 3 and 3.5 GHz; the four couplers), then one whole-receiver transient at 3 GHz and -50 dBm whose gain the model is compared with and whose step response the model's settling is fitted to; the parameters are written as the corner's include file and the model runs in Icarus |
| model_input | s11_db | the model's input reflection alone, from the front end's AC sweep at the corner; a short run that carries the model_s11 row and its planted fault |
| sequencer | failures, unknown_outputs | command bench (bench/sequencer.sh, no corners): the self-checking bench around the model in Icarus, once with the typical parameters and once at the datasheet's least hold_count with the slowest corner's, and the reset test, which counts unknown bits of every sequencer signal after reset |
| flow | setup_slack_ns, hold_slack_ns, violations | command bench (flow/run.sh, no corners): the kit's stock ORFS flow on ihp-sg13g2 with the slow and fast corners, a 5% derate and a 10 ns ref_clk; figures from the flow's own reports |

The noise figure is an estimate: ngspice has no periodic noise analysis, and its devices are
silent in transient. The estimate adds the front end's noise at the RF, its noise at three
times the LO folded at one ninth of the power, and the baseband noise at the I output referred
through the conversion gain.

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

Each run's CPU time in the sign-off run (`.ci/run` on a fresh clone of commit fd12c25,
2026-12-20, nothing else running, signoff's default parallelism on 8 cores), from
scripts/cpu_table.py. A run is timed by what it printed where that covers the whole run, and
otherwise by the wall clock from its start to the end of its log, because ngspice restarts its
analysis time at every reset. The model bench's block runs are counted in its CPU time but not
in its simulated nanoseconds.

| Bench | Runs | Simulated (ns) | CPU (s) | Longest run (s) | Longest run | CPU per simulated ns (s) | Timed by |
|---|---|---|---|---|---|---|---|
| rx | 13 | 1345 | 4124 | 711 | rx/fast_cold_frf_3000000000.0 | 3.06 | wall clock |
| loopback | 4 | 1160 | 3394 | 1288 | loopback/fast_cold | 2.93 | wall clock |
| model | 4 | 271, 12 transients unread | 2356 | 864 | model/fast_cold | 8.7 | printed |
| quadrature | 35 | 270 | 1667 | 64 | quadrature/typ_sample_19 | 6.18 | printed |
| noise | 4 | 260 | 913 | 364 | noise/fast_cold | 3.51 | wall clock |
| flow | 1 | 0 | 148 | 148 | flow/typ | no transient | wall clock |
| model_input (faults/lna_feedback_model/run) | 4 | 0 | 68 | 25 | model_input/slow_cold | no transient | printed |
| model_input | 4 | 0 | 67 | 25 | model_input/slow_cold | no transient | printed |
| s11 | 4 | 0 | 30 | 8 | s11/fast_cold | no transient | wall clock |
| s11 (faults/lna_feedback_length/run) | 4 | 0 | 30 | 8 | s11/typ | no transient | wall clock |
| startup | 4 | 12000 | 13 | 4 | startup/fast_cold | 0.00108 | printed |
| tia_loop | 4 | 0 | 9 | 3 | tia_loop/fast_cold | no transient | printed |
| sequencer | 1 | 0 | 9 | 9 | sequencer/typ | no transient | wall clock |
| tia_loop (faults/tia_cross_dimension/run) | 4 | 0 | 8 | 3 | tia_loop/fast_cold | no transient | printed |
| sequencer (faults/strobe_early/run) | 1 | 0 | 8 | 8 | sequencer/typ | no transient | wall clock |
| lna_loop | 4 | 0 | 6 | 2 | lna_loop/typ | no transient | printed |
| all | 95 | | 12850 | | | | |

The whole of `.ci/run` took 2310 s of wall time and 216.9 CPU minutes (215.5 user and 1.4
system), with the core's configuration and the short tests. The plan allows 80 CPU minutes and
8 CPU minutes a run. The longest runs are the loopback bench at fast_cold (1288 s), rx at 3 GHz
at fast_cold (711 s) and the model bench at fast_cold (864 s). fast_cold costs the most of the
four corners in the rx, loopback, model and noise benches, two to two and a half times as much
as slow_hot. The budget is open in signoff/pending. The review's two runs of the design before this step,
on a machine of this kind, took 230 to 244 CPU minutes (design review, finding 26), so the
sign-off is about 10% cheaper, although the rx and loopback benches now simulate 30 to 40% fewer
nanoseconds. The model bench's two more core runs take part of the difference, and the rest was
not traced.

## Short tests

`make unit` runs the short tests in tests/. They hold every block to the kit's devices and
labelled parasitic estimates, and run the measurement code of the benches on ideal stand-ins
with known answers (tests/cases/): gain at two frequencies, power by block, compression with
the vector on one channel at two phases, the extrapolation of a slow tail in the rx, loopback
and noise benches and the refusal of one too slow to extrapolate, loopback levels in both
orders, the combined noise figure, S11 with its worst at either end of the band, the I/Q phase
error with one channel or one gate late in both senses of rotation, the narrowest pulse in both
orders, the on-times at the switch turn-on level with 22% and 28% pulses in both orders, a gate
held on and a dead gate, the turn-on level following the RF node, each logen stage's charge, a
dead receiver and a missing netlist. The finger merge of the extracted core has tests of its own
(tests/test_merge_fingers.py): fingers in both orientations, devices that must stay apart, and
garbled or empty input. The settling deck has known answers on the ideal receiver with three
time constants and one that never settles (tests/test_benches.py).

The model's fitting and measurement code (tests/test_model.py) is held to known answers: tables
and data lines, the worst reflection at either end, phasors, the I/Q error in both senses, the
compression point on either side, the intercept 9.6 dB above it, the noise factor and density,
tone amplitudes in both rotations, the tail extrapolation, a step response read one LO period
at a time, and a fit of two time constants given in either order or of one alone, with missing
and garbled inputs refused. The model itself runs in Icarus against known gain, phase,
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
