* Jujra defined start for whole-receiver transients

* Divider latches in one state
.ic v(xrx.xlogen.i_p)={vdd} v(xrx.xlogen.i_n)={vdd-0.5} v(xrx.xlogen.q_p)={vdd} v(xrx.xlogen.q_n)={vdd-0.5}

* Operating-point hints for the TIAs
* Without them gmin and source stepping both fail on the core with the balun, and ngspice
* falls back to a slow transient operating point.
.option rshunt=1e10
.nodeset v(xrx.xcore.sum_ip)=0.41 v(xrx.xcore.sum_in)=0.41 v(xrx.xcore.sum_qp)=0.41 v(xrx.xcore.sum_qn)=0.41
.nodeset v(ip)=0.55 v(in)=0.55 v(qp)=0.55 v(qn)=0.55
.nodeset v(xrx.xcore.xtia_i.stage1_p)=0.54 v(xrx.xcore.xtia_i.stage1_n)=0.54 v(xrx.xcore.xtia_i.tail)=0.89 v(xrx.xcore.xtia_i.cmfb)=0.46
.nodeset v(xrx.xcore.xtia_q.stage1_p)=0.54 v(xrx.xcore.xtia_q.stage1_n)=0.54 v(xrx.xcore.xtia_q.tail)=0.89 v(xrx.xcore.xtia_q.cmfb)=0.46
