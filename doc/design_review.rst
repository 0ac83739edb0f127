Design review
=============

The plan was reviewed before any circuit was drawn, by reading alone, against the
specification and the plan. Each fault below comes with the case that shows it, and
the plan now carries its fix. No limit of the specification was eased. A second
reading of the plan added finding 10.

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
     - sequencer bench cases for hold_count 0, 1, 2 and 255, test_en falling mid-step and
       reset mid-step (not built yet; on the pending list)
   * - 10
     - No row holds the TIA to its 20 MHz closed-loop bandwidth. At 15 MHz a 25 ns window
       still settles to 91%, so every gain, compression and loopback row passes while the
       requirement is missed by 25%.
     - major
     - A row of the project's own, tia_bandwidth, on the closed-loop bandwidth of each TIA
       from an AC run, at least 20 MHz at every corner.
     - tia_loop (bandwidth_mhz), row tia_bandwidth in the receiver configuration; the same
       row on the extracted core once it is drawn
