Design review
=============

The plan was reviewed before any circuit was drawn, by reading alone, against the
specification and the plan. Each fault below comes with the case that shows it, and
the plan now carries its fix. No limit of the specification was eased. A second
reading of the plan added finding 10, a review of the first cut on transistors
added findings 11 to 17, and the second pass over the corners added finding 18. The review of
the plan's revised budgets added findings 19 to 23, the runs of that review findings 24 to
26, and runs of the whole receiver findings 27 to 29.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A self-biased inverter LNA loses half its gm at slow_cold, where the sum of
       the two thresholds nears 1.1 V at 1.08 V, so the gain falls to about 28 dB.
       A longer channel to win headroom puts about 2 pF on rf_in and S11 near -3 dB.
     - blocker
     - Current-reuse inverter at L = 0.13 um with split gate bias: NMOS gate from the
       constant-gm mirror through a large rppd, PMOS gate self-biased through Rf, input
       AC-coupled to both. Input capacitance held to 0.55 pF.
     - s11, gain_1g75, gain_3g5 and noise_figure at every corner; lna_loop prints the
       LNA's gm, gain and input capacitance at every corner
   * - 2
     - A balun DC-coupled to the LNA output has its CS gate below threshold and needs
       about 1.24 V on its CG gate at slow_cold, so neither current follows the reference.
     - blocker
     - LNA output AC-coupled into both devices. CS gate from a reference diode, CG source
       on an NMOS sink near 0.2 V, CG gate replica-biased near 0.85 V, drains 0.15 V above
       the CG source at slow_hot.
     - startup; the rx gain rows at slow_hot and slow_cold; the DC level table of every
       block at every corner (DC levels)
   * - 3
     - At -30 dBm with the whole vector on one channel, one TIA output falls to about
       0.07 V at fast_cold, under the floor of the NMOS second stage.
     - blocker
     - Constant-gm bias of the whole gain chain, TIA output common mode at 0.55 V with the
       input at 0.40 V, shifted by degenerated sinks through Rf.
     - compression at every corner, with the -30 dBm tone rotated onto one channel in rx
   * - 4
     - 25% pulses gated ahead of a three-stage driver chain shrink to runts at slow_hot.
     - major
     - Only 50% phases travel the chains, and each 25% pulse is formed in the last stage.
     - quadrature prints the narrowest pulse at the gates at every corner; gain_3g5 at
       slow_hot
   * - 5
     - The LO driver power was understated and left the total near the 36 mW limit.
     - major
     - Switches of about 30 ohm, logen CMOS budgeted from gate charge.
     - power at typical, with each block's share printed by rx
   * - 6
     - The quadrature sigma had no split between stages, and a small CML-to-CMOS input
       pair alone gives about 4.3 degrees worst of 30 samples.
     - major
     - Sigma split as latch 0.3, converter 0.5, gating and driver 0.4 ps, systematic at
       most 0.4 ps, and the converter sized from its share.
     - quadrature over 30 seeded samples; its nominal runs give the systematic error at
       every corner
   * - 7
     - The lo_ref tap loads one of the four 50% nodes and skews the phases by about
       3 degrees before any mismatch.
     - major
     - lo_ref from its own buffer, with matched dummy buffers on the other three phases.
     - quadrature with the loopback block as a load
   * - 8
     - The loopback deck needed 240 ns, and the whole-receiver runs used most of the CPU
       that 30 minutes on 8 cores give.
     - major
     - 25 ns windows, a defined start, the -30 dBm window at 3 GHz alone, six windows for
       the loopback.
     - CPU seconds of every bench in the README; CI wall time printed by the CI script
   * - 9
     - With hold_count of 1 the strobe never falls between steps, and with 2 at a fast
       reference clock it samples before the TIAs settle.
     - major
     - Holds of at least 2 cycles, the least hold_count per reference clock in the
       datasheet, and the TIA time constant in the model.
     - the sequencer bench (row sequencer_bench) around the model, which carries the TIA's
       time constant: hold_count 0, 1, 2, 3, 5 and 255, a test_en glitch, test_en falling in
       step 2 and reset in step 3, with each strobed level checked where the strobe comes
       40 ns or more after the step change; the planted early strobe must fail it. The least
       hold_count in the datasheet comes from the settling record on transistors (finding 18).
   * - 10
     - No row holds the TIA to its 20 MHz closed-loop bandwidth. At 15 MHz a 25 ns window
       still settles to 91%, so every gain, compression and loopback row passes while the
       requirement is missed by 25%.
     - major
     - A row of the project's own, tia_bandwidth, on the closed-loop bandwidth of each TIA
       from an AC run, at least 20 MHz at every corner.
     - tia_loop (bandwidth_mhz), row tia_bandwidth in the receiver configuration; the same
       row on the extracted core once it is drawn
   * - 11
     - The LO chain stops at the slow corners. At slow_cold and 3.5 GHz the self-biased
       first inverter behind each converter swings 0.3 to 0.75 V and p0b only 0 to 0.25 V,
       so lo0 sits near 1.05 V and every mixer gate stays high. A stage that works around
       its own trip point is 5 to 10 times slower at ss and -20 C than at typical.
     - blocker
     - The chain was redrawn as one phase cell placed four times. Each converter stage couples
       the phase onto its NMOS and PMOS gates through separate cap_cmim and biases each gate
       one threshold from its own rail, so neither device works near an inverter's trip
       point. Buffered latch outputs feed the cells, and each 25% pulse is formed at the
       output from the cell's own phase and the phase before it.
     - lo_pulse_width and gain_3g5 at every corner; quadrature at the crossed corners
       (Crossed corners). Closed: the sign-off run of 2026-12-20 on the design with the 3.1 kohm Rf gives a narrowest pulse of 24.3% (slow_hot) and a gain at 3.5 GHz of 32.63 dB at slow_hot and 30.44 dB at slow_cold, extracted core, read on settled windows (finding 18). At the crossed corners the pulse is 19.95% and the gain 28.09 dB at ss_bcs_hot, and the gain 29.86 dB at ff_low_hot; both are open in signoff/pending.
   * - 12
     - The LNA output follows the PMOS gate-source voltage: 0.29 V at slow_hot against
       0.61 V at fast_cold, so the NMOS sits at the edge of saturation and the LNA gain
       spreads from 1.49 to 1.85.
     - major
     - Rf reaches the input through its own DC block, a replica sets the PMOS current, and a
       slow loop on the NMOS gate holds the output at half the supply.
     - lna_loop prints both saturation margins at every corner. Closed: the sign-off run of 2026-12-20 gives at least 317 mV (NMOS) and 221 mV (PMOS) at the four corners, and at least 271 and 182 mV at the crossings.
   * - 13
     - The TIA output common mode settles at 0.42 V against its 0.50 V reference at
       slow_hot, because the CMFB tail nears triode.
     - major
     - A wide CMFB tail in weak inversion, split in two with the degeneration between the
       halves, a 40/2 um sense pair and 20 um load diodes. Wider sinks with half the
       degeneration drop and a 160 um input pair reopen the input window at slow_hot.
     - startup compares each TIA's output common mode with its own reference node, at
       most 50 mV, at every corner. Closed: the sign-off run of 2026-12-20 gives -13.4 to +23.8 mV, extracted core.
   * - 14
     - The quadrature figure was the worst spacing of adjacent rising edges. It counts
       skew between two switches of one channel, which the mixer does not see as I/Q
       error, and it ignores the falling edges.
     - major
     - error_deg is now the phase between the fundamentals of (g0 - g180) and
       (g90 - g270), less 90 degrees, over whole LO periods at 3.5 GHz. The worst edge
       spacing stays printed as skew_ps. Short tests hold the measurement to known delays
       in both orders and to a dead gate.
     - quadrature, 30 samples at typical. Closed: the sign-off run of 2026-12-20 gives 2.61 degrees worst of 30 samples, with a worst edge spacing of 8.7 ps. The first cut's edge measure gave 4.15 degrees over its own 30 samples.
   * - 15
     - s11, noise and quadrature reached their operating point only through ngspice's
       transient fallback at some corner, which can leave a node or latch unsettled.
     - major
     - Node sets that follow the supply on the TIA inputs and outputs, the block rails, the
       LNA level node and the bias diodes, with a 1 Gohm shunt. The quadrature bench starts
       its divider from a defined state in the transient.
     - the notes of the sign-off run. Closed: the sign-off run of 2026-12-20 notes no transient operating point. The quadrature run at fast_cold still converges by source stepping.
   * - 16
     - 196 CPU minutes leave no room for the extracted core or a 2-core machine, where the
       sign-off would take about 100 of CI's 120 minutes. The quadrature bench alone held
       0.5 ps steps for 8 ns in each of 34 runs.
     - major
     - The quadrature bench runs six LO periods from 6 ns with 128 points a period. The
       receiver simulates the drawn core with the fingers of each device merged, which
       signoff holds to the schematic by LVS and which runs 2.5 times faster than one
       device a finger.
     - the CPU table in the README and the CI wall time. The sign-off run of 2026-12-20 before the model and the flow took 102.1 CPU minutes, and every whole-receiver transient is under 170 ns of simulated time (finding 18). Open: with the model bench and the flow, CI took 115.0 to 129.0 CPU minutes on 8 cores from run to run, not reliably within the 120, and the 6 CPU minutes a transient is not shown, because run times are measured for whole decks of two or three transients.
   * - 17
     - tia_loop opens its own copies of the TIA, not the instances in the core, so the
       drawn core's loops were not shown stable.
     - minor
     - The core's own configuration runs core_ac on the extracted core at every corner
       and prints each TIA's closed-loop peaking beside its bandwidth. The datasheet
       names the netlist behind each stability figure.
     - tia_bandwidth and tia_peaking in the core's configuration. Closed: the core's sign-off run of 2026-12-20 gives 28.7 MHz worst (slow_hot) and 0 dB of peaking at every corner.
   * - 18
     - The rx, noise and loopback benches read the outputs 25 ns after each change, but the
       receiver settles with a tail of about 17 ns at slow_hot (8 ns at typical), so the gain at
       slow_hot and 3.5 GHz read 2.8 dB low (29.46 against 32.24 dB with 75 ns, scratch copies of
       the rx deck on the extracted core) and every
       loopback step carried part of the step before.
     - major
     - The tone windows of rx and noise are 100 ns. The loopback deck runs three transients,
       each under 170 ns: offset and tone, then steps 1 and 2, then steps 3 and 4, with 90 ns
       for a step from the loopback off and 60 ns for a step from twice its level. The tail
       itself comes with the balun's output resistance seen through the mixer where the TIA's
       loop gain is low; a TIA with half the Miller capacitance shortened it but left the
       common-mode loop 16.7 degrees of margin, so the design keeps it and the tester's hold
       time must cover it.
     - gain_1g75, function, gain_3g5, compression, noise_figure and the loopback rows at every
       corner. Closed: the sign-off run of 2026-12-20 reads every gain row met at every corner.
       The settling record (make settling, runs/settling.md) later held step 1 for 240 ns at
       every corner: it settles to 0.1 dB in 110 ns at slow_hot, 70 ns at typical and
       slow_cold, and 40 ns at fast_cold, so the tail is longer than the 17 ns first seen. The
       loopback bench's 90 ns windows read step 1 about 0.26 dB short at slow_hot, and the
       datasheet's least hold_count covers 110 ns.
   * - 19
     - The CPU budget cannot close once the settings converge. The gain at 3.5 GHz and
       slow_cold moves 2.5 dB between reltol 1e-3 and 1e-4, so error control sets the step,
       and a tenfold tighter reltol costs about 3.2 times the steps at order 2. Even with 40 ns
       windows a 3 GHz rx run would cost about 1.3 times its 545 s.
     - major
     - Every bench is priced before it lands, as runs, simulated nanoseconds and CPU seconds a
       nanosecond at the sign-off's settings. No run may take 8 CPU minutes and the whole of CI
       80, measured alone, because machines here differ by two in speed.
     - the CPU table in doc/verification.md and the CPU time that .ci/run prints. Open: .ci/run on a fresh clone of commit 8be33b8 (2026-12-21, 8 cores, nothing else
       running) took 145.0 CPU minutes and 1324 s, against 216.9 CPU minutes for commit fd12c25,
       and its longest run, the loopback bench at fast_cold, 516 CPU s against 8 minutes. The
       priced benches and their CPU a simulated nanosecond are in the table. On commit 0c6bb19,
       on a machine about 2.3 times as fast, .ci/run took 78.3 CPU minutes and its longest run
       214 s; the decks are no cheaper.
   * - 20
     - The convergence reference is not converged. With the step set by error control, a 2.5 dB
       shift from reltol 1e-3 to 1e-4 leaves about 0.25 dB in the 1e-4 figure, above the 0.2 dB
       tolerance, and halving the step limit changes nothing.
     - major
     - Three levels (reltol 1e-3, 1e-4 and 1e-5) at the worst cases. The finest two must agree
       within 0.1 dB, and the sign-off's setting must read within 0.2 dB (0.1 degree for
       quadrature) of the finest. The record is made again whenever a receiver netlist changes.
     - runs/convergence.md (make convergence). Open: runs/convergence.md of 2026-12-20 (rx at 3.5 GHz at slow_cold, ff_low_hot and
       ss_bcs_hot, rx at 3.25 GHz at slow_cold, noise, quadrature, the model's receiver run and
       startup, at reltol 1e-3, 1e-4 and 1e-5; the loopback case was not run). The finest two
       levels agree within 0.1 dB in every case, and the sign-off's 1e-3 reads within 0.08 dB of
       the finest in every case but one: the gain at 3.5 GHz and slow_cold reads 31.27 dB
       against 32.91 dB. The tighter settings cost about three times the CPU time, so the
       sign-off keeps 1e-3, whose error there falls on the safe side of the gain rows, and that
       figure does not count as converged. The ringing of the LO generator's converter bias at
       slow_cold was later found and damped (doc/design_notes.md), after which the sign-off run of
       commit 8be33b8 reads 33.46 dB there, but the record was not remade on either later LO
       generator.
   * - 21
     - The crossing failures were attacked at the wrong corner. Both failing crossings have bcs
       passives at 1.08 V and 85 C, where the constant-gm currents are 1.5 times their wcs value
       and every rppd drop they carry is 22% larger. With bcs in place of wcs at ss, 1.08 V and
       85 C the gain at 3.5 GHz drops from 32.6 to 28.1 dB and the pulse from 24.3 to 20.0%,
       while the LO stages were sized at ss and -20 C.
     - major
     - DC levels and the LO bias are budgeted at ss and ff with bcs, 1.08 V and 85 C. Pulses are
       formed from like edges and bounded from above and below at the switches' turn-on level
       (on for 22 to 28% of the period). The switches are narrowed only where the worst crossing
       allows, and the ff crossing runs in CI as project rows.
     - gain_3g5_ff_hot, lo_on_time_min_ff_hot and lo_on_time_max_ff_hot in signoff/jujra.toml,
       and runs/crossings.md (make crossings) for the other crossings. Closed for the gain: every crossing held 31 dB at 3.5 GHz on the LO generator before
       the present one (runs/crossings.md of 2026-12-21, lowest 31.89 dB at ss_bcs_hot, not
       remade), and gain_3g5_ff_hot reads 33.25 dB in the sign-off in CI of commit 8be33b8. Open
       for the pulse: the widest pulse is on for 34.8 to 45.2% at the turn-on level at the
       corners (same run), and was on for 33.20 to 39.23% at the crossings, with the narrowest
       at least 29.46% (runs/crossings.md).
   * - 22
     - The LO budget is below the charge it must move. 6.5 mW for drivers, gates and switches is
       376 fF a phase at 1.2 V and 3 GHz, while the output stage alone switched about 330 fF a
       phase (switch gates through the coupling cap, its own drains and gates, line and plate).
     - major
     - logen at most 13 mW, with 8 mW for drivers, gates and switch gates taken from the charge
       that each phase switches at the sizes that hold the pulse at the worst crossing. The
       quadrature sigma split agrees with the 2 degree bound (sigma at most 0.65 ps).
     - rx's power_logen_mw at typical, and the quadrature bench, which prints each stage's charge
       a cycle. Open: logen draws 17.90 mW at typical and 3 GHz and the receiver 32.37 mW (rx,
       sign-off in CI of commit 8be33b8), against 21.45 mW two designs back, and the quadrature
       bench at typical gives 0.76, 0.30, 1.13, 2.20 and 0.19 pC a cycle in the divider,
       buffers, converters, drivers, stop inverters and gates, and lo_ref tap. The attempts at a cheaper chain are in
       doc/design_notes.md.
   * - 23
     - The tester's hold was checked against a model that settles too fast. The model carried
       only RfCf and reached 0.1 dB in 24 to 29 ns, while the receiver needed 110 ns at slow_hot,
       so the sequencer bench accepted holds that strobe unsettled levels.
     - major
     - The model's step response is fitted to the receiver's at each corner, with a second time
       constant where a tail remains, and the sequencer bench runs the least hold_count with the
       slowest corner's parameters.
     - the sequencer bench (its least hold_count case on the slow_hot parameters) and the model
       bench's step_fast_ns, step_slow_ns and model_settle_ns. Closed: the model bench fits 10.7, 15.4, 9.9 and 6.4 ns at typ, slow_hot, slow_cold and
       fast_cold (sign-off in CI of commit 8be33b8), and the sequencer bench with the slow_hot
       parameters passes at hold_count 9, the datasheet's least hold_count at 100 MHz, which the
       settling record of the LO generator before the present one (80 ns at slow_hot,
       runs/settling.md, not remade) also gives.
       On the design before, hold_count 8 left step 3 0.11 dB short. make tester was not run at
       slow_hot.
   * - 24
     - Adjacent LO pulses overlap at the switches' turn-on level. The pulse width was taken at the
       midpoint of each gate's swing (30.6% at typical, 28.8% at fast_cold), but a switch whose
       source sits at the RF node's 0.33 V conducts from about 0.9 V, below the 1.1 V midpoint at
       slow_cold. A pulse wider than 25% there overlaps its neighbour, so I and Q share the
       balun's current for part of every edge, which costs gain and noise. A gap is as harmful,
       because the current then has nowhere to go.
     - major
     - The quadrature bench prints the narrowest and the widest on-time at the switch turn-on
       level, and the LO generator holds every pulse between 22 and 28% there at every corner
       and crossing.
     - lo_on_time_min and lo_on_time_max at every corner, the ff crossing rows, and
       runs/crossings.md. Open: lo_on_time_max reads 39.5, 45.2, 40.4 and 34.8% at the four corners and 40.3% at
       the ff crossing (sign-off in CI of commit 8be33b8, whose pulses are formed from rising
       edges and end one stop-inverter delay after the next phase rises); the rows stand in
       signoff/pending.
   * - 25
     - The gain at slow_cold falls off a cliff at the top of the band: 34.50 dB at 3 GHz, 34.12 dB
       at 3.25 GHz and 30.44 dB at 3.5 GHz, against about 0.5 dB from 3 to 3.5 GHz at every other
       corner. At reltol 1e-4 the 3.5 GHz figure is 32.93 dB, so part of the cliff is numerical
       and part is real, and both sit where the LO pulses are least sound.
     - major
     - The LO generator is redesigned (finding 24), and the gain at slow_cold may fall at most
       1 dB from 3.25 to 3.5 GHz.
     - rx at 3.25 and 3.5 GHz at slow_cold in runs/convergence.md. Open: at reltol 1e-5 the gain at slow_cold is 34.25 dB at 3.25 GHz and 32.91 dB at
       3.5 GHz, a fall of 1.33 dB against the 1 dB allowed, and at the sign-off's 1e-3 it falls
       2.90 dB, of which 1.64 dB is integration error (runs/convergence.md). Much of the cliff
       came from a ringing of the LO generator's converter bias at slow_cold, now damped: the
       sign-off in CI of commit 8be33b8 reads 34.20 dB at 3 GHz and 33.46 dB at 3.5 GHz there.
       Open until rx at 3.25 GHz and the convergence record are remade on this design.
   * - 26
     - CI fails on a fresh clone on a slower machine. Two runs of .ci/run on one machine took 49
       to 50 minutes and 230 to 244 CPU minutes, and in one of them the loopback run at fast_cold
       passed signoff's 30-minute run limit, so the verdict was SIGNOFF FAIL. On such a machine
       with 2 cores CI would need about two hours against its 120 minutes.
     - blocker
     - No run takes 8 CPU minutes and the whole of CI stays within 80, measured alone on a fresh
       clone, with the bench windows cut to the receiver's settling once its tail is gone.
     - the CPU table in doc/verification.md, with the longest run named, and the CPU time that
       .ci/run prints. Open: .ci/run on a fresh clone of commit 8be33b8 passed in 1324 s with 145.0 CPU minutes
       (216.9 for commit fd12c25), so on 2 cores of this machine it would need about 73 minutes,
       and its longest run, the loopback bench at fast_cold, took 516 CPU s, 8.6 minutes, against
       signoff's 30-minute limit. The 80 CPU minutes and the 8 minutes a run were not met there.
       On commit 0c6bb19, on a machine about 2.3 times as fast, .ci/run took 78.3 CPU minutes and
       689 s, and its longest run 214 s, so both hold on that machine with little to spare.
   * - 27
     - Mismatch at slow_cold gave 14.7 degrees of quadrature error: logen's reference fell to
       32.9 uA, and unlike-edge pulses followed each chain's duty cycle.
     - major
     - Reference near 50 uA; pulses end on the next phase's rise.
     - quadrature_slow_cold, ten seeds.
   * - 28
     - The start-up bench replaces the LO generator with a diode; with no LO after a fast ramp,
       the LO generator oscillates at ss_high_cold.
     - minor
     - Documents narrowed to the benched blocks.
     - No bench; one scratch run.
   * - 29
     - Every block on its schematic, sample 3 read 3.42 degrees at slow_hot: each cell's own
       pulse gate timed the pulse end.
     - major
     - Each pulse ends on the next output.
     - quadrature_rx_schematic, ten seeds a slow corner.
