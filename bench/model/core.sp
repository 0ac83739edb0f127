* Jujra model extraction, balun, core and LO generator in transient
* corner.inc and drive.inc are written beside this deck by the model bench.
.include corner.inc
.include drive.inc

vsupply vdd 0 {vdd}

* Bias, LO at twice the RF from 50 ohm a side, 0 dBm available a side
xbias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd 0 bias
.param lo_pk=0.632
vlo_p lo_src_p 0 dc 0 sin(0 {lo_pk} {2*frf} 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 {lo_pk} {2*frf} 0 0 180)
rlo_p lo_src_p lo2x_p 50
rlo_n lo_src_n lo2x_n 50
xlogen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd 0 ibias_logen logen

* Drive the balun from the LNA's output resistance, tone from tsettle
vdrive drive_src 0 dc {drive_dc} sin({drive_dc} {drive_pk} {frf} {tsettle} 0 0)
rdrive drive_src lna_out {drive_r}
xbalun lna_out balun_p balun_n vdd 0 ibias_balun balun
vsense_p balun_p rfp dc 0
vsense_n balun_n rfn dc 0
xcore rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd 0 ibias_i ibias_q core

* Coupler in place on lo_ref, steps off
xloopback lo_ref 0 0 0 0 lb_out vdd 0 loopback
vlb_out lb_out 0 0

* Wire estimates of the receiver netlist
cw_lna_out lna_out 0 10f
cw_rfp balun_p 0 8f
cw_rfn balun_n 0 8f
cw_lo0 lo0 0 12f
cw_lo90 lo90 0 12f
cw_lo180 lo180 0 12f
cw_lo270 lo270 0 12f
cw_lo_ref lo_ref 0 15f
cload_ip ip 0 1p
cload_in in 0 1p
cload_qp qp 0 1p
cload_qn qn 0 1p

* Start the divider in one state, and hint the operating point as in the receiver benches
.ic v(xlogen.i_p)={vdd} v(xlogen.i_n)={vdd-0.5} v(xlogen.q_p)={vdd} v(xlogen.q_n)={vdd-0.5}
.nodeset v(xlogen.i_p)={vdd} v(xlogen.i_n)={vdd-0.5} v(xlogen.q_p)={vdd} v(xlogen.q_n)={vdd-0.5}
.option rshunt=1e9
.nodeset v(xcore.sum_ip)={0.46*vdd-0.2} v(xcore.sum_in)={0.46*vdd-0.2} v(xcore.sum_qp)={0.46*vdd-0.2} v(xcore.sum_qn)={0.46*vdd-0.2}
.nodeset v(ip)={0.46*vdd} v(in)={0.46*vdd} v(qp)={0.46*vdd} v(qn)={0.46*vdd}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ip) v(in) v(qp) v(qn) v(lna_out) i(vsense_p) i(vsense_n) v(xcore.g0) v(xcore.g90) v(xcore.g180) v(xcore.g270)
let tmax = 1/(30*frf)
let tstop = tsettle + ton
tran $&tmax $&tstop 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vin = v(lna_out)
let irf = (i(vsense_p) - i(vsense_n))/2
let g0 = v(xcore.g0)
let g90 = v(xcore.g90)
let g180 = v(xcore.g180)
let g270 = v(xcore.g270)
wrdata core_tran.dat vi vq vin irf g0 g90 g180 g270
rusage time
.endc
.end
