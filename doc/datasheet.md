# Jujra receiver

Jujra is the receive front end of a stepped-frequency microwave imaging radar. It takes 1.75 to
3.5 GHz from a 50 ohm antenna to DC on I and Q, on IHP SG13G2 from a single 1.08 to 1.32 V
supply over -20 to 85 C. The transmitter shares the receiver's synthesiser, so the echo arrives
at exactly the LO frequency and its amplitude and phase leave the receiver as a DC vector on I
and Q.

The antenna reaches a current-reuse inverter LNA with resistive feedback, which matches it. A
common-gate and common-source balun turns the LNA's output into a balanced RF current, and a
25% double-balanced passive mixer steers that current into the virtual grounds of two fully
differential TIAs (Rf 3.1 kohm, Cf 1.71 pF). No DC flows through the mixer's switches. The LO
phases come from a CML divide-by-two that you drive at twice the RF. For the production test a
switched capacitive coupler injects a buffered LO phase at the antenna pin in four steps, and a
sequencer steps it from the tester's reference clock while the tester reads I and Q.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | antenna, 50 ohm, through the bond wire and pad |
| lo2x_p, lo2x_n | input | differential LO at twice the RF (3.5 to 7 GHz), 0 dBm available a side from 50 ohm |
| ip, in | output | I channel, differential, common mode 0.48 to 0.63 V over the corners, 0.55 V at typical (doc/dc_levels.md) |
| qp, qn | output | Q channel, as I |
| vdd, vss | supply | 1.08 to 1.32 V |
| ref_clk | input | sequencer clock, up to 100 MHz |
| rst_n | input | sequencer reset, active low, asynchronous assertion |
| test_en | input | loopback test enable, asynchronous, synchronised inside |
| hold_count[7:0] | input | reference-clock cycles a loopback step is held (0 means 256, 1 is taken as 2) |
| strobe | output | high in the last reference-clock cycle of each step's hold |
| done | output | high after the fourth step until test_en falls |

The receiver's loopback inputs (lb_step1 to lb_step4) are driven by the sequencer on chip. The
outputs drive a next stage of about 1 pF a side.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| RF and LO frequency | 1.75 to 3.5 GHz |
| LO input | 3.5 to 7 GHz, 0 dBm available a side |
| Input level | up to -30 dBm for at most 1 dB of compression |
| Reference clock | up to 100 MHz |

## Performance

Every figure below is from one run, `signoff run signoff/jujra.toml` on 2026-12-22 on the
netlists of the design whose LO pulses end on the next cell's output (the sign-off run), which
ended with SIGNOFF OPEN: every row of the specification is met at every corner, and the
project's own rows for the widest LO pulse at the switch turn-on level are missed
(signoff/pending). The core (mixer and TIAs) is its drawn and extracted layout with the fingers of each device merged, and every other block is its schematic
with estimated wire loads, except in the quadrature_rx_schematic row, which runs the core's
schematic too. The model's figures come from the model bench, which fits the model
to block runs at the same corner. Typical is tt, 1.2 V, 27 C. slow_hot is ss, 1.08 V, 85 C and
slow_cold ss, 1.08 V, -20 C, both with wcs passives, and fast_cold is ff, 1.32 V, -20 C with bcs
passives.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| Conversion gain, 1.75 GHz (dB) | at least 30 | 37.27 | 35.96 | 35.55 | 37.67 | rx | extracted core |
| Conversion gain, 3 GHz (dB) | at least 30 | 36.11 | 34.46 | 34.00 | 36.78 | rx | extracted core |
| Conversion gain, 3.5 GHz (dB) | at least 30 (31 own row) | 35.62 | 33.65 | 33.07 | 36.33 | rx | extracted core |
| Compression at -30 dBm, 3 GHz (dB) | at most 1 | 0.04 | 0.16 | 0.18 | 0.03 | rx | extracted core |
| S11, worst of 1.75 to 3.5 GHz (dB) | at most -10 | -12.13 | -10.60 | -11.26 | -13.19 | s11 | extracted core |
| DSB noise figure, 3 GHz, estimate (dB) | at most 10 | 7.76 | 9.00 | 7.86 | 6.62 | noise | extracted core |
| Quadrature error, 3.5 GHz (deg) | at most 3 | 0.48 worst of 30 samples | 0.13 | 0.01 | 0.08 | quadrature | logen, extracted core as its load |
| Quadrature error in the whole receiver, 3.5 GHz (deg) | at most 3 | | | 0.76 worst of 10 samples | | quadrature_rx | extracted core |
| Quadrature error in the whole receiver, every block on its schematic, 3.5 GHz (deg) | at most 3 | | 0.61 worst of 10 samples | 0.83 worst of 10 samples | | quadrature_rx_schematic | schematic, core included |
| Narrowest LO pulse at the midpoint, 3.5 GHz (%) | at least 20 | 37.5 | 42.9 | 41.4 | 34.1 | quadrature | logen, extracted core as its load |
| Narrowest LO pulse at the turn-on level (%) | at least 22 | 38.4 | 47.3 | 44.1 | 32.9 | quadrature | logen, extracted core as its load |
| Widest LO pulse at the turn-on level (%) | at most 28 | 39.0 | 51.8 | 45.0 | 33.3 | quadrature | logen, extracted core as its load |
| Power, 3 GHz (mW) | at most 36, typical | 33.72 |  |  |  | rx | extracted core |
| TIA phase margin, differential (deg) | at least 45 | 58.7 | 61.8 | 63.1 | 56.4 | tia_loop | open TIA copies, schematic |
| TIA phase margin, common mode (deg) | at least 45 | 59.6 | 63.1 | 64.4 | 54.4 | tia_loop | open TIA copies, schematic |
| TIA closed-loop bandwidth (MHz) | at least 20 | 43.7 | 34.0 | 35.0 | 55.8 | tia_loop | extracted core |
| LNA phase margin (deg) | at least 45 | 70.7 | 76.4 | 71.2 | 63.5 | lna_loop | schematic |
| Start-up from a supply ramp | 1 | 1 | 1 | 1 | 1 | startup | extracted core, a diode in place of the LO generator |
| Loopback step 1 referred to the input (dBV) | spread at most 3 dB | -54.92 | -55.97 | -55.90 | -54.17 | loopback | extracted core |
| Loopback step 2 referred to the input (dBV) | spread at most 3 dB | -60.33 | -61.53 | -61.04 | -59.60 | loopback | extracted core |
| Loopback step 3 referred to the input (dBV) | spread at most 3 dB | -67.28 | -68.60 | -68.08 | -66.57 | loopback | extracted core |
| Loopback step 4 referred to the input (dBV) | spread at most 3 dB | -72.85 | -74.30 | -73.99 | -72.09 | loopback | extracted core |
| Model against transistors, gain at 3 GHz (dB) | at most 1 | 0.06 | 0.05 | 0.05 | 0.05 | model | model, and the whole receiver with the extracted core |
| Model gain, 3 GHz (dB) | at least 30 | 36.04 | 34.55 | 34.19 | 36.83 | model | model |
| Model S11, worst of the band (dB) | at most -10 | -12.13 | -10.61 | -11.27 | -13.19 | model_input | model |
| IIP3, 3 GHz (dBm), stretch | at least -20 | -14.88 | -14.85 | -13.87 | -14.54 | model | model |
| Dynamic range in 1 MHz (dB), stretch | at least 70 | 76.71 | 74.71 | 75.50 | 77.11 | model | model |

The loopback spread across the corners is 1.80, 1.93, 2.02 and 2.21 dB for steps 1 to 4. The
noise figure is an estimate from .noise with the mixer switches frozen in one phase, scaled by
the measured conversion gain, because ngspice has no periodic noise analysis. The quadrature
bench's error at typical is the worst of 30 mismatch samples with fixed seeds, with logen on a
fixed 50 uA; its figures at the other corners have no mismatch and show the systematic error.
The whole-receiver rows run logen on the bias block and read the LO from 40 ns, with 10
mismatch samples with fixed seeds: quadrature_rx at slow_cold with the extracted core, and
quadrature_rx_schematic at slow_hot and slow_cold with every block on its schematic, the core
included. quadrature_rx with the same 10 seeds read at most 0.45, 0.78 and 0.48 degree at
typ, slow_hot and fast_cold (`signoff sim` on the same netlists, extracted core and every other block on its schematic,
2026-12-22, outside the sign-off run). Each LO pulse ends as the next cell's pulse rises, so
the end of one pulse and the start of the next share one edge, and what remains to mismatch is
mostly each cell's own pulse-end NMOS and the end of its fight with the output PMOS. The on-times are read at the switch turn-on level,
the gate voltage at which a bench-side copy of one switch at the RF node's mean level carries
0.1 uA times W/L with 50 mV across it. Power at typical splits into bias 0.58 mW, LNA 6.10 mW,
balun 3.17 mW, core 4.63 mW and logen 19.24 mW. Start-up is judged on the bias reference, the
LNA, the balun and the TIAs; the start-up bench puts a diode in place of the LO generator. With
no LO applied after a fast supply ramp, the LO generator can oscillate (the one before the present
design did at ss_high_cold, and followed the LO once it was applied; doc/crossed_corners.md), so apply
the LO before you read the outputs. At the ff crossing (fast_cold's process and
passives at 1.08 V and 85 C) the gain at 3.5 GHz is 33.24 dB and the pulses are on for 39.7 to
40.2% at the turn-on level.

The model's conversion is measured at 1.75, 3 and 3.5 GHz, so its gain follows the receiver's
across the band (model bench and rx, same run):

| Gain (dB) | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 1.75 GHz, model | 37.28 | 35.93 | 35.51 | 37.62 |
| 1.75 GHz, receiver | 37.27 | 35.96 | 35.55 | 37.67 |
| 3.5 GHz, model | 35.58 | 33.79 | 33.17 | 36.27 |
| 3.5 GHz, receiver | 35.62 | 33.65 | 33.07 | 36.33 |

They agree within 0.15 dB at every corner and band edge. The model's settling is fitted to the
receiver's step response at each corner, a single pole of 9.9, 16.1, 10.1 and 5.9 ns at typ,
slow_hot, slow_cold and fast_cold, which settles to 0.1 dB in 44, 72, 45 and 26 ns.

The sequencer and its routed layout, from the same run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| Failed checks of the sequencer bench around the model | 0 | 0 | sequencer (Icarus) |
| Unknown outputs after reset | 0 | 0 | sequencer (Icarus) |
| Setup slack, worst of the slow and fast corners, 5% derate (ns) | at least 0 | 4.76 | flow (stock ORFS flow on ihp-sg13g2) |
| Hold slack, the same (ns) | at least 0 | 0.13 | flow |
| Routing and antenna violations | 0 | 0 | flow |

The drawn core passes its own configuration (`signoff run signoff/core.toml`, SIGNOFF PASS):
zero DRC errors, an LVS match and a closed-loop TIA bandwidth of at least 33.9 MHz (slow_hot)
with no peaking.

## Plots

Each plot is drawn by scripts/datasheet_plots.py from the sign-off run's spec/values.csv and
its run folders (`make plots`).

![Conversion gain against frequency at each corner](gain.png)

![S11 against frequency at each corner](s11.png)

![Loopback steps at each corner](loopback.png)

![Quadrature error of the 30 mismatch samples at 3.5 GHz](quadrature.png)

## Loopback test

The loopback test checks the whole receive path without an RF source. With test_en high, the
sequencer enables the coupler's buffer and switches in one of four capacitive dividers at a
time, so that a known share of the LO reaches rf_in. Each step appears at the outputs as a DC
vector whose size tracks the receiver's conversion gain.

### Sequence

1. Terminate rf_in in 50 ohm and apply the LO at 6 GHz (3 GHz RF), 0 dBm available a side.
2. Hold rst_n low, then release it with test_en low. Every step, strobe and done are low.
3. Set hold_count from the table below, and read I and Q with the loopback off. This reading is
   the offset, which you subtract from every later reading.
4. Raise test_en. After the two-stage synchroniser the sequencer switches in step 1 and holds it
   for hold_count cycles of ref_clk, then steps 2, 3 and 4 in turn. strobe is high in the last
   cycle of each hold and low for at least one cycle between holds.
5. Read I and Q while strobe is high, and take the vector magnitude of each reading less the
   offset.
6. After the fourth hold every step returns to 0 and done rises. Lower test_en to end the test;
   the sequencer is idle within three cycles. A fall of test_en or rst_n during a hold also
   returns it to idle within three cycles, with no done.

hold_count is read at the start of each step, so keep it steady through the test. A value of 0
holds each step for 256 cycles, and a value of 1 is taken as 2, so that strobe always falls
between steps. A pulse on test_en that no clock edge catches starts nothing. One that a single
edge catches can switch step 1 in for one cycle, with no strobe and no done, and the sequencer
is idle again within three cycles.

### Hold time

A step changes on a rising edge of ref_clk and strobe rises (hold_count - 1) cycles later, so
the least hold_count is the one that lets the outputs settle within that time. The receiver
settled to within 0.1 dB of a step from the loopback off in 50 ns at typical and in 80 ns at
slow_hot, the slowest corner (runs/settling.md, from `make settling`, whole receiver on
transistors with the extracted core, on an LO generator two designs back; the record was not
remade since). In the test each step after the first starts from the
level of the step before, about twice its own, and takes a little longer. The sequencer bench
runs the sequence on the model with the slow_hot parameters, whose step response is fitted to
the receiver's, and passes at hold_count 9 at 100 MHz (strobe 80 ns after the change) in the
sign-off run. Note that the model's single pole settles in 72 ns at slow_hot
against the 80 ns of the transistors, so that check is not conservative, and a step that starts
from the step before was not run on transistors at slow_hot. Where the test has time, use one
more cycle than the table gives.

| ref_clk (MHz) | Least hold_count | Strobe after the step change (ns) |
|---|---|---|
| 10 | 2 | 100 |
| 25 | 3 | 80 |
| 50 | 5 | 80 |
| 100 | 9 | 80 |

The sequencer is timed for ref_clk up to 100 MHz (flow/constraint.sdc, a 10 ns period with a 5%
derate at the slow and fast corners). make tester ran the sequence at 100 MHz with hold_count
12 on the whole receiver at typical, on the TIAs and an LO generator two designs back, and each
strobed level lay within 0.11 dB of the loopback bench (runs/tester_typ.md). It was not run on
this design.

A single reading carries the receiver's noise at the TIA's full bandwidth, about 0.8 mV rms on
each channel at typical in a run of the model with its typical parameters at a 1 ns step (a
scratch run, not kept), which is 0.4 dB rms at step 4. Filter I and Q to
1 MHz or average them over 1 us before the strobe, which brings this to about 0.04 dB. The hold
must then cover the settling time plus the averaging window, for example hold_count 128 at
100 MHz.

### Limits

Each step is judged on its output vector magnitude less the offset, in dBV of the differential
peak. The limits span the levels of the four sign-off corners (the corner spread) with a guard
band of 1 dB on each side. The guard band covers the LO and coupler mismatch, which the corner
runs do not include, the extrapolation of the settling tail in the loopback bench, and the
tester's own accuracy. The level of each step relative to step 1
depends only on the coupler's capacitor ratios and the buffer, so it gets a tighter check with a
guard band of 0.5 dB.

| Step | Output at the four corners (dBV) | Low limit (dBV) | High limit (dBV) | Low limit (mV) | High limit (mV) |
|---|---|---|---|---|---|
| 1 | -22.14 to -17.40 | -23.2 | -16.3 | 69.2 | 153 |
| 2 | -27.28 to -22.83 | -28.3 | -21.8 | 38.5 | 81.3 |
| 3 | -34.33 to -29.80 | -35.4 | -28.7 | 17.0 | 36.7 |
| 4 | -40.24 to -35.32 | -41.3 | -34.3 | 8.61 | 19.3 |

| Ratio | At the four corners (dB) | Low limit (dB) | High limit (dB) |
|---|---|---|---|
| step 2 to step 1 | -5.56 to -5.14 | -6.1 | -4.6 |
| step 3 to step 1 | -12.63 to -12.18 | -13.2 | -11.6 |
| step 4 to step 1 | -18.33 to -17.92 | -18.9 | -17.4 |

The output levels are the loopback bench's step levels plus its own conversion gain at each
corner (loopback bench, sign-off run), so they are what the tester reads. Each limit is rounded
outward to 0.1 dB.

### Failures

| Symptom | Points to |
|---|---|
| every step low by about the same amount | the gain chain (LNA, balun, TIAs) or the LO drive; measure the conversion gain with an RF tone |
| every step near the offset | the loopback buffer or its lo_ref tap, or the sequencer (check strobe and done) |
| one step outside while the others pass, or its ratio to step 1 outside | that step's switch or divider in the coupler, or its lb_step line |
| steps inside but the ratios outside | the coupler's capacitor ratios |
| no strobe, or done never rises | the sequencer, its reset or the synchroniser of test_en |

## Using the model

The real-number model (model/rx_model.sv) stands in for the receiver in the product chip's
simulations. It is a complex-envelope model at the LO frequency. Its input is the antenna's
incident wave and its outputs are I, Q and the reflected wave, updated on each rising edge of
a model clock that you choose (the model bench and make iip3 use 1 ns). It compiles in Icarus
(`iverilog -g2012`) and in Verilator 5, and holds no delays of its own.

| Port | Direction | Type | Description |
|---|---|---|---|
| clk | input | logic | model update on each rising edge; the step is the time since the last edge |
| lo_freq_hz | input | real | LO and RF frequency, 1.75e9 to 3.5e9 |
| rf_re, rf_im | input | real | envelope of the incident wave, available voltage in V peak, phase against the LO |
| lb_step[3:0] | input | logic | loopback steps, one-hot, all low for off |
| i_out, q_out | output | real | differential I and Q in V, offsets included |
| refl_re, refl_im | output | real | envelope of the reflected wave, scaled as the incident wave |

The parameter SEED (default 1) seeds the model's noise, so a run repeats exactly.

Each corner's parameters are in model/corners/CORNER/rx_corner.svh, which the model includes.
You choose a corner with the include path, for example `iverilog -g2012 -I model/corners/slow_hot`
or `verilator +incdir+model/corners/slow_hot`. The files are written by model/model_bench.py,
the model bench of the sign-off, from block runs at that corner. The gain that the model is
compared with comes from a whole-receiver run in the same bench, which also gives the step
response that the model's settling is fitted to; no gain parameter is taken from that run:

| Parameter | Meaning | Block run |
|---|---|---|
| GAIN_1G75_DB, GAIN_3G_DB, GAIN_3G5_DB | conversion gain, linear in frequency between the points | LNA with the balun as its load (AC sweep), then balun, core and logen at each of the three frequencies (transient) |
| PHASE_*_DEG | phase of the output vector | the same runs |
| STEP_FAST_S, STEP_SLOW_S, STEP_SLOW_SHARE | two poles in parallel and the slow one's share, the outputs' settling | the whole receiver's step response after a -50 dBm tone starts at 3 GHz, read one LO period at a time |
| IIP3_V | cubic compression, matched at the TIA's 1 dB compression point | static transfer of the TIA (DC sweep) |
| NOISE_DENSITY | input-referred noise, white | .noise with the switches frozen, as the noise bench combines it |
| IQ_GAIN_ERROR_DB, IQ_PHASE_ERROR_DEG | I/Q gain and phase error | TIA transimpedances and the gate waveforms of the core run |
| OFFSET_I_V, OFFSET_Q_V | output offsets | the core run before the tone |
| loopback_re, loopback_im | the four loopback steps as input-referred waves | the coupler's currents into the input node, referred to the antenna |
| s11_* | input reflection against frequency, 141 points | AC sweep at the antenna port |

The model leaves out the LO path (it assumes a clean LO at lo_freq_hz, with no phase noise and
no leakage), harmonic responses at odd multiples of the LO, flicker noise, even-order
distortion, and supply and temperature changes within a corner. Its settling follows the
receiver's own after a tone starts, so a hold that the model shows settled at the slowest
corner's parameters is the least hold_count of the loopback test above.
