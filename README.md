# Jujra receiver

Jujra is the receive front end of a stepped-frequency microwave imaging radar for breast
screening. It takes 1.75 to 3.5 GHz from a 50 ohm antenna to DC on I and Q, with a loopback
test mode for the production tester, on IHP SG13G2 (sg13_lv MOS, rppd, rsil and cap_cmim) from
a single 1.08 to 1.32 V supply over -20 to 85 C. The transmitter shares the receiver's
synthesiser, so the echo arrives at exactly the LO frequency and leaves as DC.

A current-reuse inverter LNA with resistive feedback matches the antenna. A common-gate and
common-source balun turns its output into a balanced RF current, which a 25% double-balanced
passive I/Q mixer steers into the virtual grounds of two fully differential TIAs. The mixer is
driven in current mode, so no DC flows through its switches. A CML divide-by-two, fed at twice
the RF, makes the four LO phases, and each 25% pulse is formed at the switch gate. A switched
cap_cmim coupler injects a buffered LO phase at the antenna pin for the loopback test.

```
 antenna 50R -- 0.5 nH -- pad 60 fF -- rf_in --C--[lna]--C--[balun]==C==[mixer]==[tia I]== ip, in
                                          ^                             ||  ====[tia Q]== qp, qn
                                          |                        lo0 ... lo270 (AC-coupled gates)
                            [loopback] <--+-- lo_ref --[logen]<-- lo2x_p, lo2x_n (3.5 to 7 GHz)
                                       [bias] -- constant-gm currents to lna, balun, tia, logen
```

## Results

Every figure below is from one run, `signoff run signoff/jujra.toml` on 2026-12-19, on the
schematic (no block is drawn yet). The verdict of that run was SIGNOFF FAIL before the open list
was written, and every miss is now in signoff/pending. Typical is tt, 1.2 V, 27 C. The worst
corner is the worst of typ, slow_hot, slow_cold and fast_cold.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Conversion gain, 3 GHz, typical (function_typ) | at least 30 dB | 32.8 dB | | met |
| Conversion gain, 3 GHz, every corner | at least 30 dB | 32.8 dB | -29.4 dB (slow_cold) | open |
| Conversion gain, 1.75 GHz | at least 30 dB | 34.4 dB | 31.5 dB (slow_hot) | met |
| Conversion gain, 3.5 GHz | at least 30 dB | 31.7 dB | -39.8 dB (slow_cold) | open |
| Compression at -30 dBm, 3 GHz | at most 1 dB | 0.02 dB | 30.5 dB (slow_cold) | open |
| S11, 1.75 to 3.5 GHz | at most -10 dB | -11.7 dB | -10.1 dB (slow_hot) | met |
| DSB noise figure, 3 GHz (estimate) | at most 10 dB | 6.4 dB | 57.5 dB (slow_cold) | open |
| Quadrature error, 3.5 GHz, worst of 30 samples | at most 3 deg | 4.15 deg | | open |
| Power, 3 GHz, typical | at most 36 mW | 29.6 mW | | met |
| Loopback tracking, steps 1 to 4 | at most 3 dB | | 13.9 to 36.7 dB | open |
| TIA phase margin, differential | at least 45 deg | 69.2 deg | 69.2 deg (typ) | met |
| TIA phase margin, common mode | at least 45 deg | 65.2 deg | 57.8 deg (fast_cold) | met |
| LNA phase margin | at least 45 deg | 118.8 deg | 118.6 deg (slow_hot) | met |
| Start-up from a supply ramp | 1 | 1 | 0 (slow_hot) | open |
| TIA closed-loop bandwidth (own row) | at least 20 MHz | 35.2 MHz | 25.7 MHz (slow_hot) | met |
| Narrowest LO pulse, 3.5 GHz (own row) | at least 20% | 24.5% | no pulse (slow_hot, slow_cold) | open |

The receiver works at typical and fast_cold over the whole band, and at every corner at
1.75 GHz. At 3 and 3.5 GHz the LO driver chains are too slow at slow_hot and slow_cold, and
too few pulses reach the mixer gates (doc/design_notes.md). The model, sequencer and flow rows
are not built yet. The noise figure is an estimate from .noise and is labelled so by its bench.

Power at typical and 3 GHz splits as bias 0.4 mW, LNA 5.9 mW, balun 3.2 mW, core 4.4 mW and
logen 15.7 mW. The LNA prints its own figures at every corner (bench lna_loop, same run):

| Corner | gm (mS) | Voltage gain | Input capacitance (fF) |
|---|---|---|---|
| typ | 65.3 | 1.72 | 498 |
| slow_hot | 54.7 | 1.49 | 478 |
| slow_cold | 52.2 | 1.67 | 449 |
| fast_cold | 75.9 | 1.85 | 543 |

The DC levels of every block at every corner are in doc/dc_levels.md.

## Setting up and running

You need the tools of this machine on the PATH: ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, and `signoff`, the project's sign-off command. Only a run that ends with SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every failure is on the open list in signoff/pending.

```
make typ    # the whole receiver at typical: gain at 1.75, 3 and 3.5 GHz, compression, power
make test   # the short tests, then signoff run on each configuration, then the open list
```

`make corners` repeats every bench at every corner with the LO mismatch run. `make core`,
`make tester` and `make iip3` stop with a message, because the core layout, the sequencer and
the model are not built yet.

## Blocks

| Block | File | Ports |
|---|---|---|
| lna | spice/lna.spice | in out vdd vss ibias |
| balun | spice/balun.spice | in outp outn vdd vss ibias |
| core | spice/core.spice | rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd vss ibias_i ibias_q |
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
| rx | gain_db, compression_db, power_mw and each block's power | whole receiver, 25 ns windows RF off and -50 dBm; at 3 GHz a second run at -30 dBm with the tone delayed so that the whole vector lies on I |
| loopback | step1_dbv to step4_dbv | whole receiver at 3 GHz, six windows: off, RF, then each step; each level is referred to the available input voltage through the measured gain (dBV of the peak) |
| s11 | s11_db | AC at the antenna port with the mixer switches frozen, lo0 on |
| noise | nf_db | estimate from .noise with the switches frozen, scaled by the conversion gain of a transient run in the same deck |
| quadrature | error_deg, pulse_width_pct, skew_ps | logen loaded by the core and the loopback block, 3.5 GHz |
| tia_loop | phase_margin_deg, cm_phase_margin_deg, bandwidth_mhz | Tian probes in each TIA's differential and common-mode loops, switches frozen, the balun in place |
| lna_loop | phase_margin_deg, lna_gm_ms, lna_gain, lna_cin_ff | Tian probe in the LNA's Rf loop with the bond wire and pad |
| startup | started | supply ramp from 0 V; the reference, LNA, balun and both CMFB loops reach their operating points |
| dc | DC levels of every block | operating point; scripts/dc_table.py writes doc/dc_levels.md |

The noise figure is an estimate: ngspice has no periodic noise analysis, and its devices are
silent in transient. The estimate adds the front end's noise at the RF, its noise at three
times the LO folded at one ninth of the power, and the baseband noise at the I output referred
through the conversion gain.

### CPU time

ngspice's analysis time of each bench in the same run, one thread a run. The run took 28 minutes
on 8 cores, with 203 CPU minutes in all.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| rx | 12 | 218 | 1756 |
| loopback | 4 | 405 | 1419 |
| noise | 4 | 87 | 197 |
| s11 | 4 | 16 | 24 |
| quadrature | 30 samples and 4 corners | 235 | 7421 |
| tia_loop | 4 | 23 | 31 |
| lna_loop | 4 | 1 | 1 |
| startup | 4 | 2 | 8 |

The loopback run at fast_cold (405 s) is over the plan's 6 CPU minutes for one whole-receiver
transient. The 30 quadrature samples take more than half of the CPU time.

## Tests

`make unit` runs the short tests in tests/. They hold every block to the kit's devices and
labelled parasitic estimates, and run the measurement code of the benches on ideal stand-ins
with known answers (tests/cases/): gain at two frequencies, power by block, compression with
the vector on one channel at two phases, loopback levels in both orders, the combined noise
figure, S11 with its worst at either end of the band, the worst quadrature spacing on two
phases, the narrowest pulse in both orders, a dead receiver, a dead gate and a missing netlist.

Two planted faults in tests/faults/ are patches that `signoff run` applies to a copy of the
project. Each must turn a passing row into a failing one:

| Fault | Row that must fail |
|---|---|
| LNA feedback resistor drawn at twice its length | s11 |
| one Miller capacitor of the TIA left out | tia_stability |

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.md: each design failure met so far, its cause and its fix.
- doc/dc_levels.md: the DC level table of every block at every corner (generated).
