* Jujra model extraction, balun, core and LO generator in transient
* corner.inc and drive.inc are written beside this deck by the model bench.
.include corner.inc
.include drive.inc

vsupply vdd 0 {vdd}

* Bias, LO at twice the RF from 50 ohm a side, 0 dBm available a side
xbias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd 0 bias
.param lo_pk=0.632
.csparam lo_pk={lo_pk}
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

* Step the LO and the tone through the band, each held until its tail can be extrapolated
* Each tone is held until the last quarter of its time changes the output by at most tail_stop of
* the quarter before, checked every tcheck_step from tfirst and at most ton. Every check falls on a
* multiple of 4 ns, where the old and new LO have both run whole periods, so the divider enters
* the next frequency in the state that a fresh start from its initial condition would reach.
* The model bench orders the band 3, 1.75 and 3.5 GHz. 3.5 GHz comes last because at slow_cold the
* divider does not divide cleanly at 7 GHz (its gate fundamental swings from 0.17 to 0.97 V between
* 4 ns windows), and no other tone should start from that state.
let frequencies = vector(3)
let frequencies[0] = frf
let frequencies[1] = frf2
let frequencies[2] = frf3
let drives = vector(3)
let drives[0] = drive_pk
let drives[1] = drive_pk2
let drives[2] = drive_pk3
let tmax = 1/(30*frf2)
if frf3 gt frf2
  let tmax = 1/(30*frf3)
end
let tend = tsettle + 3*ton + 1n
let tstart = tsettle
let tcheck = tstart + tfirst
let segment = 0
stop when time > $&tcheck
tran $&tmax $&tend 0 $&tmax

while segment lt 3
  let frequency = frequencies[segment]
  let tavg = floor(4e-9*frequency)/frequency
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let quarter = (tcheck - tstart)/4
  let ta = tcheck - 2*quarter
  let tb = tcheck - quarter
  let aa = ta - tavg
  let ab = tb - tavg
  let ac = tcheck - tavg
  meas tran i_a avg vi from=$&aa to=$&ta
  meas tran q_a avg vq from=$&aa to=$&ta
  meas tran i_b avg vi from=$&ab to=$&tb
  meas tran q_b avg vq from=$&ab to=$&tb
  meas tran i_c avg vi from=$&ac to=$&tcheck
  meas tran q_c avg vq from=$&ac to=$&tcheck
  let change_ab = sqrt((i_b - i_a)^2 + (q_b - q_a)^2)
  let change_bc = sqrt((i_c - i_b)^2 + (q_c - q_b)^2)
  let ratio = 0
  if change_ab gt 1e-9
    let ratio = change_bc/change_ab
  end
  let held = 0
  if ratio le tail_stop
    let held = 1
  end
  if tcheck ge tstart + ton - 1p
    let held = 1
  end

  * Move to the next frequency once the tone is held, else check again later
  if held = 1
    let number = segment + 1
    set label = "$&number"
    echo "data segment{$label}_start $&tstart"
    echo "data segment{$label}_stop $&tcheck"
    echo "data segment{$label}_ratio $&ratio"
    let segment = segment + 1
    if segment lt 3
      let lo_freq = 2*frequencies[segment]
      let rf_freq = frequencies[segment]
      let drive_next = drives[segment]
      alter vlo_p sin = [ 0 $&lo_pk $&lo_freq 0 0 0 ]
      alter vlo_n sin = [ 0 $&lo_pk $&lo_freq 0 0 180 ]
      alter vdrive sin = [ $&drive_dc $&drive_next $&rf_freq 0 0 0 ]
      let tstart = tcheck
      let tcheck = tstart + tfirst
    end
  else
    let tcheck = tcheck + tcheck_step
  end
  if segment lt 3
    delete all
    stop when time > $&tcheck
    resume
  end
end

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
