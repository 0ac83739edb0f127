* Jujra DSB noise figure estimate at 3 GHz
.include spice/rx.spice

* Stimulus settings
* The lead-in reads the offset while the LO starts, and the tone follows it, as in the rx bench.
.param frf=3e9
.param tlead=30n
.param ton=30n
.param tread=5n
.param tread_lead=6n
.param pss=-50
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tlead={tlead}
.csparam ton={ton}
.csparam tread={tread}
.csparam tread_lead={tread_lead}
.csparam vpk={vpk}

.include bench/front.inc

* Antenna tone after the lead-in, and the noise input
vrf antenna 0 dc 0 ac 1 sin(0 {vpk} {frf} {tlead} 0 0)

* Switch freeze, open during the conversion run
* The mixer gates are AC-coupled, so a static LO leaves every switch at the gate bias. These
* straps hold one phase on and the others off at the levels the running LO reaches.
.param rfreeze=1e12
.param gate_on=1.4
.param gate_off=0.3
vgate_on gate_on_src 0 {gate_on}
vgate_off gate_off_src 0 {gate_off}
rfreeze0 xrx.xcore.g0 gate_on_src {rfreeze}
rfreeze90 xrx.xcore.g90 gate_off_src {rfreeze}
rfreeze180 xrx.xcore.g180 gate_off_src {rfreeze}
rfreeze270 xrx.xcore.g270 gate_off_src {rfreeze}

* Circuit temperature for the source's own noise
btemp temper_c 0 v=temper
rtemp temper_c 0 1meg

vstep lb_off 0 0
xrx pad lo2x_p lo2x_n lb_off lb_off lb_off lb_off ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) v(xrx.xcore.g0) v(temper_c)

* Run the receiver for its conversion gain and gate levels
let period = 1/frf
let tavg = floor(4e-9*frf)*period
let t2 = tlead + ton
let a2 = t2 - tavg
let tmax = 1/(30*frf)
tran $&tmax $&t2 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* Extrapolate the offset and the tone from three reads
* The tail turns as it shrinks, because the mixer couples I into Q, so the ratio of successive
* changes is taken as a complex number on the I/Q plane. The reads are 5 ns apart, and 6 ns in
* the lead-in, where the start-up leaves a slower tail (0.75 in 5 ns at slow_hot). Window 0 ends
* the lead-in, window 1 the tone.
let level_i = vector(2)
let level_q = vector(2)
let ratio = vector(2)
let i_prev = 0
let q_prev = 0
foreach window 0 1
  let tc = tlead + $window*ton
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
let r = ratio[0]
echo "tail_ratio_offset = $&r"
let r = ratio[1]
echo "tail_ratio = $&r"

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
let tail_ok = offset_ok and (ratio[1] lt 0.8)

* Read the gate levels and the temperature
let g0 = v(xrx.xcore.g0)
meas tran g_high max g0 from=$&a2 to=$&t2
meas tran g_low min g0 from=$&a2 to=$&t2
meas tran celsius avg v(temper_c) from=0 to=$&t2

* Per-sideband voltage gain from the open-circuit source to the I channel
* A tail ratio of 0.8 or more is too slow to extrapolate, and then the bench prints no figure.
let gain_oc = sqrt((level_i[1] - level_i[0])^2 + (level_q[1] - level_q[0])^2)/vpk
let tail_ok = tail_ok and (gain_oc gt 0)
if tail_ok
  let conversion_gain_db = 20*log10(gain_oc)
  echo "conversion_gain_db = $&conversion_gain_db"
else
  echo "The offset or the tone does not settle in its window"
end
set keep_tail_ok = "$&tail_ok"
set keep_gain_oc = "$&gain_oc"
set keep_celsius = "$&celsius"
set keep_frf = "$&frf"
let frf3 = 3*frf
set keep_frf3 = "$&frf3"

* Freeze the LO with lo0 on
alterparam lo_pk = 0
alterparam rfreeze = 1
alterparam gate_on = $&g_high
alterparam gate_off = $&g_low
reset

* Front end at the RF, referred to the source
* Each analysis opens a plot of its own, so results travel as variables.
noise v(xrx.rfp, xrx.rfn) vrf lin 1 $keep_frf $keep_frf
let s_front = mean(inoise_spectrum)^2
set keep_s_front = "$&s_front"
noise v(xrx.rfp, xrx.rfn) vrf lin 1 $keep_frf3 $keep_frf3
let s_third = mean(onoise_spectrum)^2
set keep_s_third = "$&s_third"
ac lin 1 $keep_frf $keep_frf
let h_front = mean(mag(v(xrx.rfp) - v(xrx.rfn)))^2
set keep_h_front = "$&h_front"

* Baseband noise at the I output
noise v(ip, in) vrf lin 1 1e6 1e6
let s_baseband = mean(onoise_spectrum)^2

* Combine, with the third LO harmonic folded at one ninth of the power
let boltzmann = 1.380649e-23
let s_source = 4*boltzmann*($keep_celsius + 273.15)*50
let s_reference = 4*boltzmann*290*50
let s_fold = $keep_s_third/(9*$keep_h_front)
let s_tia = s_baseband/(2*$keep_gain_oc^2)
let factor = 1 + ($keep_s_front + s_fold + s_tia - s_source)/s_reference
let nf_db = 10*log10(factor)
let nf_front_db = 10*log10(1 + ($keep_s_front - s_source)/s_reference)
let nf_fold_db = 10*log10(1 + ($keep_s_front + s_fold - s_source)/s_reference) - nf_front_db
echo "Estimate from .noise with the switches frozen in one phase, scaled by the conversion gain"
if $keep_tail_ok
  echo "nf_db = $&nf_db"
  echo "nf_front_db = $&nf_front_db"
  echo "nf_fold_db = $&nf_fold_db"
end
* Report the analysis time for the CPU budget
rusage time
.endc
.end
