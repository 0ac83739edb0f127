* Jujra bias reference

.subckt bias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd vss

* constant-gm core
XMN1 vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 $ moderate inversion at 50 uA, long for matching
XMN2 vbp vbn ns vss sg13_lv_nmos w=32u l=1u ng=8 $ four times MN1
XRS ns vss vss rppd w=2u l=16.5u b=0 $ 2.2 kohm sets 50 uA, gm of MN1 is 1/RS
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ wide for a low source-gate voltage at 1.08 V
XMP2 vbn vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1

* start-up
XMS1 su vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 $ weak pull-up, 0.5 uA
XMS2 su vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 $ overpowers MS1 once vbn is up
XMS3 vbp su vbn vss sg13_lv_nmos w=1u l=1u ng=1 $ injects current while su is high

* outputs, 50 uA each
XMO1 ibias_lna vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1, saturated to 0.8 V at 1.08 V
XMO2 ibias_balun vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1
XMO3 ibias_i vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1
XMO4 ibias_q vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1
XMO5 ibias_logen vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ matches MP1

.ends bias
