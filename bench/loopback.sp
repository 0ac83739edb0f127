* Jujra loopback levels referred to the input
.include spice/rx.spice

* Stimulus settings
.param frf=3e9
.param tsettle=15n
.param twin=25n
.param pss=-50
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam pss={pss}

.include bench/front.inc

* Antenna tone in the second window alone
* The window holds a whole number of RF periods, so the second source cancels the first exactly.
vrf_on antenna tone_off dc 0 sin(0 {vpk} {frf} {tsettle+twin} 0 0)
vrf_off tone_off 0 dc 0 sin(0 {-vpk} {frf} {tsettle+2*twin} 0 0)

* Loopback steps one-hot, one window each after the tone
.param tedge=100p
vstep1 lb1 0 pwl(0 0 {tsettle+2*twin} 0 {tsettle+2*twin+tedge} {vdd} {tsettle+3*twin} {vdd} {tsettle+3*twin+tedge} 0)
vstep2 lb2 0 pwl(0 0 {tsettle+3*twin} 0 {tsettle+3*twin+tedge} {vdd} {tsettle+4*twin} {vdd} {tsettle+4*twin+tedge} 0)
vstep3 lb3 0 pwl(0 0 {tsettle+4*twin} 0 {tsettle+4*twin+tedge} {vdd} {tsettle+5*twin} {vdd} {tsettle+5*twin+tedge} 0)
vstep4 lb4 0 pwl(0 0 {tsettle+5*twin} 0 {tsettle+5*twin+tedge} {vdd} {tsettle+6*twin} {vdd} {tsettle+6*twin+tedge} 0)

xrx pad lo2x_p lo2x_n lb1 lb2 lb3 lb4 ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn)
let period = 1/frf
let tavg = floor(4e-9*frf)*period
let tstop = tsettle + 6*twin
let tmax = 1/(30*frf)
tran $&tmax $&tstop 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* Average the end of each window over whole LO periods
let t1 = tsettle + twin
let a1 = t1 - tavg
meas tran i_off avg vi from=$&a1 to=$&t1
meas tran q_off avg vq from=$&a1 to=$&t1
let t2 = t1 + twin
let a2 = t2 - tavg
meas tran i_rf avg vi from=$&a2 to=$&t2
meas tran q_rf avg vq from=$&a2 to=$&t2

* Conversion gain from the tone window
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let gain = sqrt((i_rf - i_off)^2 + (q_rf - q_off)^2)/vavail
let gain_db = 20*log10(gain)
echo "gain_db = $&gain_db"

* Refer each step to the available input voltage
foreach step 1 2 3 4
  let tend = tsettle + (2 + $step)*twin
  let aend = tend - tavg
  meas tran i_step avg vi from=$&aend to=$&tend
  meas tran q_step avg vq from=$&aend to=$&tend
  let level = sqrt((i_step - i_off)^2 + (q_step - q_off)^2)/gain
  let level_dbv = 20*log10(level)
  echo "step{$step}_dbv = $&level_dbv"
  unlet i_step q_step
end
* Report the analysis time for the CPU budget
rusage time
.endc
.end
