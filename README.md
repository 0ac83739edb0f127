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

Every figure below is from `signoff run signoff/jujra.toml` on 2026-12-22 on the netlists of
the commit that ends each LO pulse on the next cell's output (the sign-off run, 8 cores, nothing
else running), with the core drawn and extracted and every other block on its schematic, except
the whole-receiver quadrature row with every block on its schematic, which runs the core's
schematic too. Its verdict was SIGNOFF OPEN: every row of the specification is met at every
corner and every planted fault was caught, while the project's own rows for the widest LO pulse
at the switch turn-on level are missed and stand in signoff/pending with the other open items.
Typical is tt, 1.2 V, 27 C. The other corners are slow_hot (ss, 1.08
V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C,
bcs).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 1.75 GHz (dB) | at least 30 | 37.27 | 35.96 | 35.55 | 37.67 | extracted core | met |
| Conversion gain, 3 GHz (dB) | at least 30 | 36.11 | 34.46 | 34.00 | 36.78 | extracted core | met |
| Conversion gain, 3.5 GHz (dB) | at least 30 (31 own row) | 35.62 | 33.65 | 33.07 | 36.33 | extracted core | met |
| Compression at -30 dBm, 3 GHz (dB) | at most 1 | 0.04 | 0.16 | 0.18 | 0.03 | extracted core | met |
| S11, worst of 1.75 to 3.5 GHz (dB) | at most -10 | -12.13 | -10.60 | -11.26 | -13.19 | extracted core | met |
| DSB noise figure, 3 GHz, estimate (dB) | at most 10 | 7.76 | 9.00 | 7.86 | 6.62 | extracted core | met |
| Quadrature error, 3.5 GHz (deg) | at most 3 | 0.48 worst of 30 samples | 0.13 | 0.01 | 0.08 | extracted core load | met |
| Quadrature error in the whole receiver, 3.5 GHz (deg), own row | at most 3 | | | 0.76 worst of 10 samples | | extracted core | met |
| Quadrature error in the whole receiver, every block on its schematic, 3.5 GHz (deg), own row | at most 3 | | 0.61 worst of 10 samples | 0.83 worst of 10 samples | | schematic, core included | met |
| Narrowest LO pulse at the midpoint, 3.5 GHz (%), own row | at least 20 | 37.5 | 42.9 | 41.4 | 34.1 | extracted core load | met |
| Narrowest LO pulse at the turn-on level (%), own row | at least 22 | 38.4 | 47.3 | 44.1 | 32.9 | extracted core load | met |
| Widest LO pulse at the turn-on level (%), own row | at most 28 | 39.0 | 51.8 | 45.0 | 33.3 | extracted core load | missed, open |
| Power, 3 GHz (mW) | at most 36, typical | 33.72 | | | | extracted core | met |
| TIA phase margin, differential (deg) | at least 45 | 58.7 | 61.8 | 63.1 | 56.4 | open TIA copies, schematic | met |
| TIA phase margin, common mode (deg) | at least 45 | 59.6 | 63.1 | 64.4 | 54.4 | open TIA copies, schematic | met |
| TIA closed-loop bandwidth (MHz), own row | at least 20 | 43.7 | 34.0 | 35.0 | 55.8 | extracted core | met |
| LNA phase margin (deg) | at least 45 | 70.7 | 76.4 | 71.2 | 63.5 | schematic | met |
| Start-up from a supply ramp | 1 | 1 | 1 | 1 | 1 | extracted core | met |
| Loopback step 1 referred to the input (dBV) | spread at most 3 dB | -54.92 | -55.97 | -55.90 | -54.17 | extracted core | met, 1.80 dB |
| Loopback step 2 referred to the input (dBV) | spread at most 3 dB | -60.33 | -61.53 | -61.04 | -59.60 | extracted core | met, 1.93 dB |
| Loopback step 3 referred to the input (dBV) | spread at most 3 dB | -67.28 | -68.60 | -68.08 | -66.57 | extracted core | met, 2.02 dB |
| Loopback step 4 referred to the input (dBV) | spread at most 3 dB | -72.85 | -74.30 | -73.99 | -72.09 | extracted core | met, 2.21 dB |
| Model against transistors, gain at 3 GHz (dB) | at most 1 | 0.06 | 0.05 | 0.05 | 0.05 | model and whole receiver | met |
| Model gain, 3 GHz (dB), own row | at least 30 | 36.04 | 34.55 | 34.19 | 36.83 | model | met |
| Model S11, worst of the band (dB), own row | at most -10 | -12.13 | -10.61 | -11.27 | -13.19 | model | met |
| IIP3, 3 GHz (dBm), stretch | at least -20 | -14.88 | -14.85 | -13.87 | -14.54 | model | met |
| Dynamic range in 1 MHz (dB), stretch | at least 70 | 76.71 | 74.71 | 75.50 | 77.11 | model | met |

At the ff crossing (fast_cold's process and passives at 1.08 V and 85 C) the same run reads
33.24 dB at 3.5 GHz (own row, at least 31 dB) and LO pulses on for 39.7 to 40.2% at the switch
turn-on level (own rows, 22 to 28%). The worst edge spacing (skew_ps) of the 30 mismatch samples
is 7.15 ps beside their 0.48 degree. The specification's quadrature row names no corner, so two
own rows run the whole receiver with 10 mismatch samples: at slow_cold with the extracted core
(at most 0.76 degree), and at slow_hot and slow_cold with every block on its schematic, the core
included (at most 0.61 and 0.83 degree). Each LO pulse ends as the next cell's pulse rises, so
the end of one pulse and the start of the next share one edge, and mostly each cell's own
pulse-end NMOS and the end of its fight with the output PMOS lie between them (doc/design_notes.md, "LO quadrature spread at the slow
corners"). The sequencer bench had no failure and the reset test no unknown output, and the
routed sequencer has 4.76 ns of setup and 0.13 ns of hold slack with no violation. Power at
typical splits into bias 0.58 mW, LNA 6.10 mW, balun 3.17 mW, core 4.63 mW and logen 19.24 mW.
The drawn core passed its own configuration (`signoff run signoff/core.toml` on the same day,
SIGNOFF PASS: DRC, LVS, extraction, its bandwidth row and its planted fault).

The settling record (runs/settling.md) and the crossing record (runs/crossings.md) were made on
an LO generator two designs back and are not remade. On that generator the receiver
settled within 0.1 dB of a loopback step in 50 ns at typical and 80 ns at slow_hot, and every
crossing held 31 dB at 3.5 GHz and missed only the widest LO pulse. The rx, loopback and noise
benches read each level from three reads at the end of a shorter window and extrapolate the
rest of the tail (doc/verification.md). The convergence record was made on an LO generator three
designs back and is not remade, so no gain of this run is shown converged at the sign-off's
tolerance (integration_tolerance in signoff/pending). The worst sample of each quadrature row
(typ sample 19, quadrature_rx at slow_cold sample 4, and the schematic row's sample 8 at slow_hot
and slow_cold) moved by at most 0.024 degree from reltol 1e-3 to 1e-4 (plain ngspice copies of
the sign-off run's folders). The open items, each with its figure, are in signoff/pending. `.ci/run`
on a fresh clone of commit 0c6bb19 (2026-12-22, empty HOME, nothing else running, 8 cores)
passed in 689 s with 78.3 CPU minutes, just within the plan's 80, and its sign-off gave the same
spec/values.csv as the sign-off run. Its longest run, the loopback bench at fast_cold, takes 214
CPU s against 8 minutes (doc/verification.md). The same decks took about 2.3 times as long on
the machine of the runs of 2026-12-21 (145.0 CPU minutes for .ci/run), so the budget holds on
this machine only, with 1.7 CPU minutes to spare.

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
