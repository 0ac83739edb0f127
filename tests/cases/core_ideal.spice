* Ideal balun, core and LO generator with known answers for the model bench test
* Written for the tests alone. The balun turns lna_out about drive_dc into a balanced voltage of
* gain ideal_balun. The core squares that voltage and passes it through a first-order low-pass of
* time constant ideal_tau onto I, and ideal_q times it onto Q, so a drive of amplitude A settles at
* ideal_k (ideal_balun A)^2 / 2 on I. The LO generator copies lo2x_p onto lo0 and so onto gate g0,
* so that a test can read the LO frequency of each tone. The deck that includes it sets the
* parameters.
.subckt bias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd vss
rlna ibias_lna vss 10k
rbalun ibias_balun vss 10k
ri ibias_i vss 10k
rq ibias_q vss 10k
rlogen ibias_logen vss 10k
.ends bias

.subckt logen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd vss ibias
rin_p lo2x_p vss 50
rin_n lo2x_n vss 50
e0 lo0 vss lo2x_p vss 1
r90 lo90 vss 1k
r180 lo180 vss 1k
r270 lo270 vss 1k
rref lo_ref vss 1k
ri_p i_p vss 1k $ nodes the deck starts with .ic
ri_n i_n vss 1k
rq_p q_p vss 1k
rq_n q_n vss 1k
rbias ibias vss 10k
.ends logen

.subckt balun in outp outn vdd vss ibias
rin in vss 100k
bp outp vss v = 0.5 + {ideal_balun}*(v(in) - {drive_dc})/2
bn outn vss v = 0.5 - {ideal_balun}*(v(in) - {drive_dc})/2
rbias ibias vss 10k
.ends balun

.subckt core rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd vss ibias_i ibias_q
rp rfp vss 1k
rn rfn vss 1k
bsquare square vss v = {ideal_k}*(v(rfp) - v(rfn))^2
rlow square low 1k noisy=0
clow low vss {ideal_tau/1k}
bip ip vss v = 0.6 + v(low)/2
bin in vss v = 0.6 - v(low)/2
bqp qp vss v = 0.6 + {ideal_q}*v(low)/2
bqn qn vss v = 0.6 - {ideal_q}*v(low)/2
r0 lo0 g0 1
r90 lo90 g90 1
r180 lo180 g180 1
r270 lo270 g270 1
c0 g0 vss 10f
c90 g90 vss 10f
c180 g180 vss 10f
c270 g270 vss 10f
rsum_ip sum_ip vss 1k $ nodes the deck hints
rsum_in sum_in vss 1k
rsum_qp sum_qp vss 1k
rsum_qn sum_qn vss 1k
ri ibias_i vss 10k
rq ibias_q vss 10k
.ends core

.subckt loopback lo_ref step1 step2 step3 step4 out vdd vss
rload lo_ref vss 10k
rout out vss 50
.ends loopback
