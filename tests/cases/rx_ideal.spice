* Ideal receiver with known answers for the bench tests
* Written for the tests alone: a matched 50 ohm input, an ideal I/Q mixer at the bench's
* frf with gain ideal_gain and phase ideal_phase, a first-order low-pass, tanh limiting at ideal_sat, fixed rail
* loads and ideal loopback currents. The deck that includes it sets those parameters.
* ideal_cross couples I into Q in the low-pass, so that its tail turns as it shrinks (pole at
* -(1 - j ideal_cross)/(1k ideal_clp), settled vector divided by 1 - j ideal_cross). ideal_offset_i
* and ideal_offset_q add a fixed output offset, and ideal_ramp a linear ramp on I between
* ideal_ramp_from and ideal_ramp_to that drops back to zero at its end.
.subckt rx rf_in lo2x_p lo2x_n lb_step1 lb_step2 lb_step3 lb_step4 ip in qp qn vdd vss

* Input match
rin rf_in vss {ideal_rin}
lshunt rf_in vss {ideal_lshunt}

* Rails and known loads
Rrail_bias vdd vdd_bias 0.1
Rrail_lna vdd vdd_lna 0.1
Rrail_balun vdd vdd_balun 0.1
Rrail_core vdd vdd_core 0.1
Rrail_logen vdd vdd_logen 0.1
Rrail_loopback vdd vdd_loopback 0.1
rload_bias vdd_bias vss 1000
rload_lna vdd_lna vss 240
rload_balun vdd_balun vss 360
rload_core vdd_core vss 320
rload_logen vdd_logen vss 96
rload_loopback vdd_loopback vss 14400

* Ideal mixer, low-pass of 1 kohm and ideal_clp, and limiting
bmix_i mix_i vss v = {ideal_gain}*v(rf_in)*2*cos(2*pi*{frf}*time + {ideal_phase}*pi/180)
bmix_q mix_q vss v = {ideal_gain}*v(rf_in)*2*sin(2*pi*{frf}*time + {ideal_phase}*pi/180)
rlp_i mix_i lp_i 1k noisy=0
clp_i lp_i vss {ideal_clp}
rlp_q mix_q lp_q 1k noisy=0
clp_q lp_q vss {ideal_clp}
gcross_i lp_i vss lp_q vss {ideal_cross/1k}
gcross_q vss lp_q lp_i vss {ideal_cross/1k}

* Output offset and ramp
bdrift_i drift_i vss v = {ideal_offset_i} + ((time > {ideal_ramp_from}) && (time < {ideal_ramp_to}) ? {ideal_ramp}*(time - {ideal_ramp_from})/({ideal_ramp_to} - {ideal_ramp_from}) : 0)
bdrift_q drift_q vss v = {ideal_offset_q}
bip ip_drive vss v = 0.55 + {ideal_sat}*tanh(v(lp_i)/{ideal_sat})/2 + v(drift_i)/2
bin in_drive vss v = 0.55 - {ideal_sat}*tanh(v(lp_i)/{ideal_sat})/2 - v(drift_i)/2
rnoise_ip ip_drive ip {ideal_rnoise}
rnoise_in in_drive in {ideal_rnoise}
bqp qp vss v = 0.55 + {ideal_sat}*tanh(v(lp_q)/{ideal_sat})/2 + v(drift_q)/2
bqn qn vss v = 0.55 - {ideal_sat}*tanh(v(lp_q)/{ideal_sat})/2 - v(drift_q)/2

* Noiseless RF outputs for the frozen-switch analyses, and gate nodes to strap
erfp rfp vss rf_in vss 5
erfn rfn vss rf_in vss -5
xcore gate_bias gates_ideal
rgate_bias gate_bias vss 1k noisy=0

* Loopback currents into the input, one step each
bstep1 vss rf_in i = {ideal_step1}*v(lb_step1)/{vdd}*sin(2*pi*{frf}*time)
bstep2 vss rf_in i = {ideal_step2}*v(lb_step2)/{vdd}*sin(2*pi*{frf}*time)
bstep3 vss rf_in i = {ideal_step3}*v(lb_step3)/{vdd}*sin(2*pi*{frf}*time)
bstep4 vss rf_in i = {ideal_step4}*v(lb_step4)/{vdd}*sin(2*pi*{frf}*time)
.ends rx

.subckt gates_ideal bias
rlo lo_bias bias 1k noisy=0
r0 g0 bias 1k
r90 g90 bias 1k
r180 g180 bias 1k
r270 g270 bias 1k
.ends gates_ideal
