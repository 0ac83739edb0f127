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

RESULTS_TABLE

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

CPU_TABLE

## Tests

`make unit` runs the short tests in tests/. They hold every block to the kit's devices and
labelled parasitic estimates, and run the measurement code of the rx, loopback and noise decks
on an ideal receiver with known answers (tests/cases/rx_ideal.spice): gain at two frequencies,
power by block, compression with the vector on one channel at two phases, loopback levels in
both orders, the combined noise figure, a dead receiver and a missing netlist.

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.md: each design failure met so far, its cause and its fix.
- doc/dc_levels.md: the DC level table of every block at every corner (generated).
