* Jujra bias reference

.subckt bias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd vss

* Set the constant-gm current
XMN1 vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 $ moderate inversion at 50 uA, long for matching
XMN2 vbp vbn ns vss sg13_lv_nmos w=32u l=1u ng=8 $ four times MN1
XRS ns vss vss rppd w=2u l=16.5u b=0 $ 2.2 kohm sets 50 uA, gm of MN1 is 1/RS
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ wide for a low source-gate voltage at 1.08 V
XMP2 vbn vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1

* Start the core
XMS1 su vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 $ weak pull-up, 0.5 uA
XMS2 su vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 $ overpowers MS1 once vbn is up
XMS3 vbp su vbn vss sg13_lv_nmos w=1u l=1u ng=1 $ injects current while su is high

* Copy it to the LNA, balun and TIAs, 50 uA each
XMO1 ibias_lna vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1, saturated to 0.8 V at 1.08 V
XMO2 ibias_balun vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1
XMO3 ibias_i vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1
XMO4 ibias_q vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1

* Reference the LO generator to a gate-source voltage
* The constant-gm current falls to 0.65 of typical at slow_cold, too little for the LO chain.
* Logen gets four times the current of RR less 1.5 times the constant-gm current. RR carries the
* gate-source voltage of MD, which is high at ss and at 85 C, and the share taken off shrinks at
* cold, so logen stays near 50 uA over the corners. The difference is taken at the output because
* a source follower on MD would stack two gate-source voltages, which do not fit 1.08 V at ss and -20 C.
XMR vr vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1, shared by MD and RR
XMD vr vr vss vss sg13_lv_nmos w=4u l=3u ng=1 $ 19 uA, dense enough for its voltage to rise with temperature
XRR vr vss vss rppd w=1u l=60.5u b=0 $ 15.5 kohm, 32 uA
XMK ibias_logen vr vss vss sg13_lv_nmos w=16u l=3u ng=4 $ four fingers like MD, long against the higher drain voltage
XMO5 ibias_logen vbp vdd vdd sg13_lv_pmos w=100u l=1u ng=10 $ 2.5 times MP1, 126 uA less the 76 uA of MK

.ends bias
