# Design notes

Each design failure met while building the first cut, with its cause and its fix. Every figure
is from the schematic at the typical corner unless a note says otherwise. Figures that name a
bench come from `signoff sim` of that bench, and those that name the sign-off run come from
`signoff run signoff/jujra.toml` of 2026-12-19. The figures in the block sections without a
bench name come from plain ngspice runs of scratch testbenches while each block was designed,
which are not kept in the project.

## Receiver

**Conversion gain 4 dB short at typical.** The first whole-receiver run (bench rx, typ) gave
25.8 dB at 3 GHz against the limit of 30 dB. The plan's budget took the LNA gain (about 3) and
the balun transconductance (20 mS) as independent. They are not: the balun's common-gate input
(about 65 ohm) loads the LNA output, whose own output resistance is only about 50 ohm with its
shunt feedback, so the product of the two stays near 23 mS whatever the split. The fix is in the
TIA, where gain costs no input capacitance and no supply current: Rf went from 1 kohm to
2.3 kohm, with Cf cut from 5.3 pF to 2.3 pF to keep RfCf at 5.3 ns and the level-shift sinks cut
to 65 uA to keep the 0.15 V shift. The receiver then gave 32.9 dB at 3 GHz (bench rx, typ). The output vector at
-30 dBm is unchanged against the plan, because it follows the conversion gain alone.

**Operating point of the core did not converge.** Both gmin and source stepping failed on the
core with the balun, and ngspice fell back to a transient operating point that took minutes and
never settled with a Miller capacitor missing. Every whole-receiver deck now gives node sets on
the TIA inputs (0.41 V) and outputs (0.55 V) and a 10 Gohm shunt on every node (bench/start.inc).

**Whole-receiver transients were too slow.** In plain ngspice runs of the rx deck at typical, a
70 ns run took about 7 CPU minutes at reltol 1e-4 with a 5.5 ps step limit. At reltol 1e-3 and a step limit of a thirtieth of the RF
period the same run took about 2.5 minutes and moved the gain by less than 0.05 dB.

**The -30 dBm window landed off the I channel.** The first rotation delayed the tone by the
vector's angle with the wrong sign, which doubles the angle for this receiver's I/Q sense
(residual 12 degrees, bench rx, typ). The delay now takes the negative angle, and the residual is printed.

## LNA, balun and bias

- LNA input capacitance was 1.0 pF with 200 um and 400 um devices, because gate overlap with
  Miller multiplication dominates. The devices were cut to 110 um and 120 um (498 fF, bench lna_loop, typ).
- The balun sink at L = 0.5 um, mirrored from a 0.13 um diode, carried twice its current and sat
  in triode. It now has the diode's length.
- A 2.4 pF coupling cap into the common-gate source formed a 1 GHz high-pass with its 65 ohm
  input, and the outputs were only 120 to 130 degrees apart. It is now 7.5 pF.
- A cascode on the common-source side added a pole that made that output lag by 20 to 40
  degrees. It was removed.
- The coupling caps to the CS gate and the LNA NMOS gate lost 23% and 17% of the signal. They
  are now 3.75 pF and 2.4 pF.
- A Tian probe at a port of the LNA saw no loop, because Rf closes inside the block. The LNA is
  now lna_open with a wrapper that closes the loop, so lna_loop can open it.

## Core

- The TIA latched with its outputs at 1.17 V and its inputs at 1.0 V: Rf lifts the inputs with
  the outputs until the PMOS pair cuts off. A 15 uA PMOS keeper on each first-stage node
  prevents it.
- The ibias termination sat at 0.75 V with a 2/1 um diode. It is now 8/1 um (0.54 V).
- The output common mode was 32 mV low, because the CMFB load ratio ignored the keeper current.
- lo_bias shared its diode with the CMFB tail reference, and its 2 pF cap took 25 ns to settle.
  It now has its own diode and 0.5 pF.
- The gate high was 1.47 V with a 0.5 pF coupling cap, too close to the 1.2 V gate-source limit
  at fast_cold. The cap is now 0.3 pF (1.42 V).
- The CMFB loop had 24 degrees of margin, from the pole of the 20 kohm sense resistors against
  the CMFB pair's gate. Caps across the sense resistors, a smaller pair and 1 kohm degeneration
  gave 61 degrees with the first 1 kohm Rf, and 65 degrees after the Rf change (sign-off run).

## LO generator and loopback

- The divider stayed in a balanced state once the converters loaded it. With the clock gates at
  the reference diode voltage (0.56 V) each latch drew about 0.8 mA with a 0.16 V swing, too
  little loop gain. The clock gates now sit one gate-source voltage plus 0.19 V up (about
  0.75 V), with 450 ohm loads, for about 1 mA and 0.4 V of swing.
- The pulses came out 40% wide, because the first inverter switched far from the centre of the
  slow converter output and turned a 49% duty cycle into 65%. The first inverter of each chain
  is now AC-coupled and self-biased at its own threshold (100 fF, 10 kohm).
- The outputs reached only 0.8 V with sine-like edges after small first stages at a fanout of
  4 to 10. The chains now taper at a fanout of 2 to 3.
- The first mismatch runs gave 17 to 25 degrees, because the converter output level against the
  first inverter's threshold set the edge time on a 10 mV/ps slope. The self-biased first stage
  brought the samples to 2 to 8 degrees.
- The kit's length mismatch does not shrink with width, so the chain and NOR devices are split
  into four separate instances.
- The quadrature bench first read 0.42 ps of systematic error, because the core's gate bias
  (4 ns) was still settling under a single midpoint level. Each crossing is now taken at the
  midpoint of that gate's own swing over the next period, from 5 ns on.
- Loopback step 2 was 1 dB low from the parasitics on its middle node. The divider caps were
  retuned (22 fF and 18 fF).

**The receiver was dead at 3 and 3.5 GHz at slow_hot and slow_cold.** The first run over the
corners (a sign-off run before this change, schematic) gave -54 dB at slow_hot and -52 dB at
slow_cold. A plain ngspice run of the quadrature deck at slow_hot, with the latch nodes saved, showed the divider latches settled in a balanced state, with a differential of under
1 uV: at ss, 1.08 V and 85 C the hold pair's gm times the load no longer exceeds one. Twice the
hold pair width (12 um) restores a 0.44 V differential swing there, and the receiver at slow_hot
and 3 GHz gives 26.5 dB (bench rx, slow_hot, schematic). Raising the clock bias alone did not
restart the latch. At 3.5 GHz the driver chains still fail at slow_hot and slow_cold: the
self-biased first inverter swings only 0.41 to 0.66 V behind the 0.15 to 0.56 V converter
output, and the pulses never reach the gates. Faster converters and first stages are needed.

Still open after the first cut: with mismatch the quadrature error reached 4.15 degrees, worst of 30 samples at
typical (sign-off run, limit 3). Switching mismatch on one group at a time in scratch runs of two
seeds puts most of it in the driver chains (1.7 to 2.1 ps), then the converters (0.6 to 1.5 ps), the NOR gates and the latches. Faster
converter outputs and first stages are the way on, at a cost in the logen power.

## Benches

- ngspice takes `<` and `>` inside `let` as redirection. The decks use `lt` and `gt`.
- Each analysis opens a plot of its own, and `let` vectors of an earlier plot are out of reach.
  Results that a later analysis needs travel as `set` variables.
- A one-point noise or AC vector can't be indexed with `[0]`. The decks take `mean()`.

# Closing the corners and drawing the core

The failures below were met while the receiver was brought to every corner and the core was
drawn. Figures that name a run folder come from `signoff sim` on 2026-12-20 with that folder as
its output, on the schematic unless they say extracted. The sign-off run is `signoff run
signoff/jujra.toml` of 2026-12-20, with the core extracted. Scratch decks are plain ngspice runs
that are not kept.

## LNA

- **The output followed the PMOS gate-source voltage.** With the PMOS a diode through Rf, the
  output sat at 0.29 V at slow_hot and 0.61 V at fast_cold, and the NMOS had no saturation
  margin at the slow corners. Rf now reaches the input through its own 2.4 pF DC block, a
  replica (1/52 of the PMOS) sets the PMOS current, and a slow loop on the NMOS gate holds the
  output at half the supply. The output is now 0.54 to 0.65 V, with at least 221 mV of margin on
  either device at the four corners (lna_loop, run g).
- **The first level loop drove the PMOS gate.** Its pair's tail sat at 0.07 V with its gates at
  mid-supply, so its loop gain fell from 2 at typical to 0.01 at slow_hot and the output sat at
  0.19 V (scratch deck, ss, 1.08 V, 85 C). The loop now drives the NMOS gate, where the output
  range of its amplifier fits.
- **The level loop was too fast.** A 6 uA mirrored tail put its crossing at 18 to 31 MHz with
  43 to 55 degrees of margin (scratch deck). A 200 kohm resistor tail of about 2 uA gives
  64 to 76 degrees at every corner and crossing.
- **Gain and noise fell behind the DC block.** The LNA gain fell 4 to 7% and the front noise
  estimate rose 0.4 dB (noise, run n1). The devices grew to 120 um and 130 um. The block in series
  with Rf at the PMOS gate instead raised the input capacitance to 600 fF and was dropped.
- **lna_loop printed no phase margin.** The Rf loop gain now peaks at 0.54 and never crosses
  unity (run t6), so the bench opens the level loop as well and prints the worst margin of both.

## TIA

- **The CMFB tail was in triode at slow_hot.** The tail and its diode are now wide enough for
  weak inversion, and the CMFB pair is 40/2 um for a lower threshold.
- **The TIA latched at slow_hot once the tail was widened.** The 5 um CMFB load diodes left the
  sense device in triode, and the outputs went to 0.92 V with the input pair off (scratch
  operating point). The diodes are now 20 um, so the sense side can take the whole tail.
- **The input common-mode window closed at slow_hot.** The sinks needed more than 0.343 V and the
  input tail less than 0.327 V. The sinks and their reference are three times wider, the sink
  degeneration drop is halved to 50 mV, and the input pair is 160 um.
- **The common-mode margin fell with the wider pair.** It dropped to 37.9 degrees at fast_cold
  (run t2). A 0.5 pF sense capacitor and 2 kohm of degeneration gave 49.7 degrees, but the
  degeneration drop then left -40.7 mV of common-mode error at ss with bcs passives, 1.08 V and
  85 C. The degeneration now sits between two split tails and carries no DC, which gives -25.3 mV
  there (doc/crossed_corners.md).

## Operating points

- **Fixed node sets were wrong at the slow corners, and a 10 Gohm shunt made typical fail.**
  The node sets now follow the supply (TIA outputs at 0.46 vdd, inputs 0.15 V below), the shunt
  is 1 Gohm, and the whole-receiver decks set the block rails and the LNA level node at
  fast_cold. tia_loop also sets its bias diodes, because an ideal current source into a diode
  that starts at 0 V sent Newton astray. No bench that these hints serve falls back to a
  transient operating point at the four corners (runs g, h, k, n3 and n4).
- **Node sets under the core went missing once it was drawn.** A drawn core is simulated flat,
  so xrx.xcore.xtia_i.tail becomes xrx.xcore.xtia_i_tail, and ngspice only warns about a node set
  on a node that is not there. The hints now sit on nets at the top of the core (its inputs and
  outputs), and tia_loop reads the open copies of the TIA from the core's schematic.

## LO generator

- **The LO chain stopped at the slow corners.** At slow_cold and 3.5 GHz the self-biased first
  inverter behind each converter swung only 0.3 to 0.75 V and the pulses never reached the
  gates, because a stage that works around its own trip point is 5 to 10 times slower at ss and
  -20 C than at typical. The latch outputs now go through a differential buffer to four copies of
  one phase cell. In each cell three converter stages couple the phase onto their NMOS and PMOS
  gates through separate cap_cmim, and each gate is biased one threshold from its own rail by a
  diode that carries the converter's current density. Neither device then sits near an
  inverter's trip point, and the gates swing rail to rail at every corner. The narrowest pulse at
  the gates is now 24.6% at slow_hot and the receiver converts at 3.5 GHz at every corner (the
  sign-off run).
- **The gain still falls with frequency at the slow corners.** The sign-off run gives 32.05 and
  31.92 dB at 1.75 GHz but 29.03 and 26.66 dB at 3.5 GHz at slow_hot and slow_cold. Two causes
  are likely, and no run has separated them yet: the pulses at the gates are 25 to 31% wide at
  3.5 GHz, so adjacent I and Q switches overlap and share the RF current, and the drawn core puts
  72 fF on each RF input and 133 to 145 fF on each TIA input against the 30 fF and 15 fF that the
  schematic estimated. This is the second recorded attempt
  at gain_3g5 at the slow corners, after the doubled hold pairs of the first cut. The third
  is in the second pass below.
- **A cross-coupled converter driven at the latch levels was too slow.** At typical its output
  rose 75 ps late and reached only 0.89 V, because the off-side NMOS stays on at the latch low
  level and fights the PMOS (scratch deck). The old mirror-load converter behind plain inverters
  spread the duty cycle from 20% to 92% at slow_cold. Both gave way to the split-bias coupled
  stages.
- **Coupled stages fed straight from the latches came out 41 to 59% high.** A coupled stage
  switches at the mean of its input, and the latch outputs carry common-mode ripple. A
  differential buffer after each latch answers to the difference alone.
- **The shared converter bias oscillated.** With 150 fF on the bias nodes and twelve gate
  resistors, vbn and vbp rang with a period of about 5 ns at slow_hot. The bias nodes now carry
  600 fF and their diodes 150 uA.
- **Output devices split into four instances lost the pulses at slow_hot.** Their extra
  diffusion capacitance held the pulse gate's output to 0.48 V. The kit draws the length
  mismatch once per instance, but the threshold mismatch, which scales with the gate area,
  dominates, so each device is one multi-finger instance.
- **The quadrature bench took 218 s a run.** It now starts the latches 0.1 V apart about their
  mean, runs six LO periods from 6 ns at 128 points a period, and reads the fundamentals from a
  grid of 1024 points a period, because 128 points let the edge harmonics alias into the
  fundamental by about 0.06 degrees. A run takes 38 to 56 s in the sign-off run.
- **The loopback buffer stays stuck at the slow corners.** The tap that drives lo_ref is small,
  so at slow_hot lo_ref is high about 70% of the time, the loopback's enable gate never opens
  and its buffer stays high (scratch probe). The sign-off run gives steps 1 to 4 at -68.7 to
  -95.0 dBV at slow_hot. A larger tap (6/3 um, then 16/8 um) gave -57.6 to -70.1 dBV at slow_hot
  and -55.7 to -70.1 dBV at typical in runs of the loopback bench alone, but it was not run at
  slow_cold or fast_cold, nor through the sign-off, and it adds to logen's power, which already
  leaves the receiver 0.13 mW under its limit. It was not put into the design then; the second
  pass below does.
- **logen draws more than its budget.** The phase cells' output stages are sized for the gate
  charge at ss, 1.08 V and -20 C, and logen draws 21.5 mW at typical and 3 GHz against the
  plan's 15 mW, which leaves the receiver at 35.87 mW against its 36 mW limit.

## Drawn core

- **pSD.i and pSD.j (380 errors).** With gate contacts at one end only, the guard ring's implant
  came 0.22 um from the far end of every gate. The gates are now contacted at both ends.
- **M2.b, M2.d, M3.d and M1.b.** The generator's metal2 over the fingers of the 0.5 um PMOS ended
  0.105 um from the gate pads, the heads of the 0.5 um rppd were too small, and single-finger
  drain bars were short. Vias over 80% of each finger, 0.5 um head pads and longer bars cleared
  them, and the new bottom gate contacts were joined by bars.
- **LVS gave the switches 30 um instead of 35 um.** Tcl divided the total width by the finger
  count in integers. The script now divides in floating point.
- **rfp and rfn were loaded unequally.** rfn's track ran beside sum_ip across the whole quad
  (63.7 fF against 72.3 fF). The lane order is now sum_ip, rfp, rfn, sum_in, which gives 72.5 and
  72.6 fF.
- **The receiver ran 2.5 to 5 times slower on the extracted core.** Magic extracts every finger
  as a device of its own, 560 in all, and each is a PSP instance. A whole-receiver run at
  slow_hot and 1.75 GHz took 492 s against about 100 s on the schematic. layout/merge_fingers.py
  now merges the fingers of each device (same gate, bulk, length and diffusion nets) with their
  junction areas summed, and the receiver simulates that netlist, which signoff holds to the
  schematic by LVS. The same run took 192 s and its gain moved from 32.07 to 32.05 dB.

# Settled gain, the loopback and the slow corners

The failures below were met in a second pass over the corners. Figures that name a scratch copy
come from `signoff sim` on 2026-12-20 in a copy of the project with the one change named, which
is not kept; the extracted core unless they say schematic. The sign-off run is `signoff run
signoff/jujra.toml` of 2026-12-20 on the design as committed with these notes.

## Benches

- **The gain windows were shorter than the receiver's settling.** A copy of the rx deck with
  75 ns windows that wrote out the I and Q outputs showed the vector still moving 25 ns after
  the tone started. It approaches its final value with a tail of about 17 ns at slow_hot and
  about 8 ns at typical, and turns by about 10 degrees on the way. The 25 ns window read the gain
  2.8 dB low at slow_hot and 3.5 GHz (29.46 against 32.24 dB) and 1.6 dB low at typical (31.93
  against 33.57 dB). The tone windows of rx and noise are now 100 ns. The loopback deck at first
  ran one 380 ns transient (a 100 ns tone window and 60 ns a step), over the plan's 170 ns for a
  whole-receiver transient; it now runs three: the offset and the tone, then steps 1 and 2, then
  steps 3 and 4, with 90 ns for the first step of a pair, which starts from the loopback off, and
  60 ns for the second, which starts from twice its own level.
- **The tail comes with the balun's output resistance.** With an ideal 25% LO at typical and
  1.75 GHz, the vector 25 ns after the tone start was 7.4% short of its final value. With the
  balun replaced by an ideal transconductance with 0.2 pF a side it was 2% short, and with an
  ideal LNA in front of the real balun one channel was 11% short. Ten times larger or smaller
  bias RCs in the balun (the load gate caps, the CS gate resistor, the CG and sink gate caps)
  moved nothing. Half the Miller capacitance in the TIAs (schematic) took it from 5.8% to 2.6%
  with the same final value. This points to the balun's output resistance, seen through the
  mixer at baseband, taking a share of the current wherever the TIA's loop gain is low, with the
  tail following the TIA's loop; no run measured that share directly. Half the Miller caps left the common-mode loop 16.7 degrees of margin
  at fast_cold (tia_loop on that copy), so they stay; the benches wait for the tail instead, and
  the tester's hold time has to cover it.

## Loopback

- **The loopback buffer still stopped at the slow corners.** The tap's first stage (6/3 um) now
  sits in every phase cell, so that the four phases carry the same load, and a second stage
  (16/8 um) for phase 0 alone drives lo_ref. The three other taps carry a 41 fF cap, the
  switching charge of that stage's gates in a scratch deck. lo_ref then swung rail to rail at
  every corner, but the buffer's output (drive) was high 75 to 78% of each period at the slow
  corners, because the NAND's 4 um pull-up charged the buffer's gates too slowly, and the steps
  at the pad were 3 to 4 dB below typical. A stronger NAND pull-down made it worse (drive high
  90% of the period at slow_hot). The NAND pull-up on lo_ref is now 12 um, its stack 8 um and the
  buffer's NMOS 10 um: drive is high 51% (typical) to 55% (slow_hot) of the period, and step 1
  reaches the pad at 2.01 to 2.06 mV at the four corners (scratch copies with the pad written
  out). The levels measured through the receiver then follow the pad, once the step windows are
  long enough for the settling above.

## Gain at 3.5 GHz at slow_cold

This is the third recorded attempt at gain_3g5, after the doubled hold pairs of the first cut and
the LO chain redesign. With the settled windows the receiver met every gain row except 3.5 GHz
at slow_cold, at 27.56 dB.

- **The LO at slow_cold is slow.** The phase edges at slow_cold and 3.5 GHz take 50 to 70 ps,
  against a 71 ps pulse, and the gate pulses above the switch threshold are about 36% wide with
  11% overlap between I and Q (gate waveforms of a copy of the quadrature deck). An ideal 25% LO
  with 20 ps edges gave 31.52 dB settled; with 25 ns windows it gave 29.41 dB, 29.04 dB at 30%
  width and 29.13 dB with 50 ps edges. So the LO costs about 4 dB there, and neither width nor
  edge time alone explains it.
- **Narrower pulses lost their height.** A 20 um pulse gate stack in place of 28 um gave 22.5%
  pulses at slow_cold, but their top fell from 1.47 to 1.56 V to 1.21 to 1.32 V at the gates and
  the gain fell to 21.2 dB. A 20 um phase driver NMOS in place of 13 um gave 7.6 dB. Both were
  dropped.
- **A higher gate bias opens the off switches at slow_hot.** 20 kohm in place of 14 kohm for the
  gate bias resistor (0.15 V more) with a 2.7 kohm Rf gave 30.61 dB at slow_cold, but the core's
  TIA bandwidth fell to 17.6 MHz at slow_hot (core configuration on that copy), where the off
  switches of the frozen phase then conduct. The gate bias stays at 14 kohm.
- **Rf carries the gain.** Rf of 2.7 kohm gave 29.10 dB and 3.1 kohm 30.59 dB at slow_cold, with
  Cf cut to 1.71 pF so that RfCf stays 5.3 ns. Rf is now 3.1 kohm. The sign-off run gives
  30.44 dB at slow_cold and 3.5 GHz, 24.6 MHz of TIA bandwidth and 0.40 dB of compression at
  slow_hot. The TIA inputs sit 50 mV lower than before (0.2 V across Rf from the level-shift
  sinks), 0.255 V at slow_hot (doc/dc_levels.md).
- **The crossings with bcs passives miss.** At 1.08 V and 85 C with bcs passives the gain at
  3.5 GHz is 29.86 dB (ff) and 28.09 dB (ss), and the pulses at ss reach only 0.98 to 1.18 V at
  the gates, 19.95% wide (doc/crossed_corners.md). These are open.

## Settling, model and test mode

- **The settling tail is longer than first seen.** A deck that holds loopback step 1 for 240 ns
  and reads it every 10 ns (bench/settling.sp, `make settling`, runs/settling.md) gives 110 ns
  to settle within 0.1 dB at slow_hot, 70 ns at typical and slow_cold and 40 ns at fast_cold.
  From the reads at 60 and 100 ns the tail's time constant is about 22 ns at slow_hot and 12 ns
  at typical, against the 17 ns estimated from the earlier 75 ns windows. The loopback bench's
  90 ns window therefore reads step 1 about 0.26 dB short at slow_hot, and the rx bench's 100 ns
  window reads the gain about 0.15 dB short there. The 40 ns that the plan allowed for the
  tester's holds is not enough: the least hold_count comes from the settling record (12 at
  100 MHz). The tail is not designed out. The model bench's core run (balun, core and logen)
  shows it too, so it does not need the LNA, but which loop sets it was not found.
- **The model's conversion is flat across the band.** The model bench measures the core's
  conversion at 3 GHz alone and carries it to 1.75 and 3.5 GHz through the front end's AC
  sweep. Its 3 GHz gain agrees with the whole receiver within 0.25 dB at every corner, but at
  3.5 GHz and slow_cold it reads 34.03 dB against the receiver's 30.44 dB, where the slow LO
  edges cost gain that a 3 GHz core run does not see. Two more core runs a corner would mend it,
  and the CPU budget has no room for them now. It is open in signoff/pending.
- **A fault on the model bench cost a second model bench.** signoff reruns a fault's row at
  every corner, and the model bench takes 165 to 290 s a corner, so a model_s11 fault on it
  would have added about 14 CPU minutes and taken the sign-off over 120. The model's input
  reflection depends on the front end's AC sweep alone, so the row model_s11 now reads a short
  bench (model_input) that fits only the reflection and runs it on the model, in 2 to 9 s a
  corner.
- **The model's noise swamps a single strobe.** At typical the model gives about 0.8 mV rms on I
  at the full TIA bandwidth, 0.4 dB rms at step 4, so one sample cannot resolve the sequencer
  bench's 0.1 dB settling check. The bench subtracts a second copy of the model with the same
  seed and no step, which carries the same noise. The datasheet asks the tester to filter or
  average for the same reason.
- **vlnggen names its library after the last .v source.** With .sv sources it wrote a file
  named .so, so scripts/tester.py renames it. ngspice also lowers trtol to 1 when XSPICE
  devices are in a deck, so the tester's transient takes finer steps than the loopback bench.
- **The sign-off ran over its CPU budget.** With the model bench and the flow added, CI on a
  clean clone of commit db6c924 took 125.9 CPU minutes (23.6 minutes of wall time), against
  the 120 allowed. With all eight cores busy the runs slowed each other down: the rx runs took
  2891 s in all there, and 2610 s in a sign-off run of the same tree at five runs a time. The noise bench and
  the model bench's receiver run now read the conversion
  vector from a 50 ns tone window, extrapolating the slow tail from three reads 10 ns apart
  (both without the 20 ns lead-in). On the transistors at the four corners the noise figure
  moved by at most 0.04 dB, and the conversion gain came out 0.03 to 0.20 dB above the
  100 ns window's, which was the share of the tail still unsettled (noise bench on a copy of the
  tree). Two other cuts were tried and dropped: a 10 ns lead-in in the rx bench read the gain
  at 3.5 GHz and slow_cold 0.18 dB higher (30.62 against 30.44 dB), because the offset had not
  settled by the end of its off window, and ngspice's trtol of 10 in place of 7 read it 0.73 dB
  higher (31.17 dB). CI at six runs a time (commit 509cbfc) then took 129.0 CPU minutes and
  28.9 minutes of wall time: the noise and model benches fell from 704 and 891 s to 406 and
  760 s, but the rx and loopback runs took 3039 and 2607 s against 2891 and 2242 s, so the
  same decks vary by about 15% from run to run on this machine. Six at a time bought nothing
  measurable, brought the wall time near the 30 minutes, and would stretch each run's wall time
  threefold on a 2-core machine, so the sign-off runs at signoff's default again. CI of commit
  2f69458 then took 120.6 CPU minutes and 24.3 minutes, and of 0564722 115.0 and 23.2 minutes.
  The budget is open in signoff/pending.
- **The gain at 3.5 GHz and slow_cold moves with ngspice's tolerances.** The sign-off's
  settings (reltol 1e-3, gear, trtol 7) read 30.44 dB there. The same rx run read 32.93 dB with
  reltol 1e-4 (391 s against 117 s), 32.73 dB with trtol 3 and 31.17 dB with trtol 10 (one
  `signoff sim` run each on a copy of the tree). So the row has more margin than the sign-off
  shows, and the earlier attempts at it partly chased an integration error. The tighter setting
  costs about three times the CPU time, so the sign-off keeps its own, which read the lowest
  value of the four. No other corner or row was rerun at the tighter setting.

## LO generator, step 4

Every figure in this section is from the quadrature bench (`signoff sim signoff/jujra.toml
quadrature`, LO generator on its schematic, core extracted, no mismatch) of 2026-12-20, or from
a plain ngspice copy of that deck with internal nodes saved (scratch deck). On-times are read at
the switch turn-on level that the bench now finds on its replica switch (0.84 V at typical).

- **A lower switch gate bias cost the gain at slow_cold.** With lo_bias at 0.79 V the gate low
  sits only 0.19 V under the turn-on level at typical, so the slow end of each edge counts as on
  time, and the pulses are on for 37.1 to 37.9% against a 30.6% midpoint width. XRlo_bias at 7.3
  kohm in place of 14 kohm put lo_bias at 0.63 V and the gate high at 1.40 V, and the on-time
  fell to 33.1 to 33.7% (typical). The receiver's gain at 3.5 GHz and slow_cold then fell from
  30.44 to 29.13 dB (rx bench, slow_cold, extracted core), under the 30 dB row, because the
  switches lost 0.2 V of overdrive where the threshold is highest. lo_bias is back at 14 kohm.
  The figures of the next entries were taken with the lower bias and gate resistors of 5 kohm.
- **Plain inverters behind one or two converter stages lost the duty cycle.** A redesign with a
  single split-bias converter and three DC-coupled inverters per phase ran at typical, but at
  slow_cold the duty cycle moved at every stage (47, 55, 37 and 75%) and no pulse formed
  (scratch deck, slow_cold). With two converter stages and the old driver, gate and output
  stages, the phases held 53% at typical but fell to 45% at slow_cold, so the pulse width (the
  phase duty cycle less 25%) ran from 31% to nothing. Cross-coupled inverters between opposite
  phases (8/20 um) did not pull the crossings together at slow_cold. The AC-coupled converter
  stages are what keep the duty cycle near 50% at every corner, so all three stay.
- **Ending the pulse on the next phase, one stage early, cost a whole gate delay.** Forming
  each pulse from the rising edges of its own phase and the next one needs the next phase
  inverted, and the only complement at the same depth is the opposite chain's falling edge. A
  pulse taken from the next phase one inverter earlier was short by that inverter's delay, 41
  ps at fanout 3 at typical, and came out near 10% (scratch deck, typical). Like edges need a
  differential chain whose two outputs cross at one instant.
- **Converter gates biased below threshold gave too little gain.** With the bias diodes at 6
  uA/um the converter output was a slow 0.47 to 1.17 V sine at typical and the next inverter
  never switched (scratch deck). The present three stages at a third of their bias density
  stopped at typical too. At two thirds of the density, with 100 ohm latch tails, the charge a
  cycle fell by 0.2 pC at typical, but the chain stopped at slow_hot.
- **A 300 uA buffer lost the swing at slow_cold.** With 1.5 kohm loads the buffered phases swung
  0.3 V at slow_cold and the converters behind them lost the pulses (scratch deck). The buffers
  stay at 500 uA.
- **Less driver skew narrowed the slow_hot pulse below 20%.** XMdn at 16 um put the on-time at
  29.9 to 30.6% at typical, 26.7 to 30.2% at slow_cold and 27.2 to 27.4% at fast_cold, but the
  narrowest pulse at the midpoint fell to 17.6% at slow_hot, where the output stage no longer
  reaches full swing in a 70 ps pulse. XMdn is back at 13 um (24.4% at slow_hot).
- **The bench understates the crossings with bcs passives.** It feeds logen a fixed 50 uA, while
  the constant-gm reference gives about 1.5 times that with bcs resistors. At ss_bcs_hot the
  bench gives gate highs of 0.87 to 1.02 V and a 19.5% narrowest pulse, but a scratch copy fed
  with 75 uA gives 1.31 V and 25%. Feeding logen from the bias block in the bench would make
  those rows follow the receiver.

The charge a cycle at typical and 3.5 GHz (quadrature bench, typical) is 0.76 pC in the
divider, 0.30 pC in the buffers, 1.23 pC in the converters, 2.94 pC in the drivers, pulse gates
and switch gates, and 0.35 pC in the lo_ref tap and buffer, 23.4 mW in all. The converters'
share is almost all their class-AB idle current, and the drive share is set by rendering a 70
ps pulse into the switch gates at slow_hot. The 13 mW budget needs a chain whose width does not
depend on the rise and fall balance of single-ended stages, so that the output stages can be
sized for the charge alone.

The LO generator stays as it was, with rail straps added for the bench. The quadrature bench
gives the on-times below at the turn-on level (no mismatch, 2026-12-20). At slow_hot one gate's
low level sits within a few millivolts of the turn-on level, so that switch is on for 96.8% of
the period.

| Corner | Turn-on level (V) | On-time, narrowest and widest (%) | Midpoint width (%) | Gate high (V) |
|---|---|---|---|---|
| typ | 0.839 | 37.2, 37.7 | 30.6 | 1.58 to 1.59 |
| slow_hot | 0.759 | 36.4, 96.8 | 24.2 | 1.21 to 1.50 |
| slow_cold | 0.812 | 39.6, 43.1 | 29.6 | 1.46 to 1.55 |
| fast_cold | 0.908 | 31.6, 31.7 | 28.8 | 1.59 |
| ff_low_hot | 0.715 | 38.2, 38.6 | 30.1 | 1.38 to 1.39 |
| ss_bcs_hot | 0.803 | 20.8, 30.0 | 19.7 | 0.97 to 1.17 |

# Settling tail

The failures below were met while the receiver's slow settling was traced and removed. Scratch
decks are plain ngspice runs at slow_hot and 3 GHz in build/scratch of the settling branch on
2026-12-20, which are not kept. They drive the balun, the core or the TIA inputs directly, with
an ideal 25% LO (20 ps edges, 0 to vdd into the core's LO ports) in place of logen, and read the
I/Q vector over 1 ns at each time after the step. "Extracted" is the core as drawn before this
change; "schematic" is spice/core.spice. Figures that name a bench come from `signoff sim` of that
bench on the same date, with the core extracted unless they say schematic.

## Where the tail comes from

- **The LNA is not needed for it.** The balun and the extracted core behind a 50 ohm source
  at the LNA's output level, with the ideal LO, rose to 61%, 78% and 88% of the final vector
  20, 30 and 40 ns after the tone started, with a time constant of about 18 ns and 75 ns to
  0.1 dB. The LNA's level loop (5.5 MHz crossing at slow_hot, lna_loop) plays no part in it.
- **The balun adds to it only through its output capacitance.** An ideal RF current into the
  mixer in place of the balun left a 13 ns time constant, and 0.5 pF more on each RF port
  stretched it to 21.5 ns with 2 dB less vector. The balun's bias RCs had moved nothing
  (earlier note), so its drain capacitance, about 0.3 pF a side by this scale, is its share.
- **The tail needs the mixer to switch.** A 10 uA baseband current step into the I TIA inputs
  settled within 0.1 dB in 20 to 30 ns with the switches held off (5 ns time constant, 1.35%
  overshoot), but with the LO running it took 55 ns with a 13.5 ns time constant, turned by up
  to 6 degrees, and came out 8% short of the held-off level. With the gates driven straight by
  ideal pulses, past the coupling caps and lo_bias, the time constant was 11.3 ns, so the gate
  bias network adds a little and is not the cause.
- **The mixer carries charge from each TIA input to the next.** Each LO period the RF port
  capacitance (switch junctions and channel charge, the drawn RF wiring and the balun's output)
  is charged from one input and dumped into the next in the order I+, Q+, I-, Q-. At baseband
  this is a complex conductance of 2 f_LO C (1 - j) on each half circuit, a shunt with a
  quadrature part that couples I into Q. The 8% loss and the 4.6 degree turn at DC give
  1.27 - 1.31j mS (schematic core), about 0.22 pF of RF port capacitance.
- **The TIA input impedance is too high against that shunt.** An AC run of the TIA with the
  switches off (schematic) gave 66.6 ohm per input at DC, 226 ohm at 10 MHz and 472 ohm at
  30 MHz. The input pair had only 0.125 V across it at slow_hot, with 0.26 mS of output
  conductance against 2.03 mS of transconductance, so the op amp's DC gain was about 46. The
  signal current shared with the shunt over 3 to 50 MHz returns through the TIA's own loop,
  which is the tail. It grows with Rf (the 3.1 kohm of the second pass), with f_LO and with
  any overlap of the I and Q pulses.
- **The common-mode loop plays a small part.** With the differential loop and the sinks fixed,
  12 kohm of CMFB degeneration in place of 6 kohm moved the step of the schematic TIA by at
  most 1.4% of the vector, and the cross-coupled compensation below, which leaves the
  common-mode loop as it was, settled like a plain halving of the Miller caps.

## The fix

- **Half Miller caps alone cost the common-mode margin.** They took the step of the schematic
  TIA from 23.5%, 9.1% and 3.3% short at 20, 30 and 40 ns to 14.5%, 4.8% and 1.7%, but left
  14.5 degrees of common-mode margin at fast_cold (tia_loop, schematic). A CMFB degeneration of
  7.2 kohm in place of 2 kohm restored 46.6 degrees, but the common-mode error at fast_cold grew
  from 22 to 59.5 mV (startup, schematic), past the bench's 50 mV. It was dropped.
- **Cross-coupled Miller caps.** Each Miller cap is now 1.125 pF to its own output and 0.375 pF
  to the other. The differential loop sees 0.75 pF and the common-mode loop 1.5 pF as before.
  Cin is doubled to 4 pF differential to hold the differential margin. With Cin doubled alone
  the AC run of the held-off TIA predicted a 7% overshoot.
- **The level-shift sinks are cut from 65 to 40 uA.** The TIA inputs rise by 25 uA times Rf,
  about 80 mV, the input pair has 0.185 V across it at slow_hot, and its output conductance falls to 0.094 mS.
  The input impedance at DC fell from 66.6 to 30.6 ohm and the DC loss into the shunt from 8.3%
  to 4%. Sinks of 25 uA gained a little more but left XMtail at the edge of saturation at
  slow_cold (0.174 V against a VDSAT of 0.182 V) and were not kept.
- **The result on the scratch decks.** The baseband step of the schematic TIA is 6.8%, 1.0%
  and 0.1% short at 20, 30 and 40 ns, with a 6.2 ns time constant and 1.1% (0.1 dB) more
  vector. The LNA, the balun, the drawn core and the loopback coupler with the ideal LO settled
  within 0.1 dB 45 ns after loopback step 1 started.
- **Loops and rows.** tia_loop gives 59.6 to 65.0 degrees differential and 52.6 to 63.2
  degrees common-mode margin and 32.3 to 52.8 MHz of bandwidth at the four corners, and 54.5
  and 51.6 degrees at the worst of ff and ss with bcs passives at 1.08 V and 85 C (scratch
  configuration). The common-mode error is -11.8 to 24.4 mV at the four corners and -23.4 and
  2.5 mV at those crossings (startup). The core configuration passes with 32.2 MHz of core
  bandwidth at slow_hot and 0.04 dB of peaking.
- **The planted TIA fault had to change.** With the cross caps, one Miller cap left out still
  gave 62.7 to 75.2 degrees (tia_loop on a copy with the old fault, schematic), so the fault no
  longer failed its row. The fault now draws the cross caps at the same-side size, which
  cancels the differential compensation and gives 22.6 to 29.1 degrees.
- **The whole receiver.** `make settling` (runs/settling.md, the bench settling of
  bench/records.toml at the four corners, extracted core) gives 40 ns to settle within 0.1 dB
  at typical, 70 ns at slow_hot, 50 ns at slow_cold and 30 ns at fast_cold, against 70, 110, 70
  and 40 ns before. The same runs read the gain at 3 GHz as 36.54, 35.36, 34.38 and 36.95 dB.
  The rx bench at slow_hot and 3 GHz gives 35.35 dB, 0.23 dB of compression (0.40 dB before)
  and 27.46 mW, and the noise bench at slow_hot 9.23 dB (9.44 dB before). At 3.5 GHz the rx
  bench gives 30.29 dB at slow_cold (30.44 dB in the sign-off run) and 34.33 dB at ff with bcs
  passives, 1.08 V and 85 C, where the crossed-corner table had 29.86 dB. The loss at slow_cold
  is likely the switches' smaller overdrive now that the TIA inputs sit higher, and was not
  separated from the integration error noted in the second pass.

## Still open

- **slow_hot and slow_cold settle in 70 and 50 ns, not 40.** The scratch deck with the ideal
  LO settled in 45 ns at slow_hot, and the same deck with 30% pulses, which overlap adjacent
  phases by 2.5% of the period at each edge, took 57.5 ns with a 13 ns time constant against
  10 ns. During an overlap an I and a Q switch join their TIA inputs through the RF port, which
  adds a resistive path to the charge circulation above. The rest of the tail therefore lies in
  the LO's pulse width and edges at the slow corners, and in the RF port capacitance of the
  switches. Pulses of at most 25% at the switches' turn-on level, narrower switches and a
  balun with less drain capacitance would each shorten it. On the TIA side, a differential
  Miller share of 0.5 pF with 6 pF of Cin gave a faster step but only 50.2 degrees at fast_cold
  (tia_loop, schematic), too close to 45 for the crossings.

# Convergence, crossing and CPU records

The entries below were met while building `make convergence`, `make crossings` and
scripts/cpu_table.py. Their runs are `signoff sim` on 2026-12-20 through the records' scratch
configurations, on the netlists of commit 7c05f3a with the core extracted and every other block
on its schematic, unless an entry says otherwise.

- **The dc bench cannot simulate the extracted core.** At ff_low_hot it stopped with `RHS
  "v(xrx.xcore.xtia_i.tail)" invalid` (dc, ff_low_hot, extracted core), because it probes the
  TIAs' inner nets by their schematic names, which the extraction renames. The crossing record
  runs dc with `--schematic`, as scripts/dc_table.py does.
- **signoff sim exits 1 on a missed row.** The first crossing record took the quadrature run at
  ss_bcs_hot for a failed run, although its log was complete and its narrowest pulse read
  19.95% against the project's 20% (quadrature, ss_bcs_hot, no mismatch). A run now counts as
  failed only when it leaves no log, an ngspice error or no row line, or times out.
- **tia_loop prints each figure once per TIA.** The first crossing record refused its two values
  of phase_margin_deg, cm_phase_margin_deg and bandwidth_mhz. Every value printed under a name
  is now held to the row, as signoff holds it, and the record shows the worst.
- **ngspice restarts its analysis time at every reset.** The noise deck at slow_cold and reltol
  1e-5 printed 7.6 s of analysis time for a run of 873 CPU seconds (noise, slow_cold), because it
  resets the circuit before its .noise runs. The rx deck at 3 GHz, loopback, s11, core_ac and the
  model's front-end deck reset too, so their printed time covers only the last part of the run.
  The CPU table times a deck that resets by the wall clock from its start to the end of its log,
  and the records take each run's CPU time from its whole process tree.
- **The quadrature bench prints no on_min_pct or on_max_pct yet.** Every crossing therefore
  fails the crossing record on those two figures until the LO generator's bench prints them.
- **The sign-off's reltol reads the gain at 3.5 GHz and slow_cold 2.4 dB low.** rx at 3.5 GHz
  and slow_cold gave 30.440, 32.931 and 32.836 dB at reltol 1e-3, 1e-4 and 1e-5 (279, 828 and
  1608 CPU seconds), so 1e-4 lies within 0.1 dB of 1e-5 and 1e-3 does not come within 0.2 dB.
  The same runs at slow_cold agree within 0.06 dB at every level for the noise estimate and the
  noise bench's conversion gain at 3 GHz (193, 448 and 873 s), the model bench's receiver run at
  3 GHz (180, 495 and 828 s), the quadrature error within 0.001 degree (47, 50 and 87 s), and
  startup read 1 at every level (runs/convergence.md). The record therefore supports reltol 1e-4 and not the
  sign-off's 1e-3. The error sits in the whole receiver at 3.5 GHz, where the LO edges are
  fastest against the 1/(30 frf) step limit. It is not mended here.
- **Both bcs crossings still miss the gain at 3.5 GHz.** rx at 3.5 GHz read 29.86 dB at
  ff_low_hot (381 CPU s) and 28.09 dB at ss_bcs_hot (284 s) at the sign-off's reltol, against the
  plan's 31 dB, as doc/crossed_corners.md gave them (runs/crossings.md). At ff_low_hot the gain
  read 29.94 dB at reltol 1e-4 (937 CPU s), so this miss is the design's and not the
  integration's. The convergence record takes that crossing's reltol 1e-3 run from the crossing
  record's folder, and its 1e-5 run was not made.

# Margin: benches, model and settings

The entries below were met while cutting the benches to the CPU budget, fitting the model to
the receiver's settling and choosing the sign-off's settings. Their runs are `signoff sim` on
2026-12-20 on the design with the cross-coupled TIA (extracted core, every other block on its
schematic) unless an entry says otherwise.

- **The bench windows cannot shrink to 40 ns without help.** The settling record gives 70 ns at
  slow_hot and 50 ns at slow_cold (runs/settling.md), so a 40 ns window would read the gain there
  short. The rx and loopback benches now read each level from three reads 10 ns apart at the
  end of a 40 ns window and extrapolate the remaining tail as geometric, as the noise bench and
  the model bench's receiver run already did, and print no figure where the tail shrinks by less
  than a fifth in 10 ns. The ratio of successive changes is taken along the last change, so a
  step that starts from another vector (step 1 after the tone, step 3 after step 4) is
  extrapolated as well as one that starts from the offset. On the ideal receiver with a 10 ns
  pole the extrapolated levels agree with a 1 ns pole within 0.03 dB (tests/test_benches.py).
- **The loopback bench ran 425 ns in three transients.** It now runs two under 170 ns: the
  offset, the tone for the gain and then step 1 (125 ns), and the offset with steps 4, 3 and 2 in
  turn (165 ns). Climbing from step 4 to step 2 starts each step from half its own level, where
  the old order started the second step of a pair from twice its level.
- **The model's couplers ran at 3.5 GHz.** Once the model bench ran the balun, core and logen at
  1.75, 3 and 3.5 GHz, the coupler deck read the last stimulus file, written for 3.5 GHz, and the
  model's loopback levels came out 7.2 dB below the committed typical corner file (model bench,
  typ). The bench now writes the 3 GHz stimulus again before the coupler run.
- **The model's band edges came from a 3 GHz core run.** The model bench now runs the balun,
  core and logen at 1.75, 3 and 3.5 GHz and takes the conversion at each frequency from its own
  run. At typical the model's gains at 1.75 and 3.5 GHz read 37.33 and 35.90 dB against the rx
  bench's 37.37 and 35.84 dB of the earlier design (model bench, typ, before the TIA change).
- **The model settled on the TIA's AC pole alone.** The model bench now fits a fast and a slow
  time constant and the slow one's share to the whole receiver's step response after the tone
  starts, read one LO period at a time, and the model settles through both in parallel. The
  sequencer bench runs the datasheet's least hold_count at 100 MHz a second time with the
  slowest corner's parameters.
- **The bias block starved logen in the quadrature bench.** The bench feeds logen and the core
  from fixed 50 uA references, which understate logen's current with bcs resistors, where the
  constant-gm reference gives about 1.5 times that. With the bias block in their place the LO
  died at slow_cold (gate highs of 0.56 to 1.08 V, no error or pulse width printed), and the
  worst quadrature error of the 30 samples at typical rose to 3.23 degrees, over the
  specification's 3 (a trial sign-off run in a clone of commit 9247b15, alongside other runs).
  The same bench with the fixed references gave 29.78% and 0.047 degree at slow_cold and 2.47
  degrees worst of 30 at typical (`signoff sim` through a scratch configuration). The receiver
  benches, which feed logen from the bias block, show the LO running at slow_cold (31.27 dB at
  3.5 GHz), so the cause lies in the bench's start or in the open LNA and balun outputs, and
  was not found. The bench keeps its fixed references.
- **The quadrature window starts before the gates settle.** The gate couplings of the switches
  settle with about 4 ns (10 kohm against 0.3 pF and the gate), and the bench reads six LO
  periods from 6 ns. A copy of the deck that read from 20 ns gave 31.91% for the narrowest pulse
  at the midpoint against 30.56%, on-times of 36.54 to 36.59% against 37.45 to 37.99%, a worst
  edge spacing of 0.05 ps against 0.96 ps, and an error of 0.085 against 0.099 degree (plain
  ngspice copy of the quadrature run, typ, 2026-12-20, 79 against 31 s of analysis). The error
  moves by far less than its limit, but the widths and on-times read at the 6 ns start carry
  about a point of start-up. It is open in signoff/pending.
- **The 3.5 GHz gain at slow_cold still moves with the tolerance.** On the design with the
  cross-coupled TIA, rx at 3.5 GHz and slow_cold read 31.27 dB at reltol 1e-3 (314 s of
  analysis), 32.91 dB with trtol 1 at reltol 1e-3 (753 s) and 33.00 dB at reltol 1e-4 (865 s),
  while the same deck at slow_cold's process and passives with 1.08 V and 85 C read 34.94, 35.01
  and 35.01 dB (three scratch configurations, one run each, alongside other runs). Either
  tighter setting takes a 3.5 GHz run past 8 CPU minutes and the sign-off far past its budget, so
  the sign-off keeps reltol 1e-3, which reads this gain 1.64 dB below its 32.91 dB at reltol 1e-5
  (runs/convergence.md). The figure is below the
  converged value, so the gain rows are met with the error on the safe side, but the figure does
  not count as converged; runs/convergence.md holds the record and signoff/pending the item.
- **The scratch configurations of the records ran rx twice.** A configuration that copies
  signoff/jujra.toml carries the ff crossing rows, whose own supply and temperature made
  `signoff sim` run rx and quadrature a second time at every scratch corner. The records now
  leave out the project's rows that are pinned to named corners.
- **The settling record's least hold_count was one cycle short.** The record holds a step from
  the loopback off and gives 70 ns at slow_hot, hold_count 8 at 100 MHz. In the test each step
  after the first starts from the step before, about twice its level, and the sequencer bench on
  the model with the slow_hot parameters strobed step 3 0.11 dB short of its settled level at
  hold_count 8 and every step within 0.06 dB at 9 (bench/sequencer.sh, 2026-12-20). The
  datasheet's least hold_count at 100 MHz is 9, and the bench runs it with the slowest corner's
  parameters.

# Margin: TIA compensation

The step tests below drive the balun, core and bias at slow_hot and 3 GHz with four ideal 25%
pulse trains (20 ps edges, 0 to vdd) on the core's LO ports, the core on its schematic, and read
the I/Q vector over each LO period after the tone starts (plain ngspice copies of the model
bench's core deck, 100 ns tone, 2026-12-21). The present compensation settled to 0.1 dB in 44.5
ns there.

- **More first-stage gain slowed the step.** First-stage loads, keep-alive sources and the CMFB
  diode at twice their length (and width) raised the TIA's low-frequency gain but settled in
  48.3 ns, with the final level 0.26 dB lower. The loop is limited by its unity-gain frequency,
  not its DC gain.
- **Less Cin did not help.** Half of Cin (1 pF a capacitor) settled in 46.1 ns.
- **A smaller differential Miller cap helped, at a cost in margin.** Both Miller caps at 0.7
  times their size settled in 37.8 ns, but the common-mode loop fell to 36.6 degrees at fast_cold
  (tia_loop, schematic), because it sees the sum of the two caps. Moving capacitance from the
  own-side to the cross-coupled cap keeps the common mode at 1.5 pF while the differential loop
  sees less: 0.525 pF settled in 38.4 ns, 0.375 pF in 35.3 ns. The larger step cost the most
  margin (47.1 degrees at fast_cold with the 1.0 um zero resistors).
- **The fix.** XCmiller is 1.0125 pF and XCcross 0.4875 pF, so the differential loop sees 0.525
  pF and the common-mode loop 1.5 pF, and XRzero is 1.6 um long, whose zero buys back the margin.
  The step settled in 38.7 ns. tia_loop on the extracted core gave phase margins of 58.7, 61.8,
  63.1 and 56.4 degrees and common-mode margins of 59.6, 63.1, 64.4 and 54.4 degrees at typ,
  slow_hot, slow_cold and fast_cold (2026-12-21), and at the eight crossings of
  doc/crossed_corners.md at least 53.7 and 52.6 degrees (ss_bcs_hot and ff_low_hot). `make core`
  passed (DRC, LVS, the core's row and its fault). The planted faults that name the Miller
  capacitor's side follow the new sizes, and with the cross caps drawn at the own-side size
  tia_loop read 26.8 to 33.2 degrees at the four corners.
- **With the LO generator the tail shrank but did not go.** The settling deck at slow_hot
  (`signoff sim bench/records.toml settling --corner slow_hot`, extracted core, 279 s of
  analysis, 2026-12-21) read the level 0.59, 0.26, 0.12 and 0.055 dB short of its final value at
  40, 50, 60 and 70 ns after the step, against 0.88, 0.42, 0.20 and 0.093 dB before, so it still
  settles in 70 ns on a 10 ns grid. The rest is the LO pulses' overlap at slow_hot.

# Model bench cut to the CPU budget

The entries below were met while cutting the model bench to the CPU budget. Their runs are
`signoff sim signoff/jujra.toml model --corner CORNER -j 1` on 2026-12-21 on commit 70f8b5e with
the bench changes of this section (extracted core, every other block on its schematic), one
thread a run while other runs shared the machine (load average 5 to 7 on 8 cores), unless an
entry says otherwise. The reference is the sign-off run of commit fd12c25 (2026-12-20), whose
netlists are the same.

- **The model bench ran 215 ns a corner in four transients.** Three core runs of 10 ns lead-in and
  40 ns tone and a receiver run of 25 ns and 40 ns took 864 s at fast_cold in the sign-off run. The
  core run is now one transient that starts the LO at 3 GHz, reads the offset at the end of an 8
  ns lead-in and then steps the LO and the tone to 1.75 and 3.5 GHz. Each tone in both decks is
  held only until its tail can be extrapolated. The deck pauses at checks (`stop when`, `resume`)
  from 16 ns and moves on once the last quarter of the tone time changed the output by at most
  tail_stop of the quarter before, or at 40 ns. tail_stop is 0.47 in the core run (three time
  constants of one pole) and 0.4 in the receiver run (3.7). A corner that settles slowly therefore
  keeps the 40 ns windows, and fast_cold runs 20, 16 and 24 ns tones and a 24 ns receiver tone.
- **The LO steps on a 4 ns grid.** The core run's checks fall on multiples of 4 ns, where the LO
  at 6, 3.5 and 7 GHz and the tones have all run whole periods, so the divider enters each
  frequency in the state that a fresh start from its initial condition reaches. At fast_cold the
  band-edge phases read within 0.3 degree of the separate runs. At slow_cold the difference of
  gates g0 and g180 at 1.75 GHz after the step has the fresh run's phase (-101.1 against -101.3
  degrees, model bench, slow_cold, 3.5 GHz before 1.75 GHz).
- **3.5 GHz at slow_cold has no settled value.** The divider does not divide cleanly at 7 GHz at
  slow_cold: in 4 ns windows of the sign-off run's fresh 3.5 GHz core run the fundamental of g0
  less g180 swings between 0.17 and 0.97 V. The conversion there wanders, and its model gain
  follows the window. It read 32.63 dB with a 2.93 dB extrapolated tail in the sign-off run, 23.28
  dB when 3.5 GHz followed 3 GHz, and 19.82 dB with a 7.17 dB tail when it came last (28 ns
  tone), against 31.27 dB from rx. The band now ends at 3.5 GHz so that no other tone starts
  from that state. The slow_cold corner file is not regenerated. The figure depends on the LO
  generator, whose redesign is in hand.
- **Magnitudes misread a turning vector.** The receiver deck extrapolated the tail from the ratio
  of the vector's sizes. With a 20 ns tone it read the fast_cold gain at 37.10 dB against 36.95
  dB in the sign-off run and pushed agreement_db to 0.12 dB (model bench, fast_cold), because the
  vector still turns while it settles. The deck now takes the complex ratio of the changes, as
  settled() does. On the sign-off run's receiver waveforms, tones of 40 down to 20 ns read the
  typical gain at 36.557 to 36.599 dB with the complex ratio and at 36.592 to 36.791 dB with the
  sizes (slow_hot 35.41 to 35.52 dB against 35.48 to 35.67 dB). At the 40 ns cap the complex ratio reads the gain 0.07 dB
  lower at slow_hot and slow_cold, and the fitted time constant 0.2 ns shorter.
- **The step fit needs more of the step than the gain.** With tail_stop 0.47 in the receiver run
  the fast_cold tone ended at 20 ns and the fitted time constant read 6.18 ns (5.98 ns with the
  complex ratio) against 5.84 ns, 0.65 ns more settling. At 0.4 the tone runs 24 ns and the fit
  reads 5.94 ns. The fit keeps the whole step from the tone's start to at least 3.7 time
  constants, one LO period a read.
- **The first fast_cold run refused a 16 ns tone.** tail_reads() compared a quarter of the tone,
  (28 - 12)/4 ns, with the 4 ns read, and the quarter came out below it in floating point (model
  bench, fast_cold, extracted core). The comparison now allows a part in a million.
- **The pauses print "simulation interrupted".** The model bench counted that line as an error.
  It now matches "interrupted due to error", as signoff does, and every figure still needs the
  deck's closing data lines.
- **The lead-ins are shorter.** The core run reads its offset at 8 ns (10 ns before). Between 8
  and 10 ns the offsets of the sign-off run's core runs still moved by 0.1 to 0.2 mV, which moves
  the 3 GHz gain by 0.03 dB at most. The receiver run reads its offset at 20 ns (25 ns before). At slow_cold the offset still
  moves by 0.3 mV between 20 and 25 ns, which reads the gain up to 0.05 dB high, and by 0.75 mV
  from 10 ns, so the window is not cut further. The band edges take the 3 GHz offset, which at
  slow_cold differed from their own by up to 0.7 mV.
- **The I/Q phase error is read earlier.** IQ_PHASE_ERROR_DEG comes from the gates at the end of
  the 3 GHz tone, 28 ns at fast_cold against 50 ns before, and reads 0.10 against 0.17 degree
  there.
- **receiver_settle_ns is gone.** It was the last read outside 0.1 dB within the tone, so it
  read the window at every corner but fast_cold, and now at every corner. The settling comes from
  runs/settling.md and the model's fit (model_settle_ns).
- **The rows hold within 0.07 dB of the sign-off run, and the settling fit within 0.2 ns.** The
  final runs (CPU in doc/verification.md) read:

  | Figure | typ | slow_hot | slow_cold | fast_cold |
  |---|---|---|---|---|
  | agreement_db | 0.070 (0.097) | 0.020 (0.085) | 0.143 (0.207) | 0.016 (0.027) |
  | gain_db | 36.501 (36.495) | 35.421 (35.394) | 34.510 (34.454) | 36.957 (36.927) |
  | s11_db | -12.130 (-12.130) | -10.609 (-10.609) | -11.266 (-11.266) | -13.189 (-13.189) |
  | iip3_dbm | -15.357 (-15.351) | -15.757 (-15.729) | -14.198 (-14.141) | -14.672 (-14.635) |
  | dynamic_range_db | 76.596 (76.591) | 74.998 (74.991) | 75.549 (75.564) | 76.884 (76.881) |
  | receiver_gain_db | 36.571 (36.592) | 35.441 (35.479) | 34.653 (34.661) | 36.973 (36.954) |
  | step_fast_ns | 9.31 (9.28) | 15.39 (15.21) | 10.84 (11.00) | 5.94 (5.84) |
  | model_settle_ns | 41.65 (41.49) | 68.85 (68.01) | 48.46 (49.20) | 26.57 (26.10) |

  The sign-off run's figures are in parentheses. Every fit has a single time constant, as
  before. model_settle_ns is 4.47 time constants, so it moves by 0.83 ns at slow_hot and 0.74 ns
  at slow_cold, within the 60 to 70 ns and 40 to 50 ns that runs/settling.md brackets. Apart
  from 3.5 GHz at slow_cold, the band-edge gains moved by 0.12 dB at most, the phases by 1.7
  degrees at most and the offsets by 0.16 mV at most. The corner files of typ, slow_hot and fast_cold under model/corners/ are
  regenerated from these runs, and the sequencer bench passes with them. The slow_cold file keeps
  the sign-off run's parameters because of its 3.5 GHz gain.

# Receiver benches and the CPU budget

The entries below were met while cutting the rx, loopback and noise benches to the CPU budget.
Their runs are on 2026-12-21 on the netlists of commit 70f8b5e (core extracted, every other block
on its schematic), alongside other work on the machine. Figures that name a bench come from
`signoff sim` of that bench with one thread. The two data runs are plain ngspice copies of the
sign-off run's loopback deck at slow_hot and fast_cold that write out the I and Q outputs: a
30 ns lead-in, then the tone and steps 1 to 4 in turn, 50 ns a window at slow_hot (280 ns,
599 CPU s) and 40 ns at fast_cold (230 ns, 1087 CPU s). They are not kept.

- **A tail ratio taken along the last change reads a turning tail with a bias that depends on
  the order.** In the data runs the remaining tail turned on the I/Q plane by about 10 degrees
  in 10 ns at slow_hot and 30 degrees at fast_cold. With the ratio taken along the last change,
  step 1 moved by 0.12 dB at slow_hot when the reads ended at 40 instead of 50 ns, and step 2 read
  -61.12 dBV after step 1 against -60.89 dBV in the sign-off run, where it follows step 3. The
  ratio is now the complex quotient of the last two changes. On the same data it reads every
  step change within 0.5% of its 50 ns value from windows of 22 ns with reads 5 ns apart, at both
  corners. It reads the slow_hot gain at 3 GHz about 0.1 dB below the old one.
- **A tone in the lead-in reads the gain high at slow_hot.** The first one-transient loopback
  deck ran the tone from the start, so that the largest level would take up the start-up, and
  read the offset last. At slow_hot it read the gain at 35.73 dB against 35.46 dB in the sign-off
  run and every step 0.41 to 0.50 dB low (loopback, slow_hot, 296 CPU s), while at fast_cold it
  agreed within 0.07 dB (loopback, fast_cold, 646 CPU s). The conversion only starts once the LO
  runs, and the tone's window still carried that start (tail ratio 0.77 in 5 ns). The decks now
  leave the first 30 ns without input and read the offset there.
- **The offset still moves 30 ns after the start at slow_hot.** In the slow_hot data run it
  peaked at 0.43 mV on I 12 ns after the start and was 0.17 and 0.06 mV on I and Q at 30 ns.
  The sign-off read it without extrapolation at 45 ns. The lead-in's offset is now extrapolated
  like every level. With a 28 ns lead-in and reads 5 ns apart its tail ratio was 0.75 to 0.76 at
  slow_hot and 3 GHz (loopback, noise and rx), close to the 0.8 at which every figure of the run
  is withheld. Reads 7 ns apart gave 0.66 at 3 GHz, but at 3.5 GHz, where the offset falls from
  2.2 mV at 12 ns almost linearly for 15 ns, they gave 0.92 and rx printed no gain (rx, slow_hot,
  3.5 GHz). The lead-in is now 30 ns with reads 6 ns apart, from 14 ns on, which gives 0.73 at
  3 GHz and 0.65 at 3.5 GHz (rx, slow_hot, 184 and 126 CPU s).
- **Step 1 at slow_hot reads 0.14 dB below the sign-off run.** With the 30 ns lead-in, step 1
  read -55.46 dBV against -55.32 dBV (loopback, slow_hot, 343 CPU s), and -55.40 dBV with a 28 ns
  lead-in. The slow_hot data run gives -55.47 dBV for the same level from 50 ns windows with the
  complex ratio, while its ratio along the last change moved that level by 0.12 dB between
  reads ending at 40 and at 50 ns. The difference therefore lies in the sign-off run's reading
  of step 1, not in the receiver, and the 30 ns lead-in is kept.
- **The ideal receiver refused its own settled tone at 1.75 GHz.** Each read ends on the first
  output point past its window, up to 15 ps late, so a settled level still moved by 0.06% from
  read to read, and the ratio of two such changes came out 0.9996 (tests/test_benches.py). The
  ratio is now taken as zero where the first two reads differ by less than 0.1% of the window's
  change, which leaves at most 0.04 dB of tail uncorrected.
- **The 3 GHz compression run repeated the lead-in.** With the offset read in the lead-in, a
  second transient for the -30 dBm tone took 58 ns again, and rx at 3 GHz and fast_cold took 526
  CPU s in two transients. The deck now pauses at the end of the small tone (`stop when`), sets
  the cosine and sine parts of a behavioural -30 dBm source from the measured vector, and
  resumes for a 22 ns window (rx, fast_cold, 3 GHz, 80 ns, 398 CPU s). Compression then read
  0.06 and 0.02 dB at fast_cold in two runs against 0.00 dB in the sign-off run, and 0.20 to
  0.23 dB against 0.25 dB at slow_hot in three runs whose offsets differed by tens of
  microvolts, so the large window reads up to 0.04 dB apart from run to run.
- **The one loopback run does not fit 8 CPU minutes at fast_cold.** fast_cold costs 4.5 to 5
  CPU seconds a simulated nanosecond on this machine (4.73 in the fast_cold data run), so 8
  minutes allow about 100 ns. The six levels need 146 to 148 ns with the windows that slow_hot
  needs, priced at 148 x 4.7 = 696 s. Runs with a 28 ns lead-in took 656 and 733 CPU s at
  fast_cold (loopback, fast_cold, lead-in reads 5 and 7 ns apart) and the final deck 768 s,
  against 1288 s for the two transients of the sign-off run. Windows of 18 to 20 ns read the
  slow_hot changes 0.5 to 1.2% off in the slow_hot data run, which is more than the rows can
  spare. The run stays over the limit until the cost of a nanosecond falls.

# Leaner LO generator

The entries below were met while the LO generator was cut down for power. Scratch decks are
plain ngspice copies of the quadrature run (`signoff sim`, 2026-12-21) with logen swapped and
internal nodes saved, or copies of the rx run at slow_cold and 3.5 GHz with internal nodes
saved. Each rx copy carries the extracted core and every other block on its schematic. Unless
an entry says otherwise, the quadrature copies feed logen the current that the bias block gives
at that corner (below), not the bench's fixed 50 uA.

- **The quadrature bench feeds logen more than the receiver does at slow_cold.** An operating
  point of spice/bias.spice into logen's reference diode gives 50.2 uA at typical, 49.5 uA at
  slow_hot, 32.9 uA at slow_cold, 52.8 uA at fast_cold, 69.7 uA at the ff crossing and 65.1 uA
  at the ss crossing with bcs passives (ngspice, 2026-12-21). Each converter's idle density
  follows that current, so at slow_cold the receiver's LO runs a third leaner than the bench's.
  With 32.9 uA a copy of the quadrature deck read from 20 ns gave pulses 33.5% wide with the
  present generator, and pulses that never passed 0.23 V with a cell whose converters drive the
  pulse gate directly. The bench keeps its fixed 50 uA, because its window at 6 ns comes before
  the LO settles at 32.9 uA, so slow_cold is judged on the rx bench.
- **The shared converter bias rang at slow_cold.** In the rx copy at slow_cold and 3.5 GHz, from
  15 ns on, phase 0's third converter stage moved between 48 and 53% duty cycle from one 2.5 ns
  sample to the next, and its pulse between none and 43% wide with peaks of 0.47 to 1.13 V, on
  the present generator, whose gain read 31.27 dB there. Quadrature copies with 32.9 uA and 100
  periods showed the same on the present generator at the rx bench's step limit (a period over
  30), and on the leaner one below at that limit and at a period over 128, so the ringing is the
  circuit's and not the integration's. It is a loop through the twelve gate resistors on each
  bias node and the duty cycle of the stages behind them. Gate resistors of 20 kohm in place of
  5 kohm made it slower and larger (duty 35 to 60% on the leaner generator, quadrature copy).
  With 3.75 pF on vbn and vbp in place of 600 fF the duty held within 49 to 52% and the pulses
  within 25 to 32% from 24 ns on, and the present generator with that change alone read 33.59
  dB (rx copy, slow_cold, 3.5 GHz), close to the 33.00 dB that reltol 1e-4 gave before. The
  ringing is therefore the likely reason that figure did not converge.
- **Pulse gates fed straight from the converters lost their pulses.** Without the phase driver
  the third converter stage drove a smaller pulse gate (NAND 4, 16 and 16/16 um, output
  inverter 28/20 um). At slow_hot and slow_cold the phases reached only 0.3 to 1.0 V with 50 ps
  edges, and the pulse gate output never fell below 0.26 V, so the pulses peaked at 0.3 to 0.4 V
  (quadrature copy, 50 uA, 1.08 V). A stronger NAND pull-down stretched the pulses past 50%,
  because its 8 um pull-up then ended them late. The margin between the two was under 2 um.
- **A NOR output stage was too slow.** A NOR of the opposite and the next phase driving the
  gate directly (PMOS 32/32 um in series, NMOS 8 um) loaded each phase with 80 um of gates, and
  the phases reached only 0.8 V at typical (quadrature copy, typical).
- **DC-coupled inverters after two converter stages stopped at slow_hot.** With the third
  converter stage replaced by two inverters, the first inverter swung only 0 to 0.59 V behind a
  second stage that reached 0.2 to 1.05 V, and no pulse formed (quadrature copy, slow_hot).
- **Dropping the first converter stage left too little overlap.** With the buffer loads raised
  to 1.3 kohm for a 0.65 V swing and the first stage removed, the phases came out at 49.5% and
  no pulse formed with a 6.5 or 8 um driver NMOS; at 5 um the phase lows stayed at 0.2 to 0.3 V
  (quadrature copies, slow_hot at 50 uA and slow_cold at 32.9 uA read from 20 ns).
- **A leaner drive needs the stiffer bias.** With the driver at 24/8 um, the NAND at 4, 16 and
  16/16 um and the output inverter at 32/20 um, the rx copy at slow_cold and 3.5 GHz read about
  22 dB and never settled, because the ringing above took whole pulses away. With the 3.75 pF
  bias caps, a 20/6 um driver read 32.62 dB and an 18/5.5 um driver with a 14 um NAND and a
  28/18 um output inverter 31.18 dB (rx copies, slow_cold, 3.5 GHz). The first is kept.
- **A third less converter bias stopped slow_hot.** With XMgn_src and XMgp_snk at 100 uA and the
  stiffer bias, the pulses at slow_hot peaked at 0.57 V (quadrature copy, slow_hot, 49.5 uA).
- **The quadrature bench read the on-times before the gate couplings settled.** Started from
  the operating point, the gate lows at typical sat at 0.65 V at 6 ns against 0.56 V at 20 ns,
  and the on-time read 35.6 to 36.1% against 34.9% (present generator, quadrature copy,
  typical). The bench now starts each LO output at 0.3 of vdd, near the mean of its pulse train.
- **The slimmer driver cost lo_ref its fundamental at the slow corners.** With lo_ref tapped
  from the phase driver as before, the smaller driver held the phase high for longer, and
  lo_ref at 3 GHz came out 64.5% high at slow_hot and 62.5% at slow_cold, with a fundamental
  of 566.8 and 597.5 mV against 622.6 and 640.5 mV from the present generator (quadrature
  copies at 3 GHz read from 20 ns, bias block currents). At typical and fast_cold it lost 0.13
  and 0.04 dB, so the loopback levels' spread over the corners would have grown by about 0.7 dB.
  The tap now follows the third converter stage, which stays within 50 to 53%. lo_ref then
  came out 51.4, 52.9, 51.0 and 50.7% high with 648.2, 655.1, 742.2 and 826.8 mV at slow_hot,
  slow_cold, typical and fast_cold, a spread of 2.11 dB over the corners against 2.44 dB from
  the present generator (same copies).
- **lo_ref does not reach ground at slow_cold and 3.5 GHz.** In the rx copies at slow_cold and
  3.5 GHz lo_ref swung from 0.6 to 0.7 V up to 1.14 V, with the present generator and with the
  leaner one tapped from the driver, because the tap followed a phase that was 58% high with
  50 ps edges. The copies were not repeated with the tap on the converter, and the loopback
  bench, which runs at 3 GHz, was not run.

The leaner generator keeps the present topology. It differs in the stiffer converter bias
(3.75 pF on vbn and vbp), a phase driver of 20/6 um in place of 40/13 um, a pulse gate of 4,
16 and 16/16 um in place of 8, 32 and 28/28 um, an output inverter of 32/20 um in place of
48/36 um, the lo_ref tap on the third converter stage, and no stand-in caps on the three other
taps. The quadrature bench (`signoff sim`, 2026-12-21, no mismatch, core extracted, bench with
the started gate couplings) gives the figures below at 3.5 GHz. The ss crossing ran through a
scratch copy of signoff/jujra.toml with a corner of ss, bcs passives, 1.08 V and 85 C, and the
bench feeds logen 50 uA there.

| Corner | Midpoint width (%) | On-time at the turn-on level (%) | Gate high (V) | Error (deg) | Power (mW) |
|---|---|---|---|---|---|
| typ | 36.07 | 37.18 to 37.61 | 1.42 | 0.049 | 17.72 |
| slow_hot | 33.16 | 34.75 to 44.01 | 1.15 to 1.36 | 0.58 | 12.27 |
| slow_cold | 37.35 | 38.72 to 42.30 | 1.30 to 1.38 | 0.29 | 12.79 |
| fast_cold | 31.99 | 31.43 to 31.69 | 1.43 | 0.14 | 22.81 |
| ff crossing | 35.61 | 37.76 to 38.27 | 1.25 | 0.030 | 14.80 |
| ss crossing | 31.91 | 29.46 to 36.20 | 1.08 to 1.23 | 1.19 | 12.01 |

The rx bench at 3.5 GHz (`signoff sim`, 2026-12-21, extracted core) gives 32.94 dB at
slow_cold, 34.16 dB at slow_cold's process and passives with 1.08 V and 85 C, and 33.58 dB at
the ff crossing. A copy of the rx deck at typical and 3 GHz gives 36.33 dB, 30.94 mW for the
receiver and 16.61 mW for logen, against 21.45 mW in the sign-off run. The quadrature run at
typical took 28.5 s of analysis against 30.0 s for the present generator on the same bench,
run one after the other (plain ngspice copies, 2026-12-21). The 30 mismatch samples at typical
give 2.32 degrees at worst (sample 27, 4.67 ps of edge spacing), and the widest edge spacing of
the 30 is 6.66 ps (quadrature, 2026-12-21).

The loopback bench (`signoff sim`, 2026-12-21, extracted core) reads steps 1 to 4 at -55.48,
-60.57, -67.49 and -73.35 dBV at typical, -55.88, -61.38, -68.65 and -74.48 dBV at slow_hot,
-55.35, -60.93, -68.19 and -73.88 dBV at slow_cold, and -54.90, -60.23, -67.19 and -72.74 dBV
at fast_cold. The spreads over the corners are 0.99, 1.15, 1.46 and 1.75 dB against 1.52,
1.77, 2.17 and 2.02 dB in the sign-off run, but every level is lower, by 1.67 dB for step 1 at
typical. The same typical deck with the present generator swapped in read -53.80 dBV (plain
ngspice copy), so the drop comes with the new generator. Its cause was not separated. lo_ref's
fundamental moved by only 0.07 dB at typical, and the tap now leads the pulses by one driver
delay, so the harmonics of lo_ref that the 25% mixer also converts may add in another phase.


# The merged design

The entries below were met once the leaner LO generator, the new TIA compensation and the
recut benches came together (commit 075f779 and its parents, extracted core, 2026-12-21).

- **The settling record moved with the LO generator.** `make settling` gives 50, 80, 40 and 30 ns
  at typ, slow_hot, slow_cold and fast_cold (runs/settling.md) against 40, 70, 50 and 30 ns on
  the design before. The TIA compensation alone shortened the slow_hot tail by a third (see
  "Margin: TIA compensation"), but the leaner generator's pulses are wider at the turn-on level
  at typ and slow_hot (37.6 and 44.0% against 36.1 and 41.8%), which lengthens the overlap that
  the tail comes with, while the stiffer converter bias ended the ringing at slow_cold. The
  least hold_count at 100 MHz stays 9, now with 80 ns in place of 70.
- **The quadrature window is still short at slow_hot.** With each LO output started at 0.3 of
  vdd the bench's figures still move when the window starts later. Copies of the quadrature run
  that read from 20 ns in place of 6 ns (plain ngspice, no mismatch, 2026-12-21) gave a
  narrowest midpoint width of 36.66% against 36.07% and the same error (0.049 degree) at typ,
  and 39.50% against 33.16% with 0.17 against 0.58 degree at slow_hot, at 176 and 187 s of
  analysis against about 30 s. The 6 ns start therefore reads slow_hot's pulses narrow and its
  error high. The bench keeps the 6 ns start for its CPU time, and the item stays open.
- **The fs crossing's operating point fails in the LO generator.** The dc deck at fs (the
  crossing record's run of commit fd12c25, copied) found an operating point in under two minutes
  with four ideal pulse sources in place of logen, and none with logen by gmin or source
  stepping, with more steps and iterations, so the failure lies in logen's DC solution. With
  the leaner generator the crossing record's dc run at fs found its operating point in 22 s
  (runs/crossings.md of 2026-12-21).
- **The first sign-off of the merged design refused the gain at the ff crossing.** `.ci/run` on a
  fresh clone of commit 075f779 ended SIGNOFF FAIL, because rx at 3.5 GHz at the ff crossing
  printed no gain_db: the offset in the lead-in read 57.8, 78.2 and 69.1 uV on I at 18, 24 and 30
  ns, a wander with a tail ratio of 1.05 and no geometric tail, against a tone of about 45 mV. The
  rule that prints no figure at a tail ratio of 0.8 or more was meant for tails that the figure
  depends on. The rx, loopback and noise decks now keep the offset's last read, unextrapolated,
  where its last change is under a thousandth of the smallest level read against it (at most
  about 0.01 dB on any figure), and print that share (offset_change_share). A larger wander
  still withholds every figure that depends on the offset, and the short tests hold both cases.


# LO quadrature with mismatch in the whole receiver

The entries below were met while the quadrature error with mismatch was brought under the
specification's 3 degrees at every corner. Figures that name quadrature_rx come from `signoff sim`
of that bench with ten fixed seeds (2026-12-21). Scratch copies of its sample folders ran as
plain ngspice with one change each. The kit draws mismatch in netlist order, so a seed does not
draw the same values once devices are added ahead of logen, and samples of two designs cannot be
compared one for one.

- **The quadrature error reached 14.7 degrees at slow_cold with mismatch.** On the design of the
  sign-off run of commit 69bc1c2, quadrature_rx at slow_cold read 4.84, 3.26, 4.52, 6.55, 5.18
  and 14.74 degrees for seeds 2 to 6 and 9, and 0.59, 0.26 and 0.05 for seeds 1, 8 and 10, and
  one gate of seed 7 never swung. The bias block gave logen 32.9 uA there against 50 uA at
  typical, and the first converter stage of each phase swung only about 0.4 V, so the chain ran
  as a row of sine amplifiers whose mismatched trip points moved the phase edges. Copies of seed 5
  with an ideal reference read 6.5 degrees at 33 uA, 1.4 at 40 uA, 1.0 at 45 uA and 0.96 at
  50 uA. The quadrature row had run its mismatch at typical alone, on a fixed 50 uA, so it could
  not show this. The quadrature_slow_cold row now runs the whole receiver at slow_cold.
- **The bias block gives logen a near-constant current.** Logen now takes four times the current
  of a resistor that carries one gate-source voltage, less 1.5 times the constant-gm current
  (spice/bias.spice). Its reference reads 50.1, 49.6, 49.8 and 50.7 uA at typ, slow_hot,
  slow_cold and fast_cold, and 37.9 to 66.6 uA over the crossings (operating points, ngspice),
  with a spread of 0.68 uA over 20 mismatch samples at slow_cold. Two earlier forms fell short:
  a wide diode in weak inversion left about 1 uA of margin, because its gate-source voltage falls
  with temperature and the wcs resistor rises, and the dense diode alone, without the share taken
  off, gave only 40 to 42 uA at slow_cold. With the new bias alone, quadrature_rx read at most
  1.94 degrees at slow_cold (seed 6) but 3.24 and 2.79 degrees at slow_hot (seeds 4 and 6), so
  the current was not the whole cause.
- **The error followed the duty cycle of each chain.** Each pulse started on the rise of its own
  phase and ended on the fall of the phase before, so a trip-point offset anywhere in a chain
  moved one edge of a pulse against the other, and the I/Q angle followed the difference of the
  I and Q chains' duty cycles. Copies of slow_hot seed 1 with the mismatch of one group of
  devices switched off at a time put 0.9 degree on the third converter stages, 0.9 degree on the
  shared converter bias diodes and 0.5 degree on the phase drivers. The bias diodes' share came
  through the unequal tap loads (only the 180 degree tap drove the lo_ref stage) and fell to
  0.01 degree with equal ones. A dummy second tap stage on the three other taps, with the new
  bias, read 2.88 and 2.42 degrees at slow_hot for seeds 4 and 6: inside 3, but with little to
  spare.
- **Each pulse is now timed by rising edges alone.** Each cell ends its pulse through an
  inverter on the next phase, so a pulse starts on the rise of its own phase and ends one
  inverter delay after the rise of the next, and a late chain or a duty-cycle error moves both
  edges it times alike. The phase drivers now hold each phase high for 47 to 48% of the period
  (NMOS 12 um in place of 6 um; quadrature copies at typ and slow_cold), so that the stop inverter is high again well before its pulse. A stop NMOS of L = 0.13 um gave
  pulses up to 44.2% on at the turn-on level at slow_cold, and one of 0.25 um with the wider
  output NMOS 40.4% (quadrature, no mismatch). quadrature_rx now reads at most 1.44, 1.60 and
  1.19 degrees at slow_hot, slow_cold and fast_cold, and the quadrature bench 1.79 degrees over
  its 30 samples at typical (2.33 before). Seed 9 at slow_cold and at slow_hot read 1.606 and
  1.479 degrees at reltol 1e-4 against 1.603 and 1.438 at 1e-3. The cost is 1.5 mW more in logen
  at typical and 3.5 GHz (19.23 against 17.72 mW, quadrature), and wider pulses at the turn-on
  level at typ and slow_hot (39.5 and 45.2% against 37.6 and 44.0%), narrower at slow_cold
  (40.4 against 42.3%).
- **The rx bench printed no gain at typical and 3.5 GHz.** With the new generator the offset in
  the lead-in read about 0.13, 0.08 and 0.04 mV on I at 18, 24 and 30 ns, a tail ratio of 0.82 and
  a change of 0.0014 of the tone, so the bench withheld the gain. A copy of that run with the LO
  alone for 70 ns showed the offset crossing zero near 37 ns and settling to about -0.06 mV on I,
  and the old generator's copy showed the same slow part under a larger fast one. At slow_hot
  and 3 GHz the slow part shrank by about 0.9 every 2 ns (about 19 ns) from 60 ns on. A 36 ns
  lead-in with reads 6 ns apart printed the gain at typical but withheld it at slow_hot and
  3 GHz (tail ratio 0.83, change 0.0011). The lead-in is now 40 ns with reads 10 ns apart, and
  every one of the 13 rx runs of the sign-off run of commit 6d36bdc printed its gain. The
  thinnest were slow_cold at 3 GHz, whose offset ratio of 0.90 was kept as read because it
  changed by 0.00078 of the tone, and slow_hot at 1.75 GHz (ratio 0.78). The lead-in's offset
  stays a fragile read on this receiver, and the noise and loopback decks keep their 30 ns.

# LO quadrature spread at the slow corners

The specification's quadrature row names no corner, and the whole receiver with every block on
its schematic missed it at the slow corners: quadrature_rx_schematic (`signoff sim`,
2026-12-22, 10 mismatch samples at each slow corner) read 3.42 degrees at slow_hot and 3.16 at
slow_cold, both for sample 3, the other samples at most 1.44. The row quadrature_rx_schematic
in signoff/jujra.toml holds every sample of both corners to 3 degrees. Unless an entry names a
bench, the runs below are plain ngspice copies of the quadrature_rx run folders of `signoff sim
--schematic` on 2026-12-22 at slow_hot and 3.5 GHz, with devices of the four logen_phase cells
resized (scratch decks, not kept). Where a change added no device, each sample keeps its draws.

- **The spread came from the gating of each cell, through the kit's length error.** The kit
  draws a length error of 2 nm (one sigma) for each device, whatever its width, beside a
  threshold error that shrinks with area. At ss, 1.08 V and 85 C, 2 nm more length takes 2.0%
  of a min-length PMOS's current at full gate drive (1.05% at 0.18 um, 0.9% at 0.2 um with 63%
  of the current), and 0.13% of a min-length NMOS's. At slow_hot each gating stage took about
  50 ps (the phase rose, the NAND fell 52 ps later and lo rose 50 ps after that), so one sigma
  of one PMOS moved an edge by about 1 ps. One sigma on one device of the 0 degree cell moved
  the error by 0.28 degree for XMgb's length, 0.23 for XMop's, 0.11 for XMsn's threshold and
  less than 0.1 for each other device, about 0.9 degree (one sigma) from the four cells. Sample
  3 drew XMgb of the 90 degree cell 6.2 nm short; its draws (read with `show`) and these
  sensitivities predict 2.9 degrees against the 3.42 simulated. Ten samples at slow_hot read
  0.23 to 3.42 degrees, 1.39 rms.
- **Ending each pulse on the next cell's NAND node raced its own phase.** With the stop
  inverter gone and each NAND's stop input taken from the next cell's NAND, the pulse-start
  devices and the drivers drop out of the error. With XMga at 2 um the four NAND nodes latched
  in pairs and lo0 and lo180 never rose; with XMga at 16 um the ten samples read 0.06 to 1.85
  degrees (1.15 rms), but at slow_hot the NAND node fell 80 degrees after its phase, so each
  pulse ended as its own phase fell: XMga's length moved the error by 0.16 degree a sigma and
  the error without mismatch rose to 0.28 degree. Not kept.
- **Longer PMOS in the pulse gate cost power and width.** XMgb at 32/0.25 um, XMop at 48/0.2
  um, the NAND's NMOS at 24 um, the stop inverter at 18 um and 12/0.18 um and the drivers at
  22/16 um cut the sensitivities of XMgb and XMop to 0.16 and 0.19 degree a sigma. Sample 3 read
  2.74 and 2.66 degrees at slow_hot and slow_cold, and the ten samples at slow_hot 1.11 rms, but
  logen took 23.82 mW at typical (19.23 mW before; quadrature, 3.5 GHz, no mismatch), which puts
  the receiver near 37 mW at 3 GHz against its 36, and the narrowest pulse at the midpoint grew
  to 44.2% at typical and 46.4% at slow_hot (37.9 and 37.1% before). Not kept.
- **A faster stop inverter moved the worst sample, not the spread.** XMsp at 16 um, XMsn at
  12/0.25 um, XMgb at 22/0.18 um and XMop at 40/0.16 um narrowed the pulses (30.1% at the
  midpoint at slow_hot) and brought sample 3 to 0.89 and 0.46 degrees at slow_hot and slow_cold,
  but the ten samples at slow_hot read 0.35 to 3.25 degrees (sample 10), 1.49 rms. Each change
  from here on was judged by the spread of ten samples, not by one seed. Not kept. On the way,
  XMgb at 32/0.25 um alone brought sample 3 to 2.15 degrees by widening the pulses to 46.5% at
  typical, and left a gate stuck high at slow_hot (quadrature, no mismatch).
- **Each pulse now ends on the next cell's output.** An NMOS on each output, XMk (28 um, as
  XMon), is driven by the next cell's output, so the rise of the next pulse pulls this one down:
  the end of one pulse and the start of the next share one edge, and everything that moves that
  edge (the next cell's driver, pulse gate and XMop, and the chain ahead of them) moves both
  alike. With the stop inverter as it was (XMsn 6/0.25 um), it still closed the pulse gate first
  and the ten samples read 1.97 degrees worst, 0.84 rms; XMgb's length (0.22 degree a sigma)
  and the driver's (0.23) were then the largest terms. Weakening XMsn so that the gate closes
  only as XMk takes hold read 0.53 rms at 4/0.25 um, 0.32 at 4/0.35 um and 0.28 at 3/0.25 um
  (1.12, 0.73 and 0.61 degrees worst), and a 40 um XMk or a 24 um XMop did not help. XMsn is now
  3/0.25 um. The pulse gate closes 19 to 45 ps after the next output's midpoint over the corners
  (quadrature copies, no mismatch), while XMk, stronger than XMop by 1.75 times at slow_hot, ends
  the pulse. The cost is a wider pulse at the slow corners, where XMk fights XMop until the gate
  closes: the widest on-time at the turn-on level is 51.8 and 45.0% at slow_hot and slow_cold
  (45.2 and 40.4% before), 39.0 and 33.3% at typ and fast_cold (39.5 and 34.8%), and logen takes
  19.24 mW at typical and 3 GHz against 17.90 (rx).
- **The four outputs made the operating point harder to find.** With the LO at rest the four
  outputs, each pulled down by the next, form a ring, and one quadrature_rx sample at slow_cold
  (sample 3, extracted core) reached its operating point only by ngspice's transient fallback.
  bench/start.inc now hints lo0 and lo180 high and lo90 and lo270 low, and no run of the
  sign-off falls back; that sample reads 0.13 degree with the hint against 0.15 without.

The sign-off run of 2026-12-22 (`signoff run signoff/jujra.toml` on this design) reads
quadrature_rx_schematic at most 0.61 degree at slow_hot and 0.83 at slow_cold, quadrature_rx at
slow_cold (extracted core) 0.76, and the quadrature bench 0.48 over its 30 samples at typical
(1.79 before). Every row of the specification holds at every corner, with the gain at 3.5 GHz
at 33.65 and 33.07 dB at slow_hot and slow_cold (34.32 and 33.46 before), power at typical
33.72 mW and the loopback spread at most 2.21 dB.
