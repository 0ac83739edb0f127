* Jujra model extraction, loopback coupler steps into a shorted input
* corner.inc and drive.inc are written beside this deck by the model bench.
.include corner.inc
.include drive.inc

vsupply vdd 0 {vdd}

* Reference phase with real edges, from the tap's estimated output resistance
.param period={1/frf}
.param edge=30p
vref ref_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rref ref_src lo_ref 100
cw_lo_ref lo_ref 0 15f

* Four couplers, one step on in each, output shorted for its current
xstep1 lo_ref vdd 0 0 0 out1 vdd 0 loopback
xstep2 lo_ref 0 vdd 0 0 out2 vdd 0 loopback
xstep3 lo_ref 0 0 vdd 0 out3 vdd 0 loopback
xstep4 lo_ref 0 0 0 vdd out4 vdd 0 loopback
vout1 out1 0 0
vout2 out2 0 0
vout3 out3 0 0
vout4 out4 0 0

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let tmax = 1/(60*frf)
let tstop = 8/frf
tran $&tmax $&tstop 0 $&tmax
let step1 = i(vout1)
let step2 = i(vout2)
let step3 = i(vout3)
let step4 = i(vout4)
wrdata loopback_tran.dat step1 step2 step3 step4
rusage time
.endc
.end
