* Jujra LNA

.subckt lna_open in out fb vdd vss ibias

* ESD share
CESD in vss 100f $ estimate of the pad diodes seen at rf_in

* input coupling
* Plate estimates are 2% of each cap_cmim. Metal5 over substrate is about 0.5% in the
* PDK's extraction deck, and the rest covers fringe and wiring.
XCN in gn cap_cmim w=40u l=40u $ 2.4 pF, 10% loss against the NMOS gate
CCNP gn vss 48f $ plate estimate
XCP in gp cap_cmim w=40u l=40u $ 2.4 pF, small beside Rf in the feedback path
CCPP gp vss 48f $ plate estimate

* NMOS bias
XMD ibias ibias vss vss sg13_lv_nmos w=1.29u l=0.13u ng=1 $ 1/85 of MN for 4.9 mA
XRB ibias gn vss rppd w=0.5u l=38u b=0 $ 20 kohm keeps RF off the replica

* inverter
XMN out gn vss vss sg13_lv_nmos w=110u l=0.13u ng=22 $ most gm for the Cin budget
XMP out gp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 $ holds out near 0.45 V
XRF fb gp vss rppd w=4u l=2.4u b=0 $ 175 ohm, 50 ohm input at this gain

.ends lna_open

* The lna_loop testbench opens the Rf loop between out and fb of lna_open.
.subckt lna in out vdd vss ibias
XOPEN in out out vdd vss ibias lna_open
.ends lna
