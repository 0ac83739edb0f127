* Jujra receiver conversion gain, compression and power
.include spice/rx.spice

* Stimulus settings
* The lead-in reads the offset while the LO starts, and the tone follows it.
.param frf=3e9
.param tlead=28n
.param ton=30n
.param tread=5n
.param pss=-50
.param pbig=-30
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.param tdon={tlead}
.csparam frf={frf}
.csparam tlead={tlead}
.csparam ton={ton}
.csparam tread={tread}
.csparam pss={pss}
.csparam pbig={pbig}

.include bench/front.inc

* Antenna tone after the lead-in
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
let t2 = tlead + ton
let tmax = 1/(30*frf)
tran $&tmax $&t2 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* Extrapolate the offset and the tone from three reads 5 ns apart
* The tail turns as it shrinks, because the mixer couples I into Q, so the ratio of successive
* changes is taken as a complex number on the I/Q plane. Window 0 ends the lead-in, window 1 the
* tone.
let level_i = vector(2)
let level_q = vector(2)
let ratio = vector(2)
let i_prev = 0
let q_prev = 0
foreach window 0 1
  let tc = tlead + $window*ton
  let ta = tc - 2*tread
  let tb = tc - tread
  let aa = ta - tavg
  let ab = tb - tavg
  let ac = tc - tavg
  meas tran i_a avg vi from=$&aa to=$&ta
  meas tran q_a avg vq from=$&aa to=$&ta
  meas tran i_b avg vi from=$&ab to=$&tb
  meas tran q_b avg vq from=$&ab to=$&tb
  meas tran i_c avg vi from=$&ac to=$&tc
  meas tran q_c avg vq from=$&ac to=$&tc
  let di_ab = i_b - i_a
  let dq_ab = q_b - q_a
  let di_bc = i_c - i_b
  let dq_bc = q_c - q_b
  let step_ab = di_ab^2 + dq_ab^2
  let re = 0
  let im = 0
  if step_ab gt 1e-6*((i_c - i_prev)^2 + (q_c - q_prev)^2)
    let re = (di_bc*di_ab + dq_bc*dq_ab)/step_ab
    let im = (dq_bc*di_ab - di_bc*dq_ab)/step_ab
  end
  let den = (1 - re)^2 + im^2
  let share_re = (re*(1 - re) - im^2)/den
  let share_im = im/den
  let level_i[$window] = i_c + di_bc*share_re - dq_bc*share_im
  let level_q[$window] = q_c + di_bc*share_im + dq_bc*share_re
  let ratio[$window] = sqrt(re^2 + im^2)
  let i_prev = i_c
  let q_prev = q_c
end
let r = ratio[0]
echo "tail_ratio_offset = $&r"
let r = ratio[1]
echo "tail_ratio = $&r"

* Gain from the available voltage to the I/Q vector
* A tail that shrinks by less than a fifth in 5 ns is too slow to extrapolate, and then the bench
* prints no gain.
let i_off = level_i[0]
let q_off = level_q[0]
let di = level_i[1] - i_off
let dq = level_q[1] - q_off
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let vector = sqrt(di^2 + dq^2)
let gain = vector/vavail
let tail_ok = (ratio[0] lt 0.8) and (ratio[1] lt 0.8) and (vector gt 0)
if tail_ok
  let gain_db = 20*log10(gain)
  echo "gain_db = $&gain_db"
  let phase_deg = 180/pi*atan(dq/di) + 180*(di lt 0)
  echo "vector_phase_deg = $&phase_deg"
else
  let gain_db = 0
  echo "The offset or the tone does not settle in its window"
end
let offset_i_mv = 1e3*i_off
let offset_q_mv = 1e3*q_off
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"

* Power, whole and by block, at the end of the tone
let a2 = t2 - tavg
meas tran isupply avg i(vsupply) from=$&a2 to=$&t2
let vrail = v(vdd)
meas tran vsupply_avg avg vrail from=$&a2 to=$&t2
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
* The new run has a plot of its own, so the first run's results travel as variables. It reuses
* the first run's offset, and its tone starts within one RF period of the small one's.
if (frf gt 2.9e9) and (frf lt 3.1e9) and tail_ok
  let theta = atan(dq/di) + pi*(di lt 0)
  let shift = -theta/(2*pi*frf)
  let shift = shift - period*floor(shift/period)
  let vbig = 2*sqrt(2*50*1e-3*10^(pbig/10))
  let tbig = tlead + shift
  let t3 = tbig + ton
  set keep_i_off = "$&i_off"
  set keep_q_off = "$&q_off"
  set keep_gain_db = "$&gain_db"
  set keep_vbig = "$&vbig"
  set keep_t3 = "$&t3"
  set keep_tmax = "$&tmax"
  set keep_tavg = "$&tavg"
  alterparam tdon = $&tbig
  alterparam vpk = $&vbig
  reset
  tran $keep_tmax $keep_t3 0 $keep_tmax
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let tc = $keep_t3
  let ta = tc - 2*tread
  let tb = tc - tread
  let aa = ta - $keep_tavg
  let ab = tb - $keep_tavg
  let ac = tc - $keep_tavg
  meas tran i_a avg vi from=$&aa to=$&ta
  meas tran q_a avg vq from=$&aa to=$&ta
  meas tran i_b avg vi from=$&ab to=$&tb
  meas tran q_b avg vq from=$&ab to=$&tb
  meas tran i_c avg vi from=$&ac to=$&tc
  meas tran q_c avg vq from=$&ac to=$&tc
  let di_ab = i_b - i_a
  let dq_ab = q_b - q_a
  let di_bc = i_c - i_b
  let dq_bc = q_c - q_b
  let step_ab = di_ab^2 + dq_ab^2
  let re = 0
  let im = 0
  if step_ab gt 1e-6*((i_c - $keep_i_off)^2 + (q_c - $keep_q_off)^2)
    let re = (di_bc*di_ab + dq_bc*dq_ab)/step_ab
    let im = (dq_bc*di_ab - di_bc*dq_ab)/step_ab
  end
  let den = (1 - re)^2 + im^2
  let share_re = (re*(1 - re) - im^2)/den
  let share_im = im/den
  let i_big = i_c + di_bc*share_re - dq_bc*share_im
  let q_big = q_c + di_bc*share_im + dq_bc*share_re
  let ratio_big = sqrt(re^2 + im^2)
  echo "tail_ratio_big = $&ratio_big"
  let dib = i_big - $keep_i_off
  let dqb = q_big - $keep_q_off
  let vector_big = sqrt(dib^2 + dqb^2)
  let gain_big_db = 20*log10(2*vector_big/$keep_vbig)
  let compression_db = abs($keep_gain_db - gain_big_db)
  let residual_deg = 180/pi*atan(dqb/dib)
  echo "gain_big_db = $&gain_big_db"
  if ratio_big lt 0.8
    echo "compression_db = $&compression_db"
  else
    echo "The large-signal vector does not settle in its window"
  end
  echo "rotation_residual_deg = $&residual_deg"
end

* Report the analysis time for the CPU budget
rusage time
.endc
.end
