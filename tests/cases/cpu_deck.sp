* Two transients, the second set from a measured phase
.param frf=3.5e9
.param frf=3e9
.param tsettle=20n
.param twin=25n
.param ton=100n
.csparam frf={frf}
.csparam ton={ton}
vdd vdd 0 1.2
.control
let period = 1/frf
let t1 = tsettle + twin
let t2 = tsettle + twin + ton
let tmax = 1/(30*frf)
tran $&tmax $&t2 0 $&tmax
meas tran i_on avg v(ip) from=140n to=$&t2
let theta = atan(dq/di)
let t3 = theta*period + ton
set keep_t3 = "$&t3"
tran $&tmax $keep_t3 0 $&tmax
rusage time
.endc
.end
