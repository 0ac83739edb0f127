* A transient, then a reset and a noise run, which restarts the analysis time
.param frf=3e9
.control
let t2 = 75n
tran 1p $&t2
alterparam lo_pk = 0
reset
noise v(out) vrf lin 1 3e9 3e9
rusage time
.endc
.end
