* Jujra mixer and TIA core

.subckt core rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd vss ibias_i ibias_q

* Couple the LO phases onto the gates
XCg0 g0 lo0 cap_cmim w=14.1u l=14.1u $ 0.3 pF over about 0.1 pF of gate and wire, 0.9 V step at 1.2 V
XCg90 g90 lo90 cap_cmim w=14.1u l=14.1u $ as g0
XCg180 g180 lo180 cap_cmim w=14.1u l=14.1u $ as g0
XCg270 g270 lo270 cap_cmim w=14.1u l=14.1u $ as g0

* Bias the switch gates
XRg0 g0 lo_bias vss rppd w=0.5u l=19u b=0 $ 10 kohm, 4 ns with the coupling and gate caps
XRg90 g90 lo_bias vss rppd w=0.5u l=19u b=0 $ as g0
XRg180 g180 lo_bias vss rppd w=0.5u l=19u b=0 $ as g0
XRg270 g270 lo_bias vss rppd w=0.5u l=19u b=0 $ as g0
XClo_bias lo_bias vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, small to keep the start-up short

* Steer the RF current into the TIAs
Xmixer rfp rfn g0 g90 g180 g270 sum_ip sum_in sum_qp sum_qn vss core_mixer
Xtia_i sum_ip sum_in ip in ip in lo_bias vdd vss ibias_i core_tia
Xtia_q sum_qp sum_qn qp qn qp qn lo_bias vdd vss ibias_q core_tia

.ends core


.subckt core_mixer rfp rfn g0 g90 g180 g270 sum_ip sum_in sum_qp sum_qn vss

* Switch into the I TIA
XMi1 rfp g0 sum_ip vss sg13_lv_nmos w=35u l=0.13u ng=10 $ 30 ohm on, 38 ohm at slow_cold
XMi2 rfp g180 sum_in vss sg13_lv_nmos w=35u l=0.13u ng=10 $ as XMi1
XMi3 rfn g0 sum_in vss sg13_lv_nmos w=35u l=0.13u ng=10 $ as XMi1
XMi4 rfn g180 sum_ip vss sg13_lv_nmos w=35u l=0.13u ng=10 $ as XMi1

* Switch into the Q TIA
XMq1 rfp g90 sum_qp vss sg13_lv_nmos w=35u l=0.13u ng=10 $ as XMi1
XMq2 rfp g270 sum_qn vss sg13_lv_nmos w=35u l=0.13u ng=10 $ as XMi1
XMq3 rfn g90 sum_qn vss sg13_lv_nmos w=35u l=0.13u ng=10 $ as XMi1
XMq4 rfn g270 sum_qp vss sg13_lv_nmos w=35u l=0.13u ng=10 $ as XMi1

.ends core_mixer


* The loop closes outside this cell, from drive_p and drive_n to out_p and out_n, so that
* the tia_loop testbench can open it with Tian probes.
.subckt core_tia sum_p sum_n out_p out_n drive_p drive_n lo_bias vdd vss ibias

* Mirror the reference current
XMref ibias ibias ref_src vss sg13_lv_nmos w=24u l=1u ng=6 $ ibias termination, unit of the sinks, wide for their low saturation voltage
XRref ref_src vss vss rppd w=1u l=3.75u b=0 $ 1 kohm, 50 mV as across the sink degeneration
XMpfeed pbias ibias pfeed_src vss sg13_lv_nmos w=24u l=1u ng=6 $ copy of XMref
XRpfeed pfeed_src vss vss rppd w=1u l=3.75u b=0 $ same as XRref
XMpdiode pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 50 uA
XMnfeed nbias pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ half of XMpdiode
XMndiode nbias nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 $ 25 uA, weak inversion so that the CMFB tail saturates near 0.1 V

* Add a share of the LO gate bias
XMlo_feed lo_bias pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ 25 uA
XRlo_bias lo_bias lo_diode vss rppd w=0.5u l=27u b=0 $ 14 kohm lifts lo_bias to about 0.76 V
XMlo_diode lo_diode lo_diode vss vss sg13_lv_nmos w=4u l=1u ng=1 $ follows the switch threshold

* Sink the level-shift current
XMsink_p sum_p ibias sink_src_p vss sg13_lv_nmos w=19.2u l=1u ng=6 $ 40 uA, 0.8 units, 0.12 V across Rf leaves the input pair out of triode at slow_hot
XRsink_p sink_src_p vss vss rppd w=1.3u l=3.75u b=0 $ 750 ohm, 30 mV cuts the sink noise and leaves it saturated at slow_hot
XMsink_n sum_n ibias sink_src_n vss sg13_lv_nmos w=19.2u l=1u ng=6 $ matches XMsink_p
XRsink_n sink_src_n vss vss rppd w=1.3u l=3.75u b=0 $ matches XRsink_p

* Amplify in the input stage
XMtail tail pbias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 $ 290 uA, wide to keep its drop small at 1.08 V
XMin_p stage1_n sum_p tail tail sg13_lv_pmos w=160u l=0.3u ng=32 $ weak inversion, a low source-gate voltage keeps XMtail saturated at 1.08 V
XMin_n stage1_p sum_n tail tail sg13_lv_pmos w=160u l=0.3u ng=32 $ matches XMin_p
XMload_p stage1_p cmfb vss vss sg13_lv_nmos w=13.2u l=0.5u ng=4 $ 165 uA, 6.6 times the CMFB diode
XMload_n stage1_n cmfb vss vss sg13_lv_nmos w=13.2u l=0.5u ng=4 $ matches XMload_p

* Keep the first stage from latching
* A small fixed pull-up on each first-stage node stops the TIA from latching with its outputs
* high and the input pair cut off through Rf.
XMkeep_p stage1_p pbias vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 $ 15 uA, a tenth of the pair current
XMkeep_n stage1_n pbias vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 $ matches XMkeep_p

* Drive the outputs
XMdrive_p drive_p stage1_p vss vss sg13_lv_nmos w=40u l=0.13u ng=10 $ 6 mS at 0.5 mA sets the second pole
XMdrive_n drive_n stage1_n vss vss sg13_lv_nmos w=40u l=0.13u ng=10 $ matches XMdrive_p
XMsource_p drive_p pbias vdd vdd sg13_lv_pmos w=130u l=0.5u ng=26 $ 650 uA covers the sink and full-scale Rf current
XMsource_n drive_n pbias vdd vdd sg13_lv_pmos w=130u l=0.5u ng=26 $ matches XMsource_p

* Compensate with Miller caps
* Part of each Miller cap is cross-coupled to the other output. The differential loop then sees
* 0.525 pF and runs fast enough to hold the inputs below the mixer's switched-capacitor shunt,
* while the common-mode loop still sees 1.5 pF and keeps its margin and DC gain.
XRzero_p stage1_p zero_p vss rppd w=2u l=1.6u b=0 $ above 1/gm of the output stage, its zero buys back the margin of the smaller differential cap
XCmiller_p zero_p drive_p cap_cmim w=25.98u l=25.98u $ 1.0125 pF, 1.5 pF with XCcross_n for the common mode as before
XRzero_n stage1_n zero_n vss rppd w=2u l=1.6u b=0 $ matches XRzero_p
XCmiller_n zero_n drive_n cap_cmim w=25.98u l=25.98u $ matches XCmiller_p
XCcross_p zero_p drive_n cap_cmim w=18.03u l=18.03u $ 0.4875 pF leaves 0.525 pF for the differential loop
XCcross_n zero_n drive_p cap_cmim w=18.03u l=18.03u $ matches XCcross_p

* Feed back through Rf and Cf
XRf_p sum_p out_p vss rppd w=2u l=23.5u b=0 $ 3.1 kohm, the gain the front end leaves to the TIA at slow_cold and 3.5 GHz
XCf_p sum_p out_p cap_cmim w=33.8u l=33.8u $ 1.71 pF, RfCf 5.3 ns
XRf_n sum_n out_n vss rppd w=2u l=23.5u b=0 $ matches XRf_p
XCf_n sum_n out_n cap_cmim w=33.8u l=33.8u $ matches XCf_p

* Absorb the RF and LO current
* Cin is split in two with opposite orientation so that each input carries one bottom plate.
XCin_a sum_p sum_n cap_cmim w=36.5u l=36.5u $ 2 pF, 4 pF differential with its twin, holds the margin of the faster loop
XCin_b sum_n sum_p cap_cmim w=36.5u l=36.5u $ twin of XCin_a, bottom plate on the other input

* Set the common-mode reference
XRcm_top vdd cm_ref vss rppd w=0.5u l=115u b=0 $ 60 kohm over 50 kohm, 0.46 of vdd centres the output swing
XRcm_bottom cm_ref vss vss rppd w=0.5u l=96u b=0 $ 50 kohm, with XRcm_top sets 0.46 of vdd
XCcm_ref cm_ref vss cap_cmim w=25.8u l=25.8u $ 1 pF

* Sense and correct the output common mode
XRsense_p out_p cm vss rppd w=0.5u l=38.5u b=0 $ 20 kohm, light beside Rf
XRsense_n out_n cm vss rppd w=0.5u l=38.5u b=0 $ matches XRsense_p
XCsense_p out_p cm cap_cmim w=18.3u l=18.3u $ 0.5 pF, its zero cancels the sense pole
XCsense_n out_n cm cap_cmim w=18.3u l=18.3u $ matches XCsense_p
XMcm_tail cm_deg_left nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 $ 25 uA, matches XMndiode, saturated near 0.1 V
XMcm_tail_right cm_deg_right nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 $ matches XMcm_tail
XMcm_sense cm_left cm cm_deg_left vss sg13_lv_nmos w=40u l=2u ng=8 $ 2 um for a low threshold, wide for weak inversion, so the tail stays saturated
XMcm_ref cm_right cm_ref cm_deg_right vss sg13_lv_nmos w=40u l=2u ng=8 $ matches XMcm_sense
XRcm_left cm_deg_left cm_tail vss rppd w=1u l=7.2u b=0 $ 2 kohm, with XRcm_right between the two tails it cuts the CMFB gain for phase margin without a DC drop
XRcm_right cm_deg_right cm_tail vss rppd w=1u l=7.2u b=0 $ matches XRcm_left
XMcm_left cm_left cm_left vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ wide, so the sense side takes the whole tail and the loop cannot latch
XMcm_right cm_right cm_right vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ matches XMcm_left
XMcm_mirror cmfb cm_right vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ 1:1, sign of the loop taken from the reference side
XMcm_diode cmfb cmfb vss vss sg13_lv_nmos w=2.25u l=0.5u ng=1 $ same L as the first-stage loads, 1/6 of one, centres the CMFB split over the corners

.ends core_tia
