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
* Each window is the receiver's settling time to 0.1 dB at the slowest corner.
.param ton=40n
.param tstep=40n
.param pss=-50
.param tone_on=1
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam ton={ton}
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
let t2 = t1 + ton
let t3 = t2 + tstep
let t4 = t1 + 3*tstep
let t5 = t1 + tstep
let t6 = t1 + 2*tstep
set keep_tmax = "$&tmax"
set keep_tavg = "$&tavg"
set keep_t1 = "$&t1"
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
let a2 = t2 - tavg
let a3 = t3 - tavg
meas tran i_off avg vi from=$&a1 to=$&t1
meas tran q_off avg vq from=$&a1 to=$&t1
meas tran i_rf avg vi from=$&a2 to=$&t2
meas tran q_rf avg vq from=$&a2 to=$&t2
meas tran i_step avg vi from=$&a3 to=$&t3
meas tran q_step avg vq from=$&a3 to=$&t3
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let gain = sqrt((i_rf - i_off)^2 + (q_rf - q_off)^2)/vavail
let gain_db = 20*log10(gain)
echo "gain_db = $&gain_db"
let step1_dbv = 20*log10(sqrt((i_step - i_off)^2 + (q_step - q_off)^2)/gain)
echo "step1_dbv = $&step1_dbv"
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
  let tend = $keep_t1 + (5 - $step)*tstep
  let aend = tend - $keep_tavg
  meas tran i_step avg vi from=$&aend to=$&tend
  meas tran q_step avg vq from=$&aend to=$&tend
  let level = sqrt((i_step - i_off)^2 + (q_step - q_off)^2)/$keep_gain
  let level_dbv = 20*log10(level)
  echo "step{$step}_dbv = $&level_dbv"
end

* Report the analysis time for the CPU budget
rusage time
.endc
.end
