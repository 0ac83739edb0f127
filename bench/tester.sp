* Jujra loopback test through the co-simulated sequencer
.include spice/rx.spice

* Stimulus settings
.param frf=3e9
.param tsettle=15n
.param twin=25n
.param tclock=10n
.param hold=12
.param tedge=100p
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam twin={twin}
.csparam tclock={tclock}
.csparam hold={hold}
.csparam tedge={tedge}
.csparam vdd={vdd}

.include bench/front.inc

* RF off
vrf antenna 0 dc 0

* Tester reference clock, reset and test enable
* test_en rises as the offset window ends, so the offset is read with every step off. The
* sequencer then needs three clock edges before it asserts lb_step[0].
vclock clock_a 0 pulse(0 {vdd} {tclock/2} {tedge} {tedge} {tclock/2-tedge} {tclock})
vreset reset_a 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
venable enable_a 0 pwl(0 0 {tsettle+twin} 0 {tsettle+twin+tedge} {vdd})
ainputs [clock_a reset_a enable_a] [ref_clk rst_n test_en] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Hold count, 12 cycles (8'b00001100), the least for a 100 MHz reference clock
* The pattern must match the hold parameter above, which sets the length of the run.
ahigh one high
alow zero low
.model high d_pullup
.model low d_pulldown

* Sequencer, built by vlnggen from its wrapper
* Each vector is most significant bit first. With XSPICE devices in the deck ngspice lowers
* trtol from 7 to 1, so this run takes finer steps than the loopback bench.
asequencer [ref_clk rst_n test_en zero zero zero zero one one zero zero]
+ [step4 step3 step2 step1 strobe_d done_d] sequencer
.model sequencer d_cosim(simulation="$ROOT/build/tester_cosim/sequencer_cosim.so" delay=10p)

* Step lines and tester pins at the supply's levels, 100 ps edges
aoutputs [step1 step2 step3 step4 strobe_d done_d] [lb1 lb2 lb3 lb4 strobe done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})

xrx pad lo2x_p lo2x_n lb1 lb2 lb3 lb4 ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) v(lb1) v(lb2) v(lb3) v(lb4) v(strobe) v(done)
let period = 1/frf
let tavg = floor(4e-9*frf)*period
let tmax = 1/(30*frf)
let t1 = tsettle + twin
let a1 = t1 - tavg
let tstop = t1 + 3*tclock + 4*hold*tclock
let tlast = tstop - tedge
let threshold = vdd/2

* Offset with the loopback off, then the four holds
tran $&tmax $&tstop 0 $&tmax
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran i_off avg vi from=$&a1 to=$&t1
meas tran q_off avg vq from=$&a1 to=$&t1
echo "i_off = $&i_off"
echo "q_off = $&q_off"

* Count the strobes and read done at the end
let high = v(strobe) gt threshold
let points = length(high)
let rises = high[1,points-1] * (1 - high[0,points-2])
let strobes = floor(mean(rises)*(points - 1) + 0.5)
echo "strobes = $&strobes"
meas tran done_level find v(done) at=$&tlast
let done_flag = done_level gt threshold
echo "done = $&done_flag"
let lines_on = v(lb1) + v(lb2) + v(lb3) + v(lb4)
meas tran lines_after find lines_on at=$&tlast
let steps_off = lines_after lt threshold
echo "steps_off = $&steps_off"

* Read I and Q over whole LO periods ending at each strobe's fall
* Each window ends where the strobe and the step lines start to fall, as the loopback bench's
* windows end where its steps start to fall. Only strobes that happened are measured, because a
* failed measure keeps an old value.
foreach k 1 2 3 4
  if strobes >= $k
    meas tran strobe_fall$k when v(strobe)=$&threshold fall=$k
    let tend = strobe_fall$k - tedge/2
    let tbegin = tend - tavg
    let tbefore = tend - tclock/2
    meas tran i_step$k avg vi from=$&tbegin to=$&tend
    meas tran q_step$k avg vq from=$&tbegin to=$&tend
    meas tran line1_{$k} find v(lb1) at=$&tbefore
    meas tran line2_{$k} find v(lb2) at=$&tbefore
    meas tran line3_{$k} find v(lb3) at=$&tbefore
    meas tran line4_{$k} find v(lb4) at=$&tbefore
    let lines = (line1_{$k} gt threshold) + (line2_{$k} gt threshold) + (line3_{$k} gt threshold) + (line4_{$k} gt threshold)
    let own = line{$k}_{$k} gt threshold
    let onehot = (lines eq 1) * own
    let strobe_ns = tend*1e9
    let i_out = i_step$k - i_off
    let q_out = q_step$k - q_off
    let out_dbv = 20*log10(sqrt(i_out^2 + q_out^2))
    echo "step{$k}_strobe_ns = $&strobe_ns"
    echo "step{$k}_onehot = $&onehot"
    echo "step{$k}_i = $&i_out"
    echo "step{$k}_q = $&q_out"
    echo "step{$k}_out_dbv = $&out_dbv"
  end
end

* Report the analysis time for the CPU budget
rusage time
.endc
.end
