* Jujra loopback levels referred to the input
.include spice/rx.spice

* Stimulus settings
.param frf=3e9
.param tsettle=20n
.param twin=25n
* Two transients, each under 170 ns of simulated time. The first reads the offset, then the
* tone for the conversion gain, then step 1, which starts from the tone's level and so from at
* most one and a half times its own difference. The second reads the offset again and climbs
* through steps 4, 3 and 2, so that each step after the first starts from half its own level.
* Each window is 40 ns, and each level is extrapolated from three reads 10 ns apart at the
* window's end, taking the tail that outlasts it at the slow corners as geometric, as the rx
* bench does.
.param ton=40n
.param tstep=40n
.param tread=10n
.param pss=-50
.param tone_on=1
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam ton={ton}
.csparam tstep={tstep}
.csparam tread={tread}
.csparam pss={pss}

.include bench/front.inc

* Antenna tone in the second window of the first run alone
* The window holds a whole number of RF periods, so the second source cancels the first exactly.
vrf_on antenna tone_off dc 0 sin(0 {tone_on*vpk} {frf} {tsettle+twin} 0 0)
vrf_off tone_off 0 dc 0 sin(0 {-tone_on*vpk} {frf} {tsettle+twin+ton} 0 0)

* Loopback steps one-hot, each high from its start to its end
* A start of 1 s keeps a step off in that run.
.param tedge=100p
.param start1=1
.param start2=1
.param start3=1
.param start4=1
.param end1=2
.param end2=2
.param end3=2
.param end4=2
vstep1 lb1 0 pwl(0 0 {start1} 0 {start1+tedge} {vdd} {end1} {vdd} {end1+tedge} 0)
vstep2 lb2 0 pwl(0 0 {start2} 0 {start2+tedge} {vdd} {end2} {vdd} {end2+tedge} 0)
vstep3 lb3 0 pwl(0 0 {start3} 0 {start3+tedge} {vdd} {end3} {vdd} {end3+tedge} 0)
vstep4 lb4 0 pwl(0 0 {start4} 0 {start4+tedge} {vdd} {end4} {vdd} {end4+tedge} 0)

xrx pad lo2x_p lo2x_n lb1 lb2 lb3 lb4 ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn)
let period = 1/frf
let tavg = floor(4e-9*frf)*period
let tmax = 1/(30*frf)
let t1 = tsettle + twin
let t2 = t1 + ton
let t3 = t2 + tstep
let t4 = t1 + 3*tstep
let t5 = t1 + tstep
let t6 = t1 + 2*tstep
set keep_tmax = "$&tmax"
set keep_tavg = "$&tavg"
set keep_t1 = "$&t1"
set keep_t3 = "$&t3"
set keep_t2 = "$&t2"
set keep_t4 = "$&t4"
set keep_t5 = "$&t5"
set keep_t6 = "$&t6"

* Run 1: offset, tone and step 1
alterparam start1 = $&t2
alterparam end1 = $&t3
reset
tran $keep_tmax $&t3 0 $keep_tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let a1 = t1 - tavg
meas tran i_off avg vi from=$&a1 to=$&t1
meas tran q_off avg vq from=$&a1 to=$&t1
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let gain = 0
foreach tend $keep_t2 $keep_t3
  let tc = $tend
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
  let step_ab = (i_b - i_a)^2 + (q_b - q_a)^2
  let ratio = 0
  if step_ab gt 1e-12*((i_c - i_off)^2 + (q_c - q_off)^2)
    let ratio = ((i_c - i_b)*(i_b - i_a) + (q_c - q_b)*(q_b - q_a))/step_ab
  end
  let share = ratio/(1 - ratio)
  let size = sqrt((i_c + (i_c - i_b)*share - i_off)^2 + (q_c + (q_c - q_b)*share - q_off)^2)
  if tc lt t3 - tread
    let gain = size/vavail
    let gain_db = 20*log10(gain)
    echo "tail_ratio_tone = $&ratio"
    if abs(ratio) lt 0.8
      echo "gain_db = $&gain_db"
    else
      let gain = 0
      echo "The tone's vector does not settle in the window (tail ratio $&ratio)"
    end
  else
    echo "tail_ratio_step1 = $&ratio"
    if (abs(ratio) lt 0.8) and (gain gt 0)
      let step1_dbv = 20*log10(size/gain)
      echo "step1_dbv = $&step1_dbv"
    else
      echo "Step 1 is not read (tail ratio $&ratio)"
    end
  end
end
set keep_gain = "$&gain"

* Run 2: offset, then steps 4, 3 and 2 in turn
alterparam tone_on = 0
alterparam start1 = 1
alterparam end1 = 2
alterparam start4 = $keep_t1
alterparam end4 = $keep_t5
alterparam start3 = $keep_t5
alterparam end3 = $keep_t6
alterparam start2 = $keep_t6
alterparam end2 = $keep_t4
reset
tran $keep_tmax $keep_t4 0 $keep_tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let a1 = $keep_t1 - $keep_tavg
meas tran i_off avg vi from=$&a1 to=$keep_t1
meas tran q_off avg vq from=$&a1 to=$keep_t1
foreach step 4 3 2
  let tc = $keep_t1 + (5 - $step)*tstep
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
  let step_ab = (i_b - i_a)^2 + (q_b - q_a)^2
  let ratio = 0
  if step_ab gt 1e-12*((i_c - i_off)^2 + (q_c - q_off)^2)
    let ratio = ((i_c - i_b)*(i_b - i_a) + (q_c - q_b)*(q_b - q_a))/step_ab
  end
  let share = ratio/(1 - ratio)
  let size = sqrt((i_c + (i_c - i_b)*share - i_off)^2 + (q_c + (q_c - q_b)*share - q_off)^2)
  echo "tail_ratio_step{$step} = $&ratio"
  if (abs(ratio) lt 0.8) and ($keep_gain gt 0)
    let level_dbv = 20*log10(size/$keep_gain)
    echo "step{$step}_dbv = $&level_dbv"
  else
    echo "Step $step is not read (tail ratio $&ratio)"
  end
end

* Report the analysis time for the CPU budget
rusage time
.endc
.end
