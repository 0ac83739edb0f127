* Jujra LO generator

.subckt logen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd vss ibias

* Strap the rail of each stage
* Each is the estimated resistance of its rail strap, and the quadrature bench reads each stage's charge across it.
Rrail_divider vdd vdd_divider 0.1
Rrail_buffer vdd vdd_buffer 0.1
Rrail_convert vdd vdd_convert 0.1
Rrail_drive vdd vdd_drive 0.1
Rrail_ref vdd vdd_ref 0.1

* Terminate the reference current
XMbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ long L so the mirrors track it

* Bias the clock gates one gate-source voltage plus 0.19 V above ground
XMcbm pref ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ copy of the reference diode, 50 uA
XMcbp pref pref vdd_divider vdd_divider sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror diode for the clock bias
XMcbo clk_bias pref vdd_divider vdd_divider sg13_lv_pmos w=4u l=0.5u ng=1 $ 1:1 with XMcbp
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
XRla1 vdd_divider i_n vss rppd w=1u l=1.6u b=0 $ 450 ohm, 0.4 V swing
XRla2 vdd_divider i_p vss rppd w=1u l=1.6u b=0 $ matches XRla1
XMta1 i_n q_n sta vss sg13_lv_nmos w=6u l=0.13u ng=3 $ track pair, slave output crossed
XMta2 i_p q_p sta vss sg13_lv_nmos w=6u l=0.13u ng=3 $ matches XMta1
XMha1 i_n i_p sha vss sg13_lv_nmos w=12u l=0.13u ng=6 $ hold pair, twice the track pair for loop gain above one at slow_hot
XMha2 i_p i_n sha vss sg13_lv_nmos w=12u l=0.13u ng=6 $ matches XMha1
XMca1 sta clk_p taila vss sg13_lv_nmos w=16u l=0.13u ng=8 $ steers the whole latch current
XMca2 sha clk_n taila vss sg13_lv_nmos w=16u l=0.13u ng=8 $ matches XMca1
XRta taila vss vss rsil w=2u l=20u b=0 $ about 75 ohm, peaks near 100 mV

* Divide, slave latch tracking on clk_n
XRlb1 vdd_divider q_n vss rppd w=1u l=1.6u b=0 $ as the master latch
XRlb2 vdd_divider q_p vss rppd w=1u l=1.6u b=0 $ as the master latch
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


* Bias the converter gates one threshold above each rail
* Each diode carries the converter's current density, so the converters idle at a tracked
* class-AB current with both devices just on, whatever the corner. The twelve gate resistors
* on each bias node close a loop through the duty cycle of the stages, which rings at about
* 5 ns with 600 fF on the nodes and a 33 uA reference at slow_cold; 3.75 pF on each node damps it.
XMgn_src vbn pref vdd_convert vdd_convert sg13_lv_pmos w=12u l=0.5u ng=2 $ 150 uA, three times XMcbp
XMgn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 37 uA/um, the converter NMOS length
XCgn vbn vss cap_cmim w=50u l=50u $ 3.75 pF, damps the ringing of the shared bias at slow_cold
XMgp_snk vbp ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=1 $ 150 uA, three times XMbias
XMgp vbp vbp vdd_convert vdd_convert sg13_lv_pmos w=8u l=0.13u ng=2 $ twice XMgn, as the converter ratio
XCgp vdd_convert vbp cap_cmim w=50u l=50u $ as XCgn, to the rail the PMOS refer to

* Buffer the I and Q latches
* The pairs answer to the difference of the latch outputs alone, so the buffered phases cross
* at exactly half a period whatever the common-mode ripple of the latches.
XMbi1 bi_n i_p bi_s vss sg13_lv_nmos w=8u l=0.13u ng=2 $ light load on the latch, full switching on 0.3 V
XMbi2 bi_p i_n bi_s vss sg13_lv_nmos w=8u l=0.13u ng=2 $ matches XMbi1
XMbit bi_s ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 500 uA, ten times XMbias
XRbi1 vdd_buffer bi_n vss rppd w=1u l=3.4u b=0 $ about 900 ohm, 0.45 V swing
XRbi2 vdd_buffer bi_p vss rppd w=1u l=3.4u b=0 $ matches XRbi1
XMbq1 bq_n q_p bq_s vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the I buffer
XMbq2 bq_p q_n bq_s vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the I buffer
XMbqt bq_s ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ as the I buffer
XRbq1 vdd_buffer bq_n vss rppd w=1u l=3.4u b=0 $ as the I buffer
XRbq2 vdd_buffer bq_p vss rppd w=1u l=3.4u b=0 $ as the I buffer
Cwire_bi_p bi_p vss 5f $ wire estimate
Cwire_bi_n bi_n vss 5f $ wire estimate
Cwire_bq_p bq_p vss 5f $ wire estimate
Cwire_bq_n bq_n vss 5f $ wire estimate

* Drive the four phases
* Each output pulse starts on the rise of its own phase and ends as the next cell's pulse rises,
* so each cell takes the next one's output as its kill input.
xphase0 bi_p p0 p90 lo0 lo90 ref0 vbn vbp vdd_convert vdd_drive vdd_ref vss logen_phase
xphase90 bq_p p90 p180 lo90 lo180 ref90 vbn vbp vdd_convert vdd_drive vdd_ref vss logen_phase
xphase180 bi_n p180 p270 lo180 lo270 ref180 vbn vbp vdd_convert vdd_drive vdd_ref vss logen_phase
xphase270 bq_n p270 p0 lo270 lo0 ref270 vbn vbp vdd_convert vdd_drive vdd_ref vss logen_phase
Cwire_lo0 lo0 vss 20f $ wire estimate
Cwire_lo90 lo90 vss 20f $ wire estimate
Cwire_lo180 lo180 vss 20f $ wire estimate
Cwire_lo270 lo270 vss 20f $ wire estimate

* Buffer the reference tap in phase with phase 0
* The tap of the 180 degree cell follows its converter, which is in phase with phase 0. The
* second stage drives lo_ref alone, and the three other taps carry no stand-in for its gates.
XMrp lo_ref ref180 vdd_ref vdd_ref sg13_lv_pmos w=16u l=0.13u ng=4 $ full swing into lo_ref's wire and the loopback NAND at ss, 3.5 GHz
XMrn lo_ref ref180 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ half the PMOS width
Cwire_ref0 ref0 vss 3f $ wire estimate, second stage beside the cell
Cwire_ref90 ref90 vss 3f $ as Cwire_ref0
Cwire_ref180 ref180 vss 3f $ as Cwire_ref0
Cwire_ref270 ref270 vss 3f $ as Cwire_ref0
Cwire_lo_ref lo_ref vss 30f $ wire estimate, to the edge of logen

.ends logen


* One phase: three AC-coupled converter stages, the phase driver, the stop inverter, the pulse gate, the pulse end and the tap
* Each converter stage has its NMOS and PMOS gates coupled separately and biased one
* threshold from their own rails, so that neither device works near the trip point of a
* CMOS inverter. The gates settle in about 0.5 ns (5 kohm), short enough to start quickly
* and long against half a period at 1.75 GHz.
.subckt logen_phase in own next lo kill tap vbn vbp vdd_convert vdd_drive vdd_ref vss

* Convert, first stage
XCn1 gn1 in cap_cmim w=7u l=7u $ 73 fF, 85% of the swing onto the gate
XCp1 gp1 in cap_cmim w=7u l=7u $ matches XCn1
Cplate_n1 in vss 2f $ plate estimate
Cplate_p1 in vss 2f $ plate estimate
XRn1 gn1 vbn vss rppd w=0.5u l=10u b=0 $ 5 kohm
XRp1 gp1 vbp vss rppd w=0.5u l=10u b=0 $ matches XRn1
XMn1 c1 gn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ as large as the buffer drives at 3.5 GHz
XMp1 c1 gp1 vdd_convert vdd_convert sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS, as the bias diodes

* Convert, second stage
XCn2 gn2 c1 cap_cmim w=7u l=7u $ as XCn1
XCp2 gp2 c1 cap_cmim w=7u l=7u $ as XCn1
Cplate_n2 c1 vss 2f $ plate estimate
Cplate_p2 c1 vss 2f $ plate estimate
XRn2 gn2 vbn vss rppd w=0.5u l=10u b=0 $ as XRn1
XRp2 gp2 vbp vss rppd w=0.5u l=10u b=0 $ as XRn1
XMn2 c2 gn2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout of two from the first stage
XMp2 c2 gp2 vdd_convert vdd_convert sg13_lv_pmos w=12u l=0.13u ng=3 $ twice the NMOS

* Convert, third stage
XCn3 gn3 c2 cap_cmim w=9u l=9u $ 120 fF, keeps 85% against the larger gates
XCp3 gp3 c2 cap_cmim w=9u l=9u $ matches XCn3
Cplate_n3 c2 vss 3f $ plate estimate
Cplate_p3 c2 vss 3f $ plate estimate
XRn3 gn3 vbn vss rppd w=0.5u l=10u b=0 $ as XRn1
XRp3 gp3 vbp vss rppd w=0.5u l=10u b=0 $ as XRn1
XMn3 c3 gn3 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 $ fanout of about three into the phase driver and the tap
XMp3 c3 gp3 vdd_convert vdd_convert sg13_lv_pmos w=24u l=0.13u ng=6 $ twice the NMOS

* Drive the phase
XMdp own c3 vdd_drive vdd_drive sg13_lv_pmos w=16u l=0.13u ng=8 $ own pulse gate and the previous cell's stop inverter, a little under 60 fF with wire
XMdn own c3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ phases near 48%, so the stop inverter this phase drives is high again well before its pulse
Cwire_own own vss 10f $ wire estimate

* Stop the pulse gate on the next phase
* The pulse itself ends on the next cell's output (XMk below). The stop inverter then closes
* the pulse gate behind it, which ends XMop's fight against XMk and keeps lo low until the own
* phase falls. It is slow on purpose: where it closed the gate first, each pulse ended through
* this cell's own stop inverter and pulse gate, whose mismatch no other edge shares.
XMsp stop next vdd_drive vdd_drive sg13_lv_pmos w=8u l=0.13u ng=4 $ returns stop high as the next phase falls, well before the own phase rises
XMsn stop next vss vss sg13_lv_nmos w=3u l=0.25u ng=1 $ weak, so that the gate closes only as XMk takes hold, 19 to 45 ps after the next lo's midpoint over the corners with no mismatch; long L for a small threshold spread
Cwire_stop stop vss 5f $ wire estimate

* Gate the 25% pulse
* The phase that starts the pulse drives the NMOS next to the output, so that the falling edge sees a discharged stack.
* XMga only holds the output high between the stop inverter's recovery and the next pulse, so it is kept small.
XMga nand own vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1 $ holds the output only
XMgb nand stop vdd_drive vdd_drive sg13_lv_pmos w=16u l=0.13u ng=8 $ closes the gate behind XMk, output stage at fanout of three
XMgc nand own mid vss sg13_lv_nmos w=16u l=0.13u ng=7 $ series pair as strong as XMgb
XMgd mid stop vss vss sg13_lv_nmos w=16u l=0.13u ng=7 $ matches XMgc
XMop lo nand vdd_drive vdd_drive sg13_lv_pmos w=32u l=0.13u ng=12 $ sized for the switch gates' charge within a 3.5 GHz pulse at the slow corners
XMon lo nand vss vss sg13_lv_nmos w=28u l=0.13u ng=12 $ holds lo low once the gate has closed

* End the pulse on the next cell's output
* The next pulse's rise turns XMk on, so the end of this pulse and the start of the next share
* one edge, and whatever moves that edge (the next cell's driver, pulse gate and XMop, and the
* whole chain ahead of them) moves both alike and leaves the I/Q phase. Only XMk's own delay,
* an NMOS driven by a full-swing edge, and the little left of XMop's fight remain to mismatch.
XMk lo kill vss vss sg13_lv_nmos w=28u l=0.13u ng=12 $ as XMon, about 1.75 times XMop's current at slow_hot with full gate drive

* Tap the converter ahead of the driver
* The converter output stays within 50 to 53% of the period, so lo_ref keeps a full
* fundamental. Only the first tap stage sits in each cell, so all four phases carry the same
* tap load.
XMtp tap c3 vdd_ref vdd_ref sg13_lv_pmos w=6u l=0.13u ng=2 $ fanout of about three into the second stage (16/8 um)
XMtn tap c3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ half the PMOS width

.ends logen_phase
