* Jujra operating-point hints for a core placed at the top of a bench
* The hints hold each TIA away from its latched state (outputs high, input pair cut off), and
* the 1 Gohm shunt gives every node a path to ground. Without them gmin and source stepping
* can both fail on the core, and ngspice falls back to a transient operating point.
.option rshunt=1e9
.nodeset v(xcore.sum_ip)={0.46*vdd-0.2} v(xcore.sum_in)={0.46*vdd-0.2} v(xcore.sum_qp)={0.46*vdd-0.2} v(xcore.sum_qn)={0.46*vdd-0.2}
.nodeset v(ip)={0.46*vdd} v(in)={0.46*vdd} v(qp)={0.46*vdd} v(qn)={0.46*vdd}
