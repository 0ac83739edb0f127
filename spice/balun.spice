* Jujra balun

.subckt balun in outp outn vdd vss ibias

* reference diode and mirror
XMD ibias ibias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ sink and CS are 32 and 26 times this width
XMDS nd ibias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ matches MD
XMDP nd nd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 50 uA at a modest source-gate voltage
XMRP gr nd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ matches MDP, feeds the CG replica

* CG gate replica
XMR gr gr sr vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 1/30 of MCG
XRR sr vss vss rppd w=1u l=15u b=0 $ 4 kohm, replica source at 0.2 V
XRG gr gcg vss rppd w=0.5u l=19u b=0 $ 10 kohm filter
XCG gcg vss cap_cmim w=30u l=30u $ 1.35 pF, AC ground for the CG gate
CCGP gcg vss 27f $ plate estimate

* CS gate and sink bias
XRS ibias gcs vss rppd w=0.5u l=38u b=0 $ 20 kohm keeps RF off the diode
XRK ibias gk vss rppd w=0.5u l=19u b=0 $ 10 kohm filter
XCK gk vss cap_cmim w=20u l=20u $ 0.6 pF keeps the sink gate quiet
CCKP gk vss 12f $ plate estimate

* input coupling
* Plate estimates are 2% of each cap_cmim. Metal5 over substrate is about 0.5% in the
* PDK's extraction deck, and the rest covers fringe and wiring.
XCI1 in gcs cap_cmim w=50u l=50u $ 3.75 pF, 7% loss against the CS gate
CCI1P gcs vss 75f $ plate estimate
XCI2A in scg cap_cmim w=50u l=50u $ two of 3.75 pF, 12 ohm at 1.75 GHz beside the 65 ohm CG input
XCI2B in scg cap_cmim w=50u l=50u $ matches XCI2A
CCI2P scg vss 150f $ plate estimate

* CS side
XMCS dn gcs vss vss sg13_lv_nmos w=130u l=0.13u ng=26 $ 1.35 mA, gm near the CG side

* CG side
XMK scg gk vss vss sg13_lv_nmos w=160u l=0.13u ng=32 $ sink, saturated at 0.2 V
XMCG dp gcg scg vss sg13_lv_nmos w=120u l=0.13u ng=24 $ 1.2 mA, 65 ohm input

* self-biased loads
* Each PMOS load is a diode at DC through its 20 kohm gate resistor and a current source
* at RF, where the gate cap holds the gate to vdd. This sets the drains near 0.6 V
* without a common-mode loop.
XMLP dp gp vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32 $ drain near 0.6 V, long for output resistance
XRLP dp gp vss rppd w=0.5u l=38u b=0 $ 20 kohm, DC only
XCLP gp vdd cap_cmim w=25u l=25u $ 0.94 pF, RC corner below 10 MHz
CCLPP gp vss 19f $ plate estimate
XMLN dn gnl vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32 $ matches MLP
XRLN dn gnl vss rppd w=0.5u l=38u b=0 $ matches XRLP
XCLN gnl vdd cap_cmim w=25u l=25u $ matches XCLP
CCLNP gnl vss 19f $ plate estimate

* output coupling
XCOP dp outp cap_cmim w=45u l=45u $ 3 pF, 17 ohm at 3 GHz into the mixer path
CCOPP outp vss 61f $ plate estimate
XCON dn outn cap_cmim w=45u l=45u $ matches XCOP
CCONP outn vss 61f $ plate estimate

.ends balun
