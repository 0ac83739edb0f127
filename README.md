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

@RESULTS@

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
