* LO periods from a whole number of periods
.param frf=3.5e9
.csparam frf={frf}
.control
let tper = 1/frf
let periods = 6
let tmax = tper/128
let tgrid = tper/1024
let tstart = floor(6e-9*frf)*tper
let tstop = tstart + periods*tper
tran $&tgrid $&tstop $&tstart $&tmax
repeat 4
  meas tran vhigh max v(g0) from=6n to=6.3n
end
rusage time
.endc
.end
