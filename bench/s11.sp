* Jujra input match with the LO frozen
.include spice/rx.spice

.param frf=3e9
.include bench/front.inc
.param lo_pk=0

* Antenna source, AC only
vrf antenna 0 dc 0 ac 1

* Switch freeze, lo0 on
* The mixer gates are AC-coupled, so a static LO leaves them all at the gate bias. These
* straps hold one phase on and the others off, at the levels of the running 25% LO.
.param gate_on=1.4
.param gate_off=0.55
vgate_on gate_on_src 0 {gate_on}
vgate_off gate_off_src 0 {gate_off}
rfreeze0 xrx.xcore.g0 gate_on_src 1
rfreeze90 xrx.xcore.g90 gate_off_src 1
rfreeze180 xrx.xcore.g180 gate_off_src 1
rfreeze270 xrx.xcore.g270 gate_off_src 1

* Loopback off
vstep lb_off 0 0
xrx pad lo2x_p lo2x_n lb_off lb_off lb_off lb_off ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit

* Place the frozen gates on the gate bias plus the 25% LO step
op
let on_level = v(xrx.xcore.lo_bias) + 0.55*vdd
let off_level = v(xrx.xcore.lo_bias) - 0.18*vdd
set keep_on = "$&on_level"
set keep_off = "$&off_level"
alterparam gate_on = $keep_on
alterparam gate_off = $keep_off
reset
echo "Gates frozen at $keep_on V on and $keep_off V off"

* Sweep the band and take the worst reflection at the antenna port
ac lin 141 1.75e9 3.5e9
let gamma = 2*v(ant_r)/v(antenna) - 1
let s11 = db(gamma)
wrdata s11_sweep.txt s11
let worst = vecmax(s11)
let best = vecmin(s11)
echo "S11 spans $&best to $&worst dB over the band"
echo "s11_db = $&worst"
* Report the analysis time for the CPU budget
rusage time
.endc
.end
