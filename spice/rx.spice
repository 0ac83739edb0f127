* Jujra receiver top level
.subckt rx rf_in lo2x_p lo2x_n lb_step1 lb_step2 lb_step3 lb_step4 ip in qp qn vdd vss

* Supply rails, one branch a block
* Each is the estimated resistance of its rail strap, and the benches read the block currents across it.
Rrail_bias vdd vdd_bias 0.1
Rrail_lna vdd vdd_lna 0.1
Rrail_balun vdd vdd_balun 0.1
Rrail_core vdd vdd_core 0.1
Rrail_logen vdd vdd_logen 0.1
Rrail_loopback vdd vdd_loopback 0.1

* Blocks
xbias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd_bias vss bias
xlna rf_in lna_out vdd_lna vss ibias_lna lna
xbalun lna_out rfp rfn vdd_balun vss ibias_balun balun
xcore rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd_core vss ibias_i ibias_q core
xlogen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd_logen vss ibias_logen logen
xloopback lo_ref lb_step1 lb_step2 lb_step3 lb_step4 rf_in vdd_loopback vss loopback

* Wire estimates between blocks
Cw_lna_out lna_out vss 10f $ 60 um of Metal3 from LNA to balun
Cw_rfp rfp vss 8f $ 50 um of Metal3 from balun to the switch quad
Cw_rfn rfn vss 8f $ same length as rfp
Cw_lo0 lo0 vss 12f $ 80 um of Metal4 from the last LO stage to the core
Cw_lo90 lo90 vss 12f $ equal length on every phase
Cw_lo180 lo180 vss 12f
Cw_lo270 lo270 vss 12f
Cw_lo_ref lo_ref vss 15f $ 100 um of Metal4 to the loopback buffer
Cw_ibias_i ibias_i vss 20f $ bias lines are long but quiet
Cw_ibias_q ibias_q vss 20f
.ends rx
