* Jujra loopback levels referred to the input
.include spice/rx.spice

* Stimulus settings
.param frf=3e9
.param tsettle=15n
.param twin=25n
* The deck runs three transients, each under the plan's 170 ns of simulated time: the offset and
* the gain (25 ns off, then the tone for the rx bench's 100 ns), then steps 1 and 2, then steps 3
* and 4. The first step of a pair starts from the loopback off and has 90 ns, more than the 75 ns
* over which the receiver's settling tail at slow_hot was seen to fade (scratch runs); the second
* starts from a level twice its own and has 60 ns. The three runs are alike until their first stimulus, so the offset
* that the first run reads with the tone and the loopback off serves all three.
.param ton=100n
.param tfirst=90n
.param tstep=60n
.param pss=-50
.param tone_on=1
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam ton={ton}
.csparam tfirst={tfirst}
.csparam tstep={tstep}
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
let a1 = t1 - tavg
let t2 = t1 + ton
let a2 = t2 - tavg
let tswitch = tsettle + tfirst
let tpair = tswitch + tstep
set keep_tmax = "$&tmax"
set keep_tavg = "$&tavg"
set keep_tsettle = "$&tsettle"
set keep_tswitch = "$&tswitch"
set keep_tpair = "$&tpair"

* Run 1: offset, then the tone, for the conversion gain
tran $&tmax $&t2 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran i_off avg vi from=$&a1 to=$&t1
meas tran q_off avg vq from=$&a1 to=$&t1
meas tran i_rf avg vi from=$&a2 to=$&t2
meas tran q_rf avg vq from=$&a2 to=$&t2
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let gain = sqrt((i_rf - i_off)^2 + (q_rf - q_off)^2)/vavail
let gain_db = 20*log10(gain)
echo "gain_db = $&gain_db"
set keep_gain = "$&gain"
set keep_i_off = "$&i_off"
set keep_q_off = "$&q_off"
alterparam tone_on = 0

* Run 2: step 1 from tsettle, then step 2, each referred to the available input voltage
alterparam start1 = 1
alterparam start2 = 1
alterparam start3 = 1
alterparam start4 = 1
alterparam end1 = 2
alterparam end2 = 2
alterparam end3 = 2
alterparam end4 = 2
alterparam start1 = $keep_tsettle
alterparam end1 = $keep_tswitch
alterparam start2 = $keep_tswitch
alterparam end2 = $keep_tpair
reset
tran $keep_tmax $keep_tpair 0 $keep_tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
foreach tend $keep_tswitch $keep_tpair
  let aend = $tend - $keep_tavg
  meas tran i_step avg vi from=$&aend to=$tend
  meas tran q_step avg vq from=$&aend to=$tend
  let level = sqrt((i_step - $keep_i_off)^2 + (q_step - $keep_q_off)^2)/$keep_gain
  let level_dbv = 20*log10(level)
  if $tend = $keep_tswitch
    echo "step1_dbv = $&level_dbv"
  else
    echo "step2_dbv = $&level_dbv"
  end
end

* Run 3: step 3 from tsettle, then step 4, each referred to the available input voltage
alterparam start1 = 1
alterparam start2 = 1
alterparam start3 = 1
alterparam start4 = 1
alterparam end1 = 2
alterparam end2 = 2
alterparam end3 = 2
alterparam end4 = 2
alterparam start3 = $keep_tsettle
alterparam end3 = $keep_tswitch
alterparam start4 = $keep_tswitch
alterparam end4 = $keep_tpair
reset
tran $keep_tmax $keep_tpair 0 $keep_tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
foreach tend $keep_tswitch $keep_tpair
  let aend = $tend - $keep_tavg
  meas tran i_step avg vi from=$&aend to=$tend
  meas tran q_step avg vq from=$&aend to=$tend
  let level = sqrt((i_step - $keep_i_off)^2 + (q_step - $keep_q_off)^2)/$keep_gain
  let level_dbv = 20*log10(level)
  if $tend = $keep_tswitch
    echo "step3_dbv = $&level_dbv"
  else
    echo "step4_dbv = $&level_dbv"
  end
end

* Report the analysis time for the CPU budget
rusage time
.endc
.end
