* Jujra model check, whole receiver at 3 GHz and -50 dBm
* corner.inc is written beside this deck by the model bench; the search path holds the project root.
.include corner.inc
.include spice/rx.spice

* Stimulus settings
* The divider starts from a defined state. The offset is read at the end of a 20 ns window with
* the RF off. At slow_cold it still moves by 0.3 mV between 20 and 25 ns and by 0.75 mV from 10 ns
* (1.4% of the -50 dBm vector), so the window is not cut further.
.param frf=3e9
.param tsettle=0
.param twin=20n
* The tone runs until its tail can be extrapolated, at most 40 ns. Reads at a half,
* three quarters and the whole of the tone time give the change in each of the last two quarters.
* The run stops at the first check, every 2 ns from 16 ns, where the last quarter's change is at
* most tail_stop of the one before, which is 3.7 time constants of a single pole. The step fit
* needs more of the step than the gain: with 3 time constants (0.47) the fast_cold time constant
* read 0.15 ns long. The settled vector is extrapolated from the three reads, and the outputs are
* written out for the fit of the model's step response.
.param tfirst=16n
.param tcheck_step=2n
.param ton=40n
.param tail_stop=0.4
.param pss=-50
.param vpk={2*sqrt(2*50*1e-3*pow(10, pss/10))}
.param tdon={tsettle+twin}
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam tfirst={tfirst}
.csparam tcheck_step={tcheck_step}
.csparam ton={ton}
.csparam tail_stop={tail_stop}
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
let tlast = t1 + ton
let tend = tlast + 1n
let tmax = 1/(30*frf)

* Pause at each check
let tcheck = t1 + tfirst
stop when time > $&tcheck
tran $&tmax $&tend 0 $&tmax

* Average each read over whole LO periods at its end
let a1 = t1 - tavg
let done = 0
while done = 0
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran i_off avg vi from=$&a1 to=$&t1
  meas tran q_off avg vq from=$&a1 to=$&t1
  let quarter = (tcheck - t1)/4
  let ta = tcheck - 2*quarter
  let tb = tcheck - quarter
  let aa = ta - tavg
  let ab = tb - tavg
  let ac = tcheck - tavg
  meas tran i_a avg vi from=$&aa to=$&ta
  meas tran q_a avg vq from=$&aa to=$&ta
  meas tran i_b avg vi from=$&ab to=$&tb
  meas tran q_b avg vq from=$&ab to=$&tb
  meas tran i_c avg vi from=$&ac to=$&tcheck
  meas tran q_c avg vq from=$&ac to=$&tcheck

  * Compare the last quarter's change with the one before
  let change_ab = sqrt((i_b - i_a)^2 + (q_b - q_a)^2)
  let change_bc = sqrt((i_c - i_b)^2 + (q_c - q_b)^2)
  let size_c = sqrt((i_c - i_off)^2 + (q_c - q_off)^2)
  let ratio = 0
  if change_ab gt 1e-6*size_c
    let ratio = change_bc/change_ab
  end
  if ratio le tail_stop
    let done = 1
  end
  if tcheck ge tlast - 1p
    let done = 1
  end
  if done = 0
    let tcheck = tcheck + tcheck_step
    delete all
    stop when time > $&tcheck
    resume
  end
end

* Extrapolate the settled vector from the three reads
* The ratio is taken between the complex changes, so a vector that still turns is followed along
* its curve. Magnitudes alone read the fast_cold gain 0.15 dB high from a 20 ns tone.
let change_ab = (i_b - i_a) + j(q_b - q_a)
let change_bc = (i_c - i_b) + j(q_c - q_b)
let turn = 0*change_ab
if mag(change_ab) gt 1e-6*size_c
  let turn = change_bc/change_ab
end
let ratio = mag(turn)
let vector_on = i_c + j(q_c) + change_bc*turn/(1 - turn)
let i_on = real(vector_on)
let q_on = imag(vector_on)
echo "data receiver_tail_ratio $&ratio"
let vavail = sqrt(2*50*1e-3*10^(pss/10))
let gain_db = 20*log10(sqrt((i_on - i_off)^2 + (q_on - q_off)^2)/vavail)
echo "data receiver_gain_db $&gain_db"
echo "data receiver_i_off $&i_off"
echo "data receiver_q_off $&q_off"
echo "data receiver_i_on $&i_on"
echo "data receiver_q_on $&q_on"
echo "data receiver_tone_start $&t1"
echo "data receiver_tone_stop $&tcheck"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata receiver_tran.dat vi vq
rusage time
.endc
.end
