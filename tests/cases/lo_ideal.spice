* Ideal LO path with known answers for the quadrature bench test
* Written for the tests alone: four 25% pulse trains at the bench's frf with 10 ps edges, each
* with its own extra delay (skew_N, seconds) and width (width_N, share of the period), straight
* onto gate nodes g0 to g270 of a stand-in core. Phases 90 and 270 start at place_90 and
* place_270 of the period, so that swapping them reverses the sense of rotation. The deck that
* includes it sets the parameters. Pulse lo270 starts from floor_270 in place of 0 V. Each rail strap of logen carries a known current (amps_N),
* the RF nodes sit at rf_level, and a stand-in switch model turns on 0.1 V above 0.35 V, so the
* bench's replica reads a turn-on level of rf_level + 0.45 V.
.subckt logen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd vss ibias
rbias ibias vss 10k
ri_p i_p vss 1k $ nodes the deck starts with .ic
ri_n i_n vss 1k
rq_p q_p vss 1k
rq_n q_n vss 1k
vlo0 lo0 vss pulse(0 {vdd} {1n + skew_0} 10p 10p {width_0/frf - 10p} {1/frf})
vlo90 lo90 vss pulse(0 {vdd*live_90} {1n + place_90/frf + skew_90} 10p 10p {width_90/frf - 10p} {1/frf})
vlo180 lo180 vss pulse(0 {vdd} {1n + 0.5/frf + skew_180} 10p 10p {width_180/frf - 10p} {1/frf})
vlo270 lo270 vss pulse({floor_270} {vdd} {1n + place_270/frf + skew_270} 10p 10p {width_270/frf - 10p} {1/frf})
vref lo_ref vss pulse(0 {vdd} 1n 10p 10p {0.5/frf - 10p} {1/frf})
rrail_divider vdd vdd_divider 0.1
rrail_buffer vdd vdd_buffer 0.1
rrail_convert vdd vdd_convert 0.1
rrail_drive vdd vdd_drive 0.1
rrail_ref vdd vdd_ref 0.1
idivider vdd_divider vss {amps_divider}
ibuffer vdd_buffer vss {amps_buffer}
iconvert vdd_convert vss {amps_convert}
idrive vdd_drive vss {amps_drive}
iref vdd_ref vss {amps_ref}
.ends logen

.subckt core rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd vss ibias_i ibias_q
r0 lo0 g0 1
r90 lo90 g90 1
r180 lo180 g180 1
r270 lo270 g270 1
c0 g0 vss 10f
c90 g90 vss 10f
c180 g180 vss 10f
c270 g270 vss 10f
ri ibias_i vss 10k
vrfp rfp vss {rf_level}
vrfn rfn vss {rf_level}
rq ibias_q vss 10k
.ends core

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
bchannel d s i={w/l*1e-6}*max(v(g,s) - 0.35, 0)*v(d,s)/0.05
.ends sg13_lv_nmos

.subckt loopback lo_ref step1 step2 step3 step4 out vdd vss
rload lo_ref vss 10k
rout out vss 50
.ends loopback

