* Jujra model check, whole receiver at 3 GHz and -50 dBm
* corner.inc is written beside this deck by the model bench; the search path holds the project root.
.include corner.inc
.include spice/rx.spice

* Stimulus settings of the rx bench's first transient, less its 20 ns lead-in
* The divider starts from a defined state. In the core's block run at typical the offsets moved by
* about 0.1% of the -50 dBm vector between 10 and 15 ns, so the lead-in is left out to save CPU time.
.param frf=3e9
.param tsettle=0
.param twin=25n
* The tone window is the rx bench's, and the settled vector is extrapolated from three reads
* 10 ns apart at its end, taking any remaining tail as geometric, as the noise bench does. The
* outputs are written out for the fit of the model's step response.
.param ton=40n
.param tread=10n
.param pss=-50
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.param tdon={tsettle+twin}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam ton={ton}
.csparam tread={tread}
.csparam pss={pss}

.include bench/front.inc

* Antenna tone from the second window, loopback off
vrf antenna 0 dc 0 sin(0 {vpk} {frf} {tdon} 0 0)
vstep lb_off 0 0

xrx pad lo2x_p lo2x_n lb_off lb_off lb_off lb_off ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
let period = 1/frf
let tavg = floor(4e-9*frf)*period
let t1 = tsettle + twin
let t2 = tsettle + twin + ton
let tmax = 1/(30*frf)
tran $&tmax $&t2 0 $&tmax

* Average each window over whole LO periods at its end
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let a1 = t1 - tavg
let a2 = t2 - tavg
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
let share = ratio/(1 - ratio)
let i_on = i_c + (i_c - i_b)*share
let q_on = q_c + (q_c - q_b)*share
echo "data receiver_tail_ratio $&ratio"
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let gain_db = 20*log10(sqrt((i_on - i_off)^2 + (q_on - q_off)^2)/vavail)
echo "data receiver_gain_db $&gain_db"
echo "data receiver_i_off $&i_off"
echo "data receiver_q_off $&q_off"
echo "data receiver_i_on $&i_on"
echo "data receiver_q_on $&q_on"
echo "data receiver_tone_start $&t1"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata receiver_tran.dat vi vq
rusage time
.endc
.end
