# Jujra receiver

Jujra is the receive front end of a stepped-frequency microwave imaging radar for breast
screening. It takes 1.75 to 3.5 GHz from a 50 ohm antenna to DC on I and Q, with a loopback
test mode for the production tester, on IHP SG13G2 (sg13_lv MOS, rppd, rsil and cap_cmim) from
a single 1.08 to 1.32 V supply over -20 to 85 C. The transmitter shares the receiver's
synthesiser, so the echo arrives at exactly the LO frequency and leaves as DC.

A current-reuse inverter LNA with resistive feedback matches the antenna. A common-gate and
common-source balun turns its output into a balanced RF current, which a 25% double-balanced
passive I/Q mixer steers into the virtual grounds of two fully differential TIAs, so no DC flows
through the switches. A CML divide-by-two, fed at twice the RF, makes the four LO phases, and
each 25% pulse is formed at the output that drives its switch gate. A switched cap_cmim coupler
injects a buffered LO phase at the antenna pin for the loopback test, and a SystemVerilog
sequencer (rtl/sequencer.sv) steps it from the tester's reference clock. The mixer and the TIAs
(the core) are drawn in Magic, and the receiver benches simulate its extraction. A real-number
model (model/rx_model.sv) stands in for the receiver in the product chip's simulations.

```
 antenna 50R -- 0.5 nH -- pad 60 fF -- rf_in --C--[lna]--C--[balun]==C==[mixer]==[tia I]== ip, in
                                          ^                             ||  ====[tia Q]== qp, qn
                                          |                        lo0 ... lo270 (AC-coupled gates)
                            [loopback] <--+-- lo_ref --[logen]<-- lo2x_p, lo2x_n (3.5 to 7 GHz)
                                       [bias] -- constant-gm currents to lna, balun, tia, logen
 ref_clk, rst_n, test_en, hold_count --[sequencer]-- lb_step[3:0], strobe, done
```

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

## Results

Every figure below is from the sign-off that `.ci/run` made on a fresh clone of commit 8be33b8
on 2026-12-21 (`signoff run signoff/jujra.toml`, the sign-off run), with the core drawn and
extracted and every other block on its schematic. Its verdict was SIGNOFF OPEN: every row of the
specification is met at every corner it ran and every planted fault was caught, while the
project's own rows for the widest LO pulse at the switch turn-on level are missed and stand in
signoff/pending with the other open items. The specification's quadrature row names no corner,
and the whole receiver with every block on its schematic misses it at slow_hot and slow_cold
(a later own row, quadrature_rx_schematic, open; its figures below are from `signoff sim`). Typical is tt, 1.2 V, 27 C. The other corners are slow_hot (ss, 1.08
V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C,
bcs).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 1.75 GHz (dB) | at least 30 | 37.16 | 35.77 | 35.54 | 37.61 | extracted core | met |
| Conversion gain, 3 GHz (dB) | at least 30 | 35.97 | 34.76 | 34.20 | 36.72 | extracted core | met |
| Conversion gain, 3.5 GHz (dB) | at least 30 (31 own row) | 35.54 | 34.32 | 33.46 | 36.29 | extracted core | met |
| Compression at -30 dBm, 3 GHz (dB) | at most 1 | 0.05 | 0.18 | 0.16 | 0.05 | extracted core | met |
| S11, worst of 1.75 to 3.5 GHz (dB) | at most -10 | -12.13 | -10.60 | -11.26 | -13.19 | extracted core | met |
| DSB noise figure, 3 GHz, estimate (dB) | at most 10 | 7.79 | 9.14 | 8.06 | 6.65 | extracted core | met |
| Quadrature error, 3.5 GHz (deg) | at most 3 | 1.79 worst of 30 samples | 0.22 | 0.10 | 0.07 | extracted core load | met |
| Quadrature error in the whole receiver, 3.5 GHz (deg), own row | at most 3 | | | 1.60 worst of 10 samples | | extracted core | met |
| Quadrature error in the whole receiver, every block on its schematic, 3.5 GHz (deg), own row | at most 3 | | 3.42 worst of 10 samples | 3.16 worst of 10 samples | | schematic, core included | missed, open |
| Narrowest LO pulse at the midpoint, 3.5 GHz (%), own row | at least 20 | 37.9 | 37.1 | 36.1 | 35.2 | extracted core load | met |
| Narrowest LO pulse at the turn-on level (%), own row | at least 22 | 38.9 | 42.0 | 39.3 | 34.4 | extracted core load | met |
| Widest LO pulse at the turn-on level (%), own row | at most 28 | 39.5 | 45.2 | 40.4 | 34.8 | extracted core load | missed, open |
| Power, 3 GHz (mW) | at most 36, typical | 32.37 | | | | extracted core | met |
| TIA phase margin, differential (deg) | at least 45 | 58.7 | 61.8 | 63.1 | 56.4 | open TIA copies, schematic | met |
| TIA phase margin, common mode (deg) | at least 45 | 59.6 | 63.1 | 64.4 | 54.4 | open TIA copies, schematic | met |
| TIA closed-loop bandwidth (MHz), own row | at least 20 | 43.7 | 34.0 | 35.1 | 55.8 | extracted core | met |
| LNA phase margin (deg) | at least 45 | 70.7 | 76.4 | 71.2 | 63.5 | schematic | met |
| Start-up from a supply ramp | 1 | 1 | 1 | 1 | 1 | extracted core | met |
| Loopback step 1 referred to the input (dBV) | spread at most 3 dB | -54.82 | -56.07 | -55.75 | -54.12 | extracted core | met, 1.95 dB |
| Loopback step 2 referred to the input (dBV) | spread at most 3 dB | -60.26 | -61.53 | -60.87 | -59.52 | extracted core | met, 2.01 dB |
| Loopback step 3 referred to the input (dBV) | spread at most 3 dB | -67.24 | -68.61 | -67.99 | -66.48 | extracted core | met, 2.13 dB |
| Loopback step 4 referred to the input (dBV) | spread at most 3 dB | -72.85 | -74.35 | -73.95 | -72.02 | extracted core | met, 2.33 dB |
| Model against transistors, gain at 3 GHz (dB) | at most 1 | 0.04 | 0.01 | 0.19 | 0.04 | model and whole receiver | met |
| Model gain, 3 GHz (dB), own row | at least 30 | 35.91 | 34.83 | 34.49 | 36.75 | model | met |
| Model S11, worst of the band (dB), own row | at most -10 | -12.13 | -10.61 | -11.27 | -13.19 | model | met |
| IIP3, 3 GHz (dBm), stretch | at least -20 | -14.76 | -15.14 | -14.18 | -14.46 | model | met |
| Dynamic range in 1 MHz (dB), stretch | at least 70 | 76.73 | 74.70 | 75.61 | 77.11 | model | met |

At the ff crossing (fast_cold's process and passives at 1.08 V and 85 C) the same run reads
33.25 dB at 3.5 GHz (own row, at least 31 dB) and LO pulses on for 39.8 to 40.3% at the switch
turn-on level (own rows, 22 to 28%). The worst edge spacing (skew_ps) of the 30 mismatch samples
is 7.46 ps beside their 1.79 degrees. The whole-receiver quadrature row runs 10 mismatch samples
at slow_cold; the same bench and seeds read at most 1.56, 1.44 and 1.19 degrees at typ, slow_hot
and fast_cold (`signoff sim` of quadrature_rx on the same netlists, extracted core and every
other block on its schematic, outside the sign-off run). With every block on its schematic, as
the specification's quadrature row reads, the LO quadrature misses 3 degrees at the slow corners:
sample 3 of 10 reads 3.42 degrees at slow_hot and 3.16 at slow_cold, the other samples at most
1.44 (`signoff sim` of quadrature_rx_schematic, 2026-12-22). That row is open in signoff/pending,
and the receiver does not yet meet the specification's quadrature row at every corner. The sequencer bench had no failure and the reset test no
unknown output, and the routed sequencer has 4.76 ns of setup and 0.13 ns of hold slack with no
violation. Power at typical splits into bias 0.58 mW, LNA 6.10 mW, balun 3.17 mW, core 4.63 mW
and logen 17.90 mW. The drawn core passed its own configuration in the same CI run (SIGNOFF
PASS: DRC, LVS, extraction, its bandwidth row and its planted fault).

The settling record (runs/settling.md) and the crossing record (runs/crossings.md) were made on
the LO generator before the present one and are not remade. On that generator the receiver
settled within 0.1 dB of a loopback step in 50 ns at typical and 80 ns at slow_hot, and every
crossing held 31 dB at 3.5 GHz and missed only the widest LO pulse. The rx, loopback and noise
benches read each level from three reads at the end of a shorter window and extrapolate the
rest of the tail (doc/verification.md). The convergence record was made on an LO generator two
designs back and is not remade, so no figure of this run is shown converged at the sign-off's
tolerance (integration_tolerance in signoff/pending); the worst quadrature samples of the
whole-receiver bench at slow_cold and slow_hot moved by at most 0.04 degree from reltol 1e-3 to
1e-4 (doc/design_notes.md). The open items, each with its figure, are in signoff/pending. The
whole of `.ci/run` took 22 minutes and 145.0 CPU minutes on 8 cores, over the plan's 80, and
its longest run, the loopback bench at fast_cold, took 516 CPU s against 8 minutes
(doc/verification.md).

## Running

You need the tools of this machine on the PATH: ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, Magic, Netgen, KLayout with its Python module, Icarus Verilog, Verilator 5, Yosys,
OpenROAD with ORFS at FLOW_HOME, and `signoff`, the sign-off command that this project needs.
Its last line is its verdict, and only a run that ends with SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the open list in signoff/pending.

```
make typ    # the whole receiver at typical: gain, compression and power
make test   # the short tests, then signoff run on each configuration, then the open list
```

`make test` draws and extracts the core first, so that every receiver bench simulates it.
`make corners`, `make core`, the records under runs/ (`make settling`, `make convergence`,
`make crossings`, `make tester`, `make iip3`) and `make plots` are described in
doc/verification.md.

## Documents

- doc/datasheet.md: the user guide, with the pins, the results at every corner, the plots, the
  loopback test procedure and the use of the model.
- doc/verification.md: the benches, the records outside the sign-off, the CPU table, the short
  tests and the planted faults.
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.md: each design failure met so far, its cause and its fix.
- doc/dc_levels.md: the DC level table of every block at every corner (generated).
- doc/crossed_corners.md: the crossings of process, supply, temperature and passives outside
  the sign-off corners.
- signoff/pending: every item still open, with its figure.
- runs/: the records of make settling, convergence, crossings, tester and iip3.
