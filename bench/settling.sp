* Jujra receiver settling after a loopback step
.include spice/rx.spice

* Stimulus settings
.param frf=3e9
.param tsettle=15n
.param twin=25n
* The first run reads the offset and the gain at the end of 25 ns windows. The second holds
* step 1 from tsettle for 120 ns and reads its level every 10 ns, three times the settling
* that the plan allows, so that a late drift still shows.
.param ton=100n
.param thold=120n
.param tread=10n
.param tolerance=0.1
.param pss=-50
.param tone_on=1
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam ton={ton}
.csparam thold={thold}
.csparam tread={tread}
.csparam tolerance={tolerance}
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
let tend = tsettle + thold
let reads = floor(thold/tread + 0.5)
set keep_tmax = "$&tmax"
set keep_tavg = "$&tavg"
set keep_tsettle = "$&tsettle"
set keep_tend = "$&tend"
set keep_tread = "$&tread"
set keep_reads = "$&reads"
set keep_tolerance = "$&tolerance"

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

* Run 2: step 1 from tsettle, read every tread
alterparam start1 = $keep_tsettle
alterparam end1 = 1
reset
tran $keep_tmax $keep_tend 0 $keep_tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let levels = vector($keep_reads)
let index = 0
while index < $keep_reads
  let tread_end = $keep_tsettle + (index + 1)*$keep_tread
  let aread = tread_end - $keep_tavg
  meas tran i_step avg vi from=$&aread to=$&tread_end
  meas tran q_step avg vq from=$&aread to=$&tread_end
  let levels[index] = 20*log10(sqrt((i_step - $keep_i_off)^2 + (q_step - $keep_q_off)^2)/$keep_gain)
  let index = index + 1
end

* Settled from the first read after which every read stays within the tolerance of the last
let final = levels[$keep_reads - 1]
let settle_ns = $keep_reads*$keep_tread*1e9
let index = $keep_reads - 1
while index ge 0
  if abs(levels[index] - final) gt $keep_tolerance
    break
  end
  let settle_ns = (index + 1)*$keep_tread*1e9
  let index = index - 1
end
let index = 0
while index < $keep_reads
  let at_ns = (index + 1)*$keep_tread*1e9
  let level_dbv = levels[index]
  echo "level at $&at_ns ns: $&level_dbv dBV"
  let index = index + 1
end
echo "step1_dbv = $&final"
echo "settle_ns = $&settle_ns"

* Report the analysis time for the CPU budget
rusage time
.endc
.end
