* Jujra receiver conversion gain, compression and power
.include spice/rx.spice

* Stimulus settings
.param frf=3e9
.param tsettle=20n
.param twin=25n
* The tone window is 40 ns, and the settled vector is extrapolated from three reads 10 ns apart
* at its end, taking the tail that outlasts it at the slow corners as geometric.
.param ton=40n
.param tread=10n
.param pss=-50
.param pbig=-30
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.param tdon={tsettle+twin}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam ton={ton}
.csparam tread={tread}
.csparam pss={pss}
.csparam pbig={pbig}

.include bench/front.inc

* Antenna tone, on from the second window
vrf antenna 0 dc 0 sin(0 {vpk} {frf} {tdon} 0 0)

* Loopback off
vstep lb_off 0 0

xrx pad lo2x_p lo2x_n lb_off lb_off lb_off lb_off ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) i(vsupply) v(vdd) v(xrx.vdd_bias) v(xrx.vdd_lna) v(xrx.vdd_balun) v(xrx.vdd_core) v(xrx.vdd_logen) v(xrx.vdd_loopback)
let period = 1/frf
let navg = floor(4e-9*frf)
let tavg = navg*period
let t1 = tsettle + twin
let t2 = tsettle + twin + ton
let tmax = 1/(30*frf)
tran $&tmax $&t2 0 $&tmax

* Average each window over whole LO periods at its end
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let a1 = t1 - tavg
let a2 = t2 - tavg
meas tran i_off avg vi from=$&a1 to=$&t1
meas tran q_off avg vq from=$&a1 to=$&t1
meas tran isupply avg i(vsupply) from=$&a2 to=$&t2
let vrail = v(vdd)
meas tran vsupply_avg avg vrail from=$&a2 to=$&t2

* Extrapolate the settled vector from three reads 10 ns apart
* The ratio of successive changes is taken along the last change, so a vector that turns on its
* way in still gives the ratio of a geometric tail. A tail that shrinks by less than a fifth in
* 10 ns is too slow to extrapolate, and then the bench prints no gain.
let ta = t2 - 2*tread
let tb = t2 - tread
let aa = ta - tavg
let ab = tb - tavg
meas tran i_a avg vi from=$&aa to=$&ta
meas tran q_a avg vq from=$&aa to=$&ta
meas tran i_b avg vi from=$&ab to=$&tb
meas tran q_b avg vq from=$&ab to=$&tb
meas tran i_c avg vi from=$&a2 to=$&t2
meas tran q_c avg vq from=$&a2 to=$&t2
let step_ab = (i_b - i_a)^2 + (q_b - q_a)^2
let ratio = 0
if step_ab gt 1e-12*((i_c - i_off)^2 + (q_c - q_off)^2)
  let ratio = ((i_c - i_b)*(i_b - i_a) + (q_c - q_b)*(q_b - q_a))/step_ab
end
let tail_ok = abs(ratio) lt 0.8
let share = ratio/(1 - ratio)
let i_on = i_c + (i_c - i_b)*share
let q_on = q_c + (q_c - q_b)*share
echo "tail_ratio = $&ratio"

* Gain from the available voltage to the I/Q vector
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let di = i_on - i_off
let dq = q_on - q_off
let vector = sqrt(di^2 + dq^2)
let gain = vector/vavail
let gain_db = 20*log10(gain)
let phase_deg = 180/pi*atan(dq/di) + 180*(di lt 0)
if tail_ok
  echo "gain_db = $&gain_db"
else
  echo "The output vector does not settle in the window (tail ratio $&ratio)"
end
echo "vector_phase_deg = $&phase_deg"
let offset_i_mv = 1e3*i_off
let offset_q_mv = 1e3*q_off
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"

* Power, whole and by block
let power_mw = -1e3*isupply*vsupply_avg
echo "power_mw = $&power_mw"
foreach block bias lna balun core logen loopback
  let vblock = v(xrx.vdd_$block)
  let iblock = (vrail - vblock)/0.1
  meas tran iblock_avg avg iblock from=$&a2 to=$&t2
  let pblock = 1e3*iblock_avg*vsupply_avg
  echo "power_{$block}_mw = $&pblock"
end

* Large-signal window at 3 GHz alone, rotated so the whole vector lies on I
* The new run has a plot of its own, so the first run's results travel as variables.
if (frf gt 2.9e9) and (frf lt 3.1e9)
  let theta = atan(dq/di) + pi*(di lt 0)
  let shift = -theta/(2*pi*frf)
  let shift = shift - period*floor(shift/period)
  let tbig = tsettle + shift
  let vbig = 2*sqrt(2*50*1e-3*10^(pbig/10))
  let t3 = tbig + ton
  let a3 = t3 - tavg
  set keep_i_off = "$&i_off"
  set keep_q_off = "$&q_off"
  set keep_gain_db = "$&gain_db"
  set keep_vbig = "$&vbig"
  set keep_a3 = "$&a3"
  set keep_t3 = "$&t3"
  set keep_tmax = "$&tmax"
  set keep_tavg = "$&tavg"
  set keep_tail_ok = "$&tail_ok"
  alterparam tdon = $&tbig
  alterparam vpk = $&vbig
  reset
  tran $keep_tmax $keep_t3 0 $keep_tmax
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let t3 = $keep_t3
  let ta = t3 - 2*tread
  let tb = t3 - tread
  let aa = ta - $keep_tavg
  let ab = tb - $keep_tavg
  meas tran i_a avg vi from=$&aa to=$&ta
  meas tran q_a avg vq from=$&aa to=$&ta
  meas tran i_b avg vi from=$&ab to=$&tb
  meas tran q_b avg vq from=$&ab to=$&tb
  meas tran i_c avg vi from=$keep_a3 to=$keep_t3
  meas tran q_c avg vq from=$keep_a3 to=$keep_t3
  let step_ab = (i_b - i_a)^2 + (q_b - q_a)^2
  let ratio = 0
  if step_ab gt 1e-12*((i_c - $keep_i_off)^2 + (q_c - $keep_q_off)^2)
    let ratio = ((i_c - i_b)*(i_b - i_a) + (q_c - q_b)*(q_b - q_a))/step_ab
  end
  let share = ratio/(1 - ratio)
  let i_big = i_c + (i_c - i_b)*share
  let q_big = q_c + (q_c - q_b)*share
  echo "tail_ratio_big = $&ratio"
  let dib = i_big - $keep_i_off
  let dqb = q_big - $keep_q_off
  let vector_big = sqrt(dib^2 + dqb^2)
  let gain_big_db = 20*log10(2*vector_big/$keep_vbig)
  let compression_db = abs($keep_gain_db - gain_big_db)
  let residual_deg = 180/pi*atan(dqb/dib)
  echo "gain_big_db = $&gain_big_db"
  if (abs(ratio) lt 0.8) and ($keep_tail_ok gt 0)
    echo "compression_db = $&compression_db"
  else
    echo "The large-signal vector does not settle in the window (tail ratio $&ratio)"
  end
  echo "rotation_residual_deg = $&residual_deg"
end
* Report the analysis time for the CPU budget
rusage time
.endc
.end
