* Jujra LNA

.subckt lna_open in out fb level gn vdd vss ibias

* Load the input with the pad diodes
CESD in vss 100f $ estimate of the pad diodes seen at rf_in

* Couple the input onto both gates and the feedback
* Plate estimates are 2% of each cap_cmim. Metal5 over substrate is about 0.5% in the
* PDK's extraction deck, and the rest covers fringe and wiring.
XCN in gn cap_cmim w=40u l=40u $ 2.4 pF, 10% loss against the NMOS gate
CCNP gn vss 48f $ plate estimate
XCP in gp cap_cmim w=40u l=40u $ 2.4 pF, 10% loss against the PMOS gate
CCPP gp vss 48f $ plate estimate
XCF in rf cap_cmim w=40u l=40u $ 2.4 pF keeps DC off the output, so the level loop can set it
CCFP rf vss 48f $ plate estimate

* Amplify in the inverter
XMN out gn vss vss sg13_lv_nmos w=120u l=0.13u ng=24 $ most gm for the Cin budget
XMP out gp vdd vdd sg13_lv_pmos w=130u l=0.13u ng=26 $ matches the NMOS gm, current set by XMPR
XRF fb rf vss rppd w=4u l=2.4u b=0 $ 175 ohm, 50 ohm input at this gain

* Set the current through the PMOS
XMD ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 $ long for a low drain voltage on XMM
XMM pref ibias vss vss sg13_lv_nmos w=16u l=1u ng=4 $ 100 uA, twice XMD
XMPR pref pref vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ 1/52 of XMP for 5 mA
XRB pref gp vss rppd w=0.5u l=38u b=0 $ 20 kohm keeps RF off the replica

* Hold the output at half the supply
* The NMOS gate is driven by a slow loop, so the NMOS takes whatever current the PMOS sets and
* both keep their saturation margin at every corner. The loop's dominant pole is the NMOS gate
* with XCN, and its gain bandwidth is set by the tail current.
XRT vdd ref vss rppd w=0.5u l=96u b=0 $ 50 kohm, half of vdd with XRBOT
XRBOT ref vss vss rppd w=0.5u l=96u b=0 $ matches XRT
XCREF ref vss cap_cmim w=18.3u l=18.3u $ 0.5 pF filters the supply
XRS out sense vss rppd w=0.5u l=96u b=0 $ 50 kohm keeps RF off the pair
XMA load sense tail vss sg13_lv_nmos w=4u l=1u ng=1 $ weak inversion leaves room for the tail
XMB level ref tail vss sg13_lv_nmos w=4u l=1u ng=1 $ matches XMA
XMLA load load vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ mirror load
XMLB level load vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ matches XMLA
XRTAIL tail vss vss rppd w=0.5u l=385u b=0 $ 200 kohm, about 2 uA for a 5 to 15 MHz loop

.ends lna_open

* The lna_loop testbench opens the Rf loop between out and fb, and the level loop between level and gn.
.subckt lna in out vdd vss ibias
XOPEN in out out level level vdd vss ibias lna_open
.ends lna
