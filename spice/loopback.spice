* Jujra loopback coupler

.subckt loopback lo_ref step1 step2 step3 step4 out vdd vss

* Enable the buffer when any step is high
XMe1 e1 step1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ four in series, static only
XMe2 e2 step2 e1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMe1
XMe3 e3 step3 e2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMe1
XMe4 enable_b step4 e3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMe1
XMen1 enable_b step1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parallel pull-down, static only
XMen2 enable_b step2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMen1
XMen3 enable_b step3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMen1
XMen4 enable_b step4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMen1
XMeip enable enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small, the enable is static
XMein enable enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the PMOS width

* Buffer lo_ref, held low while disabled
XMnap drive_b lo_ref vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ NAND pull-up that follows lo_ref, as strong as the stacked pull-down at ss
XMnbp drive_b enable vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ the enable is static, so small
XMnan drive_b lo_ref nand_mid vss sg13_lv_nmos w=8u l=0.13u ng=2 $ stacked pair, falls about as fast as XMnap rises at ss
XMnbn nand_mid enable vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ matches XMnan
XMbp drive drive_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ rail-to-rail into the switches and at most 45 fF at ss, 3 GHz
XMbn drive drive_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ near the PMOS width, drive high 51 to 55% of the period (typ, slow_hot)

* Couple step 1, -45 dBm at the input
* Each step is a cmim divider from the switched buffer into the input, because a single cap of a few fF would fall under the kit minimum. The middle node is grounded while the step is off, so that only the 6 fF output cap loads rf_in.
XMs1ip step1_b step1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local inverse of the step, static
XMs1in step1_b step1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the PMOS width
XMs1tn top1 step1 drive vss sg13_lv_nmos w=4u l=0.13u ng=1 $ switch, about 300 ohm against 41 fF
XMs1tp top1 step1_b drive vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS, completes the transmission gate
XMs1pt top1 step1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds both plates low when off
XMs1pm mid1 step1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ grounds the middle node while the step is off
XCa1 mid1 top1 cap_cmim w=5.2u l=5.2u $ 41 fF from the buffer
Cplate_a1 top1 vss 2.0f $ plate estimate
XCb1 out mid1 cap_cmim w=2u l=2u $ 6 fF into the input, the off-state load
Cplate_b1 mid1 vss 0.3f $ plate estimate

* Couple step 2, -51 dBm at the input
XMs2ip step2_b step2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as step 1
XMs2in step2_b step2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XMs2tn top2 step2 drive vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half of step 1, for half the cap
XMs2tp top2 step2_b drive vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS
XMs2pt top2 step2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XMs2pm mid2 step2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XCa2 mid2 top2 cap_cmim w=3.87u l=3.87u $ 22 fF from the buffer
Cplate_a2 top2 vss 1.1f $ plate estimate
XCg2 mid2 vss cap_cmim w=3.42u l=3.42u $ 18 fF shunt sets the step
XCb2 out mid2 cap_cmim w=2u l=2u $ 6 fF into the input, the off-state load
Cplate_b2 mid2 vss 0.3f $ plate estimate

* Couple step 3, -57 dBm at the input
XMs3ip step3_b step3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as step 1
XMs3in step3_b step3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XMs3tn top3 step3 drive vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, 1 kohm against 10 fF
XMs3tp top3 step3_b drive vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
XMs3pt top3 step3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XMs3pm mid3 step3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XCa3 mid3 top3 cap_cmim w=2.58u l=2.58u $ 10 fF from the buffer
Cplate_a3 top3 vss 0.5f $ plate estimate
XCg3 mid3 vss cap_cmim w=4.47u l=4.47u $ 30 fF shunt sets the step
XCb3 out mid3 cap_cmim w=2u l=2u $ 6 fF into the input, the off-state load
Cplate_b3 mid3 vss 0.3f $ plate estimate

* Couple step 4, -63 dBm at the input
XMs4ip step4_b step4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as step 1
XMs4in step4_b step4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XMs4tn top4 step4 drive vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, 1 kohm against 5 fF
XMs4tp top4 step4_b drive vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
XMs4pt top4 step4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XMs4pm mid4 step4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as step 1
XCa4 mid4 top4 cap_cmim w=1.83u l=1.83u $ 5 fF from the buffer
Cplate_a4 top4 vss 0.2f $ plate estimate
XCg4 mid4 vss cap_cmim w=4.83u l=4.83u $ 35 fF shunt sets the step
XCb4 out mid4 cap_cmim w=2u l=2u $ 6 fF into the input, the off-state load
Cplate_b4 mid4 vss 0.3f $ plate estimate

* Load the output with its wire
Cwire_out out vss 3f $ wire estimate

.ends loopback
