* Jujra receiver conversion gain, compression and power
.include spice/rx.spice

* Stimulus settings
* The lead-in reads the offset while the LO starts, and the tone follows it for a whole number
* of RF periods. At 3 GHz a large tone then follows in a third window.
.param frf=3e9
.param tlead=40n
.param twin=30n
.param ton={floor(twin*frf + 0.5)/frf}
.param tbig=22n
.param tread=5n
.param tread_lead=10n
.param pss=-50
.param pbig=-30
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tlead={tlead}
.csparam ton={ton}
.csparam tbig={tbig}
.csparam tread={tread}
.csparam tread_lead={tread_lead}
.csparam pss={pss}
.csparam pbig={pbig}

.include bench/front.inc

* Antenna tone after the lead-in, cancelled exactly at the end of its window
vrf antenna tone_off dc 0 sin(0 {vpk} {frf} {tlead} 0 0)
vrf_off tone_off tone_big dc 0 sin(0 {-vpk} {frf} {tlead+ton} 0 0)

* Large tone, off until the small tone's vector is known
* The run pauses at the end of the small window and sets the cosine and sine parts, so that the
* whole vector lies on I. The 20 ps filters keep the step from stalling the time step.
bbig tone_big 0 v = v(big_cos)*cos(2*pi*frf*time) + v(big_sin)*sin(2*pi*frf*time)
vbig_cos big_cos_set 0 0
rbig_cos big_cos_set big_cos 1k
cbig_cos big_cos 0 20f
vbig_sin big_sin_set 0 0
rbig_sin big_sin_set big_sin 1k
cbig_sin big_sin 0 20f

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
let t3 = t2 + tbig
let tmax = 1/(30*frf)
let with_big = (frf gt 2.9e9) and (frf lt 3.1e9)
if with_big
  stop when time > $&t2
  tran $&tmax $&t3 0 $&tmax
else
  tran $&tmax $&t2 0 $&tmax
end
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* Extrapolate each window's settled vector from three reads
* The tail turns as it shrinks, because the mixer couples I into Q, so the ratio of successive
* changes is taken as a complex number on the I/Q plane. The reads are 5 ns apart in the tone
* windows. In the lead-in the offset carries a fast part of the start-up over a slow one of
* about 19 ns, often of the other sign, so the lead-in runs 40 ns and its reads are 10 ns apart,
* from 16 ns on. Window 0 ends the lead-in, window 1 the tone and window 2 the large tone.
let level_i = vector(3)
let level_q = vector(3)
let ratio = vector(3)
let i_prev = 0
let q_prev = 0
foreach window 0 1 2
  if ($window eq 2) and with_big
    let vbig = 2*sqrt(2*50*1e-3*10^(pbig/10))
    let turn = atan(dq/di) + pi*(di lt 0) - 2*pi*frf*tlead
    let big_cos = vbig*sin(turn)
    let big_sin = vbig*cos(turn)
    alter vbig_cos dc = $&big_cos
    alter vbig_sin dc = $&big_sin
    delete all
    resume
    let vi = v(ip) - v(in)
    let vq = v(qp) - v(qn)
  end
  if ($window lt 2) or with_big
    let tc = tlead + ($window gt 0)*ton + ($window gt 1)*tbig
    let spacing = tread + ($window eq 0)*(tread_lead - tread)
    let ta = tc - 2*spacing
    let tb = tc - spacing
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
    if $window eq 0
      let offset_i = i_c
      let offset_q = q_c
      let offset_change = sqrt(di_bc^2 + dq_bc^2)
    end
    let i_prev = i_c
    let q_prev = q_c
  end
  if $window eq 1
    * Keep a still offset as read
    * At some crossings the offset wanders by some tens of microvolts without a geometric tail,
    * against tens of millivolts of signal. Where its last change is under a thousandth of the
    * smallest level read against it, the last read stands without extrapolation, whatever its
    * tail ratio, because no figure can then move by more than 0.01 dB with it.
    let smallest = 0
    foreach level 1
      let size = sqrt((level_i[$level] - offset_i)^2 + (level_q[$level] - offset_q)^2)
      if (smallest eq 0) or (size lt smallest)
        let smallest = size
      end
    end
    let offset_ok = ratio[0] lt 0.8
    if smallest gt 0
      let share = offset_change/smallest
      echo "offset_change_share = $&share"
      if share lt 1e-3
        let offset_ok = 1
        if ratio[0] ge 0.8
          let level_i[0] = offset_i
          let level_q[0] = offset_q
        end
      end
    end
    let di = level_i[1] - level_i[0]
    let dq = level_q[1] - level_q[0]
  end
end
let r = ratio[0]
echo "tail_ratio_offset = $&r"
let r = ratio[1]
echo "tail_ratio = $&r"

* Gain from the available voltage to the I/Q vector
* A tail ratio of 0.8 or more is too slow to extrapolate, and then the bench prints no gain,
* unless the offset is still as above.
let i_off = level_i[0]
let q_off = level_q[0]
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let vector = sqrt(di^2 + dq^2)
let gain = vector/vavail
let tail_ok = offset_ok and (ratio[1] lt 0.8) and (vector gt 0)
if tail_ok
  let gain_db = 20*log10(gain)
  echo "gain_db = $&gain_db"
  let phase_deg = 180/pi*atan(dq/di) + 180*(di lt 0)
  echo "vector_phase_deg = $&phase_deg"
else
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

* Compression from the large tone, against the same offset
if with_big
  let ratio_big = ratio[2]
  echo "tail_ratio_big = $&ratio_big"
  let dib = level_i[2] - i_off
  let dqb = level_q[2] - q_off
  let vector_big = sqrt(dib^2 + dqb^2)
  let gain_big_db = 20*log10(2*vector_big/vbig)
  let residual_deg = 180/pi*atan(dqb/dib)
  echo "gain_big_db = $&gain_big_db"
  if tail_ok and (ratio_big lt 0.8)
    let compression_db = abs(gain_db - gain_big_db)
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
