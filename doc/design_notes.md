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

Still open: with mismatch the quadrature error reaches 4.15 degrees, worst of 30 samples at
typical (sign-off run, limit 3). Switching mismatch on one group at a time in scratch runs of two
seeds puts most of it in the driver chains (1.7 to 2.1 ps), then the converters (0.6 to 1.5 ps), the NOR gates and the latches. Faster
converter outputs and first stages are the way on, at a cost in the logen power.

## Benches

- ngspice takes `<` and `>` inside `let` as redirection. The decks use `lt` and `gt`.
- Each analysis opens a plot of its own, and `let` vectors of an earlier plot are out of reach.
  Results that a later analysis needs travel as `set` variables.
- A one-point noise or AC vector can't be indexed with `[0]`. The decks take `mean()`.
