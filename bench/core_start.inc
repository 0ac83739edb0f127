* Jujra operating-point hints for a core placed at the top of a bench
* Without them gmin and source stepping both fail on the core, and ngspice falls back to a
* slow transient operating point.
.option rshunt=1e10
.nodeset v(xcore.sum_ip)=0.41 v(xcore.sum_in)=0.41 v(xcore.sum_qp)=0.41 v(xcore.sum_qn)=0.41
.nodeset v(ip)=0.55 v(in)=0.55 v(qp)=0.55 v(qn)=0.55
.nodeset v(xcore.xtia_i.stage1_p)=0.54 v(xcore.xtia_i.stage1_n)=0.54 v(xcore.xtia_i.tail)=0.89 v(xcore.xtia_i.cmfb)=0.46
.nodeset v(xcore.xtia_q.stage1_p)=0.54 v(xcore.xtia_q.stage1_n)=0.54 v(xcore.xtia_q.tail)=0.89 v(xcore.xtia_q.cmfb)=0.46
