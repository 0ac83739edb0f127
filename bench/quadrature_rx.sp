* Jujra LO quadrature in the whole receiver
.include spice/rx.spice

* Read the LO once it has settled
* logen takes its reference from the bias block here, as in the receiver, and at slow_cold the
* LO needs about 40 ns to settle from the operating point.
.param frf=3.5e9
.param tsettle=40n
.param periods=12
.csparam frf={frf}
.csparam tsettle={tsettle}
.csparam periods={periods}

.include bench/front.inc

* Antenna at rest, loopback off
vrf antenna 0 0
vstep lb_off 0 0

xrx pad lo2x_p lo2x_n lb_off lb_off lb_off lb_off ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
save v(xrx.xcore.g0) v(xrx.xcore.g90) v(xrx.xcore.g180) v(xrx.xcore.g270) v(vdd) v(xrx.vdd_logen)

* Run to the end of two windows of whole LO periods
let tper = 1/frf
let half = periods/2
let tstart = ceil(tsettle*frf)*tper
let tstop = tstart + periods*tper
let tmax = tper/30
let tgrid = tper/1024
echo "quadrature_rx: transient at frf = $&frf to $&tstop s"
tran $&tgrid $&tstop 0 $&tmax

* Report logen's power over the windows
let strap = (v(vdd) - v(xrx.vdd_logen))/0.1
meas tran logen_current avg strap from=$&tstart to=$&tstop
meas tran supply avg v(vdd) from=$&tstart to=$&tstop
let power_logen_mw = 1e3*logen_current*supply
echo "power_logen_mw = $&power_logen_mw"

* Resample the gates onto a uniform grid
linearize v(xrx.xcore.g0) v(xrx.xcore.g90) v(xrx.xcore.g180) v(xrx.xcore.g270)

* Take the I/Q angle in each window
* Either sense of rotation counts, so the error is how far the angle between the fundamentals of
* (g0 - g180) and (g90 - g270) lies from 90 degrees. Each gate must swing on its own, because
* one dead gate leaves its channel's angle as it was. Leaving out each window's first grid
* point keeps exactly whole periods.
let ok = 1
let errors = vector(2)
let rotor = exp(j(-2*pi*frf*(time - tstart)))
foreach window 0 1
  let wfrom = tstart + $window*half*tper
  let wto = wfrom + half*tper
  let inside = (time gt (wfrom + tgrid/2))*(time lt (wto + tgrid/2))
  foreach gate 0 90 180 270
    let phasor_$gate = mean(inside*v(xrx.xcore.g$gate)*rotor)/mean(inside)
    if 2*abs(phasor_$gate) lt 0.1
      let ok = 0
    end
  end
  let phasor_i = phasor_0 - phasor_180
  let phasor_q = phasor_90 - phasor_270
  let errors[$window] = abs(180/pi*abs(ph(phasor_q/phasor_i)) - 90)
end

* Report the worse window and the change between them
if ok = 1
  let error_deg = vecmax(errors)
  let drift_deg = abs(errors[1] - errors[0])
  echo "error_deg = $&error_deg"
  echo "drift_deg = $&drift_deg"
else
  echo "quadrature_rx: a gate did not swing, nothing reported"
end

* Report the analysis time for the CPU budget
rusage time
.endc

.end
