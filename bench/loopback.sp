* Jujra loopback levels referred to the input
.include spice/rx.spice

* Stimulus settings
* One transient of six windows. The lead-in reads the offset while the LO starts, and step 1, the
* largest level, follows it in the longest window, because the conversion still settles from the
* start. Steps 2 to 4 follow in falling order, and the tone for the gain runs from the end of
* step 4 to the end of the run.
.param frf=3e9
.param tlead=30n
.param tfirst=30n
.param tstep=22n
.param tread=5n
.param tread_lead=6n
.param pss=-50
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.param tone_at={tlead+tfirst+3*tstep}
.csparam frf={frf}
.csparam tlead={tlead}
.csparam tfirst={tfirst}
.csparam tstep={tstep}
.csparam tread={tread}
.csparam tread_lead={tread_lead}
.csparam pss={pss}

.include bench/front.inc

* Antenna tone in the last window
vrf antenna 0 dc 0 sin(0 {vpk} {frf} {tone_at} 0 0)

* Loopback steps one-hot, step k high in window k
.param tedge=100p
.param start2={tlead+tfirst}
vstep1 lb1 0 pwl(0 0 {tlead} 0 {tlead+tedge} {vdd} {start2} {vdd} {start2+tedge} 0)
vstep2 lb2 0 pwl(0 0 {start2} 0 {start2+tedge} {vdd} {start2+tstep} {vdd} {start2+tstep+tedge} 0)
vstep3 lb3 0 pwl(0 0 {start2+tstep} 0 {start2+tstep+tedge} {vdd} {start2+2*tstep} {vdd} {start2+2*tstep+tedge} 0)
vstep4 lb4 0 pwl(0 0 {start2+2*tstep} 0 {start2+2*tstep+tedge} {vdd} {tone_at} {vdd} {tone_at+tedge} 0)

xrx pad lo2x_p lo2x_n lb1 lb2 lb3 lb4 ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn)
let period = 1/frf
let tavg = floor(4e-9*frf)*period
let tmax = 1/(30*frf)
let tend = tlead + tfirst + 4*tstep
tran $&tmax $&tend 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* Extrapolate each window's settled vector from three reads
* The tail turns as it shrinks, because the mixer couples I into Q, so the ratio of successive
* changes is taken as a complex number on the I/Q plane. The reads are 5 ns apart, and 6 ns in
* the lead-in, where the start-up leaves a slower tail (0.75 in 5 ns at slow_hot). Window 0 is
* the offset, 1 to 4 the steps and 5 the tone.
let level_i = vector(6)
let level_q = vector(6)
let ratio = vector(6)
let i_prev = 0
let q_prev = 0
foreach window 0 1 2 3 4 5
  let tc = tlead + ($window gt 0)*(tfirst + ($window - 1)*tstep)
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

* Keep a still offset as read
* At some crossings the offset wanders by some tens of microvolts without a geometric tail,
* against tens of millivolts of signal. Where its last change is under a thousandth of the
* smallest level read against it, the last read stands without extrapolation, whatever its
* tail ratio, because no figure can then move by more than 0.01 dB with it.
let smallest = 0
foreach level 1 2 3 4 5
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

* Report each tail ratio
let r = ratio[0]
echo "tail_ratio_offset = $&r"
foreach step 1 2 3 4
  let r = ratio[$step]
  echo "tail_ratio_step{$step} = $&r"
end
let r = ratio[5]
echo "tail_ratio_tone = $&r"

* Gain from the available voltage to the I/Q vector
* A tail ratio of 0.8 or more is too slow to extrapolate, and no level that depends on that
* window is printed.
let i_off = level_i[0]
let q_off = level_q[0]
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let gain = sqrt((level_i[5] - i_off)^2 + (level_q[5] - q_off)^2)/vavail
let gain_ok = offset_ok and (ratio[5] lt 0.8) and (gain gt 0)
if gain_ok
  let gain_db = 20*log10(gain)
  echo "gain_db = $&gain_db"
else
  echo "The offset or the tone does not settle in its window"
end

* Each step referred to the input
foreach step 1 2 3 4
  let size = sqrt((level_i[$step] - i_off)^2 + (level_q[$step] - q_off)^2)
  if gain_ok and (ratio[$step] lt 0.8) and (size gt 0)
    let level_dbv = 20*log10(size/gain)
    echo "step{$step}_dbv = $&level_dbv"
  else
    echo "Step $step is not read"
  end
end

* Report the analysis time for the CPU budget
rusage time
.endc
.end
