* Jujra DSB noise figure estimate at 3 GHz
.include spice/rx.spice

* Stimulus settings
.param frf=3e9
.param tsettle=0
.param twin=25n
* The tone window is the rx bench's, without its 20 ns lead-in, and the settled vector is
* extrapolated from three reads 10 ns apart at its end, taking any remaining tail as geometric.
.param ton=40n
.param tread=10n
.param pss=-50
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam ton={ton}
.csparam tread={tread}
.csparam vpk={vpk}

.include bench/front.inc

* Antenna tone from the second window, and the noise input
vrf antenna 0 dc 0 ac 1 sin(0 {vpk} {frf} {tsettle+twin} 0 0)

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
let t1 = tsettle + twin
let t2 = tsettle + twin + ton
let a1 = t1 - tavg
let a2 = t2 - tavg
let tmax = 1/(30*frf)
tran $&tmax $&t2 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran i_off avg vi from=$&a1 to=$&t1
meas tran q_off avg vq from=$&a1 to=$&t1
let tb = t2 - tread
let ab = tb - tavg
let ta = t2 - 2*tread
let aa = ta - tavg
meas tran i_a avg vi from=$&aa to=$&ta
meas tran q_a avg vq from=$&aa to=$&ta
meas tran i_b avg vi from=$&ab to=$&tb
meas tran q_b avg vq from=$&ab to=$&tb
meas tran i_c avg vi from=$&a2 to=$&t2
meas tran q_c avg vq from=$&a2 to=$&t2

* Extrapolate the settled vector from the three reads
let size_a = sqrt((i_a - i_off)^2 + (q_a - q_off)^2)
let size_b = sqrt((i_b - i_off)^2 + (q_b - q_off)^2)
let size_c = sqrt((i_c - i_off)^2 + (q_c - q_off)^2)
let ratio = 0
if abs(size_b - size_a) gt 1e-6*size_c
  let ratio = (size_c - size_b)/(size_b - size_a)
end
let tail_ok = abs(ratio) lt 0.8
let share = ratio/(1 - ratio)
let i_on = i_c + (i_c - i_b)*share
let q_on = q_c + (q_c - q_b)*share
echo "tail_ratio = $&ratio"
let g0 = v(xrx.xcore.g0)
meas tran g_high max g0 from=$&a2 to=$&t2
meas tran g_low min g0 from=$&a2 to=$&t2
meas tran celsius avg v(temper_c) from=0 to=$&t1

* Per-sideband voltage gain from the open-circuit source to the I channel
* A tail that shrinks by less than a fifth in 10 ns is too slow to extrapolate, and then the
* bench prints no figure.
let gain_oc = sqrt((i_on - i_off)^2 + (q_on - q_off)^2)/vpk
let conversion_gain_db = 20*log10(gain_oc)
if tail_ok
  echo "conversion_gain_db = $&conversion_gain_db"
else
  echo "The conversion vector does not settle in the window (tail ratio $&ratio)"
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
