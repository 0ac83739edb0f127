* Jujra defined start for whole-receiver transients

* Start the divider latches in one state
* The node sets do the same for an operating point with the LO at rest, which would otherwise
* settle on the balanced point of each latch.
.ic v(xrx.xlogen.i_p)={vdd} v(xrx.xlogen.i_n)={vdd-0.5} v(xrx.xlogen.q_p)={vdd} v(xrx.xlogen.q_n)={vdd-0.5}
.nodeset v(xrx.xlogen.i_p)={vdd} v(xrx.xlogen.i_n)={vdd-0.5} v(xrx.xlogen.q_p)={vdd} v(xrx.xlogen.q_n)={vdd-0.5}

* Start the LO outputs in one state
* Each LO pulse ends as the next one rises, so with the LO at rest the four outputs form a
* ring that the operating point can settle anywhere on; without this hint one mismatch sample
* at slow_cold needed ngspice's transient fallback.
.nodeset v(xrx.lo0)={vdd} v(xrx.lo90)=0 v(xrx.lo180)={vdd} v(xrx.lo270)=0

* Operating-point hints for the TIAs
* The hints hold each TIA away from its latched state (outputs high, input pair cut off), and
* the 1 Gohm shunt gives every node a path to ground. Without them gmin and source stepping
* can both fail on the core with the balun, and ngspice falls back to a transient operating point.
.option rshunt=1e9
.nodeset v(xrx.xcore.sum_ip)={0.46*vdd-0.2} v(xrx.xcore.sum_in)={0.46*vdd-0.2} v(xrx.xcore.sum_qp)={0.46*vdd-0.2} v(xrx.xcore.sum_qn)={0.46*vdd-0.2}
.nodeset v(ip)={0.46*vdd} v(in)={0.46*vdd} v(qp)={0.46*vdd} v(qn)={0.46*vdd}

* Operating-point hints for the rails, the bias core and the LNA level loop
* Without the rail and bias hints the operating point needs source stepping at fast_cold.
.nodeset v(xrx.vdd_bias)={vdd} v(xrx.vdd_lna)={vdd} v(xrx.vdd_balun)={vdd} v(xrx.vdd_core)={vdd} v(xrx.vdd_logen)={vdd} v(xrx.vdd_loopback)={vdd}
.nodeset v(xrx.xbias.vbn)=0.43 v(xrx.xbias.vbp)={vdd-0.5}
.nodeset v(xrx.lna_out)={vdd/2} v(xrx.xlna.level)=0.65
