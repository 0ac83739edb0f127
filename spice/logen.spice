* Jujra LO generator

.subckt logen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd vss ibias

* Terminate the reference current
XMbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ long L so the mirrors track it

* Bias the clock gates one gate-source voltage plus 0.19 V above ground
XMcbm pref ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ copy of the reference diode, 50 uA
XMcbp pref pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror diode for the clock bias
XMcbo clk_bias pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ 1:1 with XMcbp
XRcb clk_bias cbd vss rppd w=0.5u l=7.2u b=0 $ 3.8 kohm, sets about 1 mA a latch
XMcbd cbd cbd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ same as the reference diode
XCcb clk_bias vss cap_cmim w=10u l=10u $ 150 fF against clock feedthrough

* Couple the LO input
XCinp clk_p lo2x_p cap_cmim w=18u l=18.5u $ 500 fF, small loss against the clock gates
XCinn clk_n lo2x_n cap_cmim w=18u l=18.5u $ matches XCinp
Cplate_inp lo2x_p vss 25f $ plate estimate
Cplate_inn lo2x_n vss 25f $ plate estimate
XRbp clk_p clk_bias vss rppd w=0.5u l=10u b=0 $ 5 kohm, corner far below 3.5 GHz
XRbn clk_n clk_bias vss rppd w=0.5u l=10u b=0 $ matches XRbp
Cwire_clkp clk_p vss 10f $ wire estimate
Cwire_clkn clk_n vss 10f $ wire estimate

* Divide, master latch tracking on clk_p
* The clock pair sits directly on a small rsil tail instead of a current source, so that the stack fits 1.08 V.
XRla1 vdd i_n vss rppd w=1u l=1.6u b=0 $ 450 ohm, 0.4 V swing
XRla2 vdd i_p vss rppd w=1u l=1.6u b=0 $ matches XRla1
XMta1 i_n q_n sta vss sg13_lv_nmos w=6u l=0.13u ng=3 $ track pair, slave output crossed
XMta2 i_p q_p sta vss sg13_lv_nmos w=6u l=0.13u ng=3 $ matches XMta1
XMha1 i_n i_p sha vss sg13_lv_nmos w=12u l=0.13u ng=6 $ hold pair, twice the track pair for loop gain above one at slow_hot
XMha2 i_p i_n sha vss sg13_lv_nmos w=12u l=0.13u ng=6 $ matches XMha1
XMca1 sta clk_p taila vss sg13_lv_nmos w=16u l=0.13u ng=8 $ steers the whole latch current
XMca2 sha clk_n taila vss sg13_lv_nmos w=16u l=0.13u ng=8 $ matches XMca1
XRta taila vss vss rsil w=2u l=20u b=0 $ about 75 ohm, peaks near 100 mV

* Divide, slave latch tracking on clk_n
XRlb1 vdd q_n vss rppd w=1u l=1.6u b=0 $ as the master latch
XRlb2 vdd q_p vss rppd w=1u l=1.6u b=0 $ as the master latch
XMtb1 q_n i_p stb vss sg13_lv_nmos w=6u l=0.13u ng=3 $ as the master latch
XMtb2 q_p i_n stb vss sg13_lv_nmos w=6u l=0.13u ng=3 $ as the master latch
XMhb1 q_n q_p shb vss sg13_lv_nmos w=12u l=0.13u ng=6 $ as the master latch
XMhb2 q_p q_n shb vss sg13_lv_nmos w=12u l=0.13u ng=6 $ as the master latch
XMcb1 stb clk_n tailb vss sg13_lv_nmos w=16u l=0.13u ng=8 $ as the master latch
XMcb2 shb clk_p tailb vss sg13_lv_nmos w=16u l=0.13u ng=8 $ as the master latch
XRtb tailb vss vss rsil w=2u l=20u b=0 $ as the master latch

* Load the latch outputs with their wires
Cwire_ip i_p vss 10f $ wire estimate
Cwire_in i_n vss 10f $ wire estimate
Cwire_qp q_p vss 10f $ wire estimate
Cwire_qn q_n vss 10f $ wire estimate

* Convert to CMOS, one converter a phase
* The pair is as large as the latches can drive at 3.5 GHz.
XMin0a x0 i_p cs0 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ input pair, separate instances for mismatch
XMin0b c0 i_n cs0 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ matches XMin0a
XMpd0 x0 x0 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ mirror load
XMpo0 c0 x0 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ matches the mirror load
XMtl0 cs0 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 $ 600 uA, 12 times the reference

XMin90a x90 q_p cs90 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMin90b c90 q_n cs90 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMpd90 x90 x90 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ as the phase 0 copy
XMpo90 c90 x90 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ as the phase 0 copy
XMtl90 cs90 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 $ as the phase 0 copy

XMin180a x180 i_n cs180 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMin180b c180 i_p cs180 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMpd180 x180 x180 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ as the phase 0 copy
XMpo180 c180 x180 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ as the phase 0 copy
XMtl180 cs180 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 $ as the phase 0 copy

XMin270a x270 q_n cs270 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMin270b c270 q_p cs270 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMpd270 x270 x270 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ as the phase 0 copy
XMpo270 c270 x270 vdd vdd sg13_lv_pmos w=6u l=0.15u ng=2 $ as the phase 0 copy
XMtl270 cs270 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 $ as the phase 0 copy

* Buffer the 50% phases
* The first inverter is AC-coupled and self-biased at its own threshold, so that neither the converter output level nor the inverter threshold moves the edge.
* Each device on the edge path, here and in the pulse gates, is split into separate instances, because the kit draws a 2 nm length error for each instance whatever its width.
XCa0 ai0 c0 cap_cmim w=8.2u l=8.2u $ 100 fF, corner near 0.15 GHz
Cplate_a0 c0 vss 5f $ plate estimate
XRa0 a0 ai0 vss rppd w=0.5u l=19u b=0 $ 10 kohm, settles in about 1 ns
XMa0p_1 a0 ai0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ fanout of two
XMa0p_2 a0 ai0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa0p_1
XMa0p_3 a0 ai0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa0p_1
XMa0p_4 a0 ai0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa0p_1
XMa0n_1 a0 ai0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the PMOS width, balanced edges
XMa0n_2 a0 ai0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa0n_1
XMa0n_3 a0 ai0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa0n_1
XMa0n_4 a0 ai0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa0n_1
XMb0p_1 b0 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ fanout of two
XMb0p_2 b0 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb0p_1
XMb0p_3 b0 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb0p_1
XMb0p_4 b0 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb0p_1
XMb0n_1 b0 a0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half the PMOS width, balanced edges
XMb0n_2 b0 a0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb0n_1
XMb0n_3 b0 a0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb0n_1
XMb0n_4 b0 a0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb0n_1
XMd0p_1 p0b b0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ two gate inputs and a tap
XMd0p_2 p0b b0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd0p_1
XMd0p_3 p0b b0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd0p_1
XMd0p_4 p0b b0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd0p_1
XMd0n_1 p0b b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ half the PMOS width, balanced edges
XMd0n_2 p0b b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd0n_1
XMd0n_3 p0b b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd0n_1
XMd0n_4 p0b b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd0n_1

XCa90 ai90 c90 cap_cmim w=8.2u l=8.2u $ as the phase 0 copy
Cplate_a90 c90 vss 5f $ plate estimate
XRa90 a90 ai90 vss rppd w=0.5u l=19u b=0 $ as the phase 0 copy
XMa90p_1 a90 ai90 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the phase 0 copy
XMa90p_2 a90 ai90 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa90p_1
XMa90p_3 a90 ai90 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa90p_1
XMa90p_4 a90 ai90 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa90p_1
XMa90n_1 a90 ai90 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the phase 0 copy
XMa90n_2 a90 ai90 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa90n_1
XMa90n_3 a90 ai90 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa90n_1
XMa90n_4 a90 ai90 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa90n_1
XMb90p_1 b90 a90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMb90p_2 b90 a90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb90p_1
XMb90p_3 b90 a90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb90p_1
XMb90p_4 b90 a90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb90p_1
XMb90n_1 b90 a90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the phase 0 copy
XMb90n_2 b90 a90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb90n_1
XMb90n_3 b90 a90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb90n_1
XMb90n_4 b90 a90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb90n_1
XMd90p_1 p90b b90 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMd90p_2 p90b b90 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd90p_1
XMd90p_3 p90b b90 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd90p_1
XMd90p_4 p90b b90 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd90p_1
XMd90n_1 p90b b90 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMd90n_2 p90b b90 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd90n_1
XMd90n_3 p90b b90 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd90n_1
XMd90n_4 p90b b90 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd90n_1

XCa180 ai180 c180 cap_cmim w=8.2u l=8.2u $ as the phase 0 copy
Cplate_a180 c180 vss 5f $ plate estimate
XRa180 a180 ai180 vss rppd w=0.5u l=19u b=0 $ as the phase 0 copy
XMa180p_1 a180 ai180 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the phase 0 copy
XMa180p_2 a180 ai180 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa180p_1
XMa180p_3 a180 ai180 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa180p_1
XMa180p_4 a180 ai180 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa180p_1
XMa180n_1 a180 ai180 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the phase 0 copy
XMa180n_2 a180 ai180 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa180n_1
XMa180n_3 a180 ai180 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa180n_1
XMa180n_4 a180 ai180 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa180n_1
XMb180p_1 b180 a180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMb180p_2 b180 a180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb180p_1
XMb180p_3 b180 a180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb180p_1
XMb180p_4 b180 a180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb180p_1
XMb180n_1 b180 a180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the phase 0 copy
XMb180n_2 b180 a180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb180n_1
XMb180n_3 b180 a180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb180n_1
XMb180n_4 b180 a180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb180n_1
XMd180p_1 p180b b180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMd180p_2 p180b b180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd180p_1
XMd180p_3 p180b b180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd180p_1
XMd180p_4 p180b b180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd180p_1
XMd180n_1 p180b b180 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMd180n_2 p180b b180 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd180n_1
XMd180n_3 p180b b180 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd180n_1
XMd180n_4 p180b b180 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd180n_1

XCa270 ai270 c270 cap_cmim w=8.2u l=8.2u $ as the phase 0 copy
Cplate_a270 c270 vss 5f $ plate estimate
XRa270 a270 ai270 vss rppd w=0.5u l=19u b=0 $ as the phase 0 copy
XMa270p_1 a270 ai270 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the phase 0 copy
XMa270p_2 a270 ai270 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa270p_1
XMa270p_3 a270 ai270 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa270p_1
XMa270p_4 a270 ai270 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ split instance, as XMa270p_1
XMa270n_1 a270 ai270 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the phase 0 copy
XMa270n_2 a270 ai270 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa270n_1
XMa270n_3 a270 ai270 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa270n_1
XMa270n_4 a270 ai270 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ split instance, as XMa270n_1
XMb270p_1 b270 a270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMb270p_2 b270 a270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb270p_1
XMb270p_3 b270 a270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb270p_1
XMb270p_4 b270 a270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ split instance, as XMb270p_1
XMb270n_1 b270 a270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the phase 0 copy
XMb270n_2 b270 a270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb270n_1
XMb270n_3 b270 a270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb270n_1
XMb270n_4 b270 a270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ split instance, as XMb270n_1
XMd270p_1 p270b b270 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMd270p_2 p270b b270 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd270p_1
XMd270p_3 p270b b270 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd270p_1
XMd270p_4 p270b b270 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMd270p_1
XMd270n_1 p270b b270 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMd270n_2 p270b b270 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd270n_1
XMd270n_3 p270b b270 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd270n_1
XMd270n_4 p270b b270 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ split instance, as XMd270n_1

* Form the 25% pulses at the outputs
* The phase that starts a pulse drives the PMOS next to the output, so that the rising edge sees a precharged stack.
XMg0pf_1 n0 p270b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ series pair for about 80 fF plus own drains
XMg0pf_2 n0 p270b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg0pf_1
XMg0pf_3 n0 p270b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg0pf_1
XMg0pf_4 n0 p270b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg0pf_1
XMg0pr_1 lo0 p0b n0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches the outer series PMOS
XMg0pr_2 lo0 p0b n0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg0pr_1
XMg0pr_3 lo0 p0b n0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg0pr_1
XMg0pr_4 lo0 p0b n0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg0pr_1
XMg0nr_1 lo0 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ parallel pull-down
XMg0nr_2 lo0 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg0nr_1
XMg0nr_3 lo0 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg0nr_1
XMg0nr_4 lo0 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg0nr_1
XMg0nf_1 lo0 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ matches the other pull-down
XMg0nf_2 lo0 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg0nf_1
XMg0nf_3 lo0 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg0nf_1
XMg0nf_4 lo0 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg0nf_1
Cwire_lo0 lo0 vss 20f $ wire estimate

XMg90pf_1 n90 p0b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMg90pf_2 n90 p0b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg90pf_1
XMg90pf_3 n90 p0b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg90pf_1
XMg90pf_4 n90 p0b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg90pf_1
XMg90pr_1 lo90 p90b n90 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMg90pr_2 lo90 p90b n90 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg90pr_1
XMg90pr_3 lo90 p90b n90 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg90pr_1
XMg90pr_4 lo90 p90b n90 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg90pr_1
XMg90nr_1 lo90 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as the phase 0 copy
XMg90nr_2 lo90 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg90nr_1
XMg90nr_3 lo90 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg90nr_1
XMg90nr_4 lo90 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg90nr_1
XMg90nf_1 lo90 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as the phase 0 copy
XMg90nf_2 lo90 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg90nf_1
XMg90nf_3 lo90 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg90nf_1
XMg90nf_4 lo90 p0b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg90nf_1
Cwire_lo90 lo90 vss 20f $ wire estimate

XMg180pf_1 n180 p90b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMg180pf_2 n180 p90b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg180pf_1
XMg180pf_3 n180 p90b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg180pf_1
XMg180pf_4 n180 p90b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg180pf_1
XMg180pr_1 lo180 p180b n180 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMg180pr_2 lo180 p180b n180 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg180pr_1
XMg180pr_3 lo180 p180b n180 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg180pr_1
XMg180pr_4 lo180 p180b n180 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg180pr_1
XMg180nr_1 lo180 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as the phase 0 copy
XMg180nr_2 lo180 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg180nr_1
XMg180nr_3 lo180 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg180nr_1
XMg180nr_4 lo180 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg180nr_1
XMg180nf_1 lo180 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as the phase 0 copy
XMg180nf_2 lo180 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg180nf_1
XMg180nf_3 lo180 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg180nf_1
XMg180nf_4 lo180 p90b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg180nf_1
Cwire_lo180 lo180 vss 20f $ wire estimate

XMg270pf_1 n270 p180b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMg270pf_2 n270 p180b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg270pf_1
XMg270pf_3 n270 p180b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg270pf_1
XMg270pf_4 n270 p180b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg270pf_1
XMg270pr_1 lo270 p270b n270 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as the phase 0 copy
XMg270pr_2 lo270 p270b n270 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg270pr_1
XMg270pr_3 lo270 p270b n270 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg270pr_1
XMg270pr_4 lo270 p270b n270 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ split instance, as XMg270pr_1
XMg270nr_1 lo270 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as the phase 0 copy
XMg270nr_2 lo270 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg270nr_1
XMg270nr_3 lo270 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg270nr_1
XMg270nr_4 lo270 p270b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg270nr_1
XMg270nf_1 lo270 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as the phase 0 copy
XMg270nf_2 lo270 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg270nf_1
XMg270nf_3 lo270 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg270nf_1
XMg270nf_4 lo270 p180b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ split instance, as XMg270nf_1
Cwire_lo270 lo270 vss 20f $ wire estimate

* Tap lo_ref from phase 0
* The other three phases carry the same buffer and stub, so that the tap loads every phase alike.
XMr0ap r0 p0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small load on the phase node
XMr0an r0 p0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the PMOS width, balanced edges
XMr0bp lo_ref r0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the loopback input
XMr0bn lo_ref r0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half the PMOS width, balanced edges
Cwire_ref0 lo_ref vss 30f $ wire estimate

XMr90ap r90 p90b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the phase 0 copy
XMr90an r90 p90b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the phase 0 copy
XMr90bp ref90 r90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMr90bn ref90 r90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the phase 0 copy
Cwire_ref90 ref90 vss 30f $ wire estimate
Cload_ref90 ref90 vss 5f $ loopback input estimate

XMr180ap r180 p180b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the phase 0 copy
XMr180an r180 p180b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the phase 0 copy
XMr180bp ref180 r180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMr180bn ref180 r180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the phase 0 copy
Cwire_ref180 ref180 vss 30f $ wire estimate
Cload_ref180 ref180 vss 5f $ loopback input estimate

XMr270ap r270 p270b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the phase 0 copy
XMr270an r270 p270b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the phase 0 copy
XMr270bp ref270 r270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as the phase 0 copy
XMr270bn ref270 r270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the phase 0 copy
Cwire_ref270 ref270 vss 30f $ wire estimate
Cload_ref270 ref270 vss 5f $ loopback input estimate

.ends logen
