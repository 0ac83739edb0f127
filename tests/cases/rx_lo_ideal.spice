* Ideal receiver with known LO phases for the quadrature_rx bench test
* Written for the tests alone. The LO generator is four 25% pulse trains at the bench's frf
* with 10 ps edges straight onto the gate nodes of a stand-in core, each with its own extra
* delay (skew_N, seconds). From t_late on, lo0 takes the delay late_0 in place of skew_0.
* Phases 90 and 270 start at place_90 and place_270 of the period, so that swapping them
* reverses the sense of rotation, and live_90 scales lo90 (0 leaves it dead). logen draws
* amps_logen from its rail. The other blocks are resistors, so the receiver is at rest.
.subckt logen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd vss ibias
rbias ibias vss 10k
ri_p i_p vss 1k $ nodes the deck starts with .ic
ri_n i_n vss 1k
rq_p q_p vss 1k
rq_n q_n vss 1k
ilogen vdd vss {amps_logen}
vearly0 early0 vss pulse(0 {vdd} {1n + skew_0} 10p 10p {0.25/frf - 10p} {1/frf})
vlate0 late0 vss pulse(0 {vdd} {1n + late_0} 10p 10p {0.25/frf - 10p} {1/frf})
blo0 lo0 vss v = time < {t_late} ? v(early0) : v(late0)
vlo90 lo90 vss pulse(0 {vdd*live_90} {1n + place_90/frf + skew_90} 10p 10p {0.25/frf - 10p} {1/frf})
vlo180 lo180 vss pulse(0 {vdd} {1n + 0.5/frf + skew_180} 10p 10p {0.25/frf - 10p} {1/frf})
vlo270 lo270 vss pulse(0 {vdd} {1n + place_270/frf + skew_270} 10p 10p {0.25/frf - 10p} {1/frf})
rref lo_ref vss 10k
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
rip ip vss 10k
rin in vss 10k
rqp qp vss 10k
rqn qn vss 10k
.ends core

.subckt bias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd vss
rlna ibias_lna vss 10k
rbalun ibias_balun vss 10k
ri ibias_i vss 10k
rq ibias_q vss 10k
rlogen ibias_logen vss 10k
.ends bias

.subckt lna in out vdd vss ibias
rin in vss 50
rout out vss 1k
.ends lna

.subckt balun in outp outn vdd vss ibias
rp outp vss 1k
rn outn vss 1k
.ends balun

.subckt loopback lo_ref step1 step2 step3 step4 out vdd vss
rout out vss 1meg
.ends loopback
