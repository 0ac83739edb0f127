* Jujra LO quadrature at the mixer gates

.param frf=3.5e9
.csparam frf={frf}

* Supply the blocks and their reference currents
* The fixed 50 uA understates logen's current with bcs resistors, where the constant-gm
* reference gives about 1.5 times that; the bias block in its place starved logen at slow_cold.
vdd vdd 0 {vdd}
ilogen vdd ibias_logen 50u
ii vdd ibias_i 50u
iq vdd ibias_q 50u

* Drive the LO at 2 frf, 0 dBm available per side
vlop lo_src_p 0 sin(0 0.632 {2*frf})
vlon lo_src_n 0 sin(0 -0.632 {2*frf})
rlop lo_src_p lo2x_p 50
rlon lo_src_n lo2x_n 50

* Load logen with the core gates and the loopback coupler
xlogen lo2x_p lo2x_n lo0 lo90 lo180 lo270 lo_ref vdd 0 ibias_logen logen
xcore rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd 0 ibias_i ibias_q core
xloopback lo_ref 0 0 0 0 rf_in vdd 0 loopback
rterm rf_in 0 50 $ stands for the LNA input

* Copy one mixer switch for its turn-on level
* The copy sits at the RF node's mean level, taken from rfp through buffers that load nothing
* and a 100 ns low-pass that starts at the operating point, where rfp is already at its mean.
* Its gate is ramped across the window, and the turn-on level is the gate voltage where it
* carries 0.1 uA times W/L with 50 mV across it, the constant-current threshold, which lies at
* or below the extrapolated threshold of the switch.
.param window_start={floor(6e-9*frf)/frf}
.param window_stop={(floor(6e-9*frf) + 6)/frf}
erf_copy rf_copy 0 rfp 0 1
rrf_mean rf_copy rf_mean 10k
crf_mean rf_mean 0 10p
ereplica_source replica_source 0 rf_mean 0 1
vreplica_drain replica_drain replica_source 0.05
vreplica_gate replica_gate 0 pwl(0 0.2 {window_start} 0.2 {window_stop} 1.4)
xreplica replica_drain replica_gate replica_source 0 sg13_lv_nmos w=35u l=0.13u ng=10

* Start the divider in a defined state
* The latches start 0.1 V apart about their running mean, so that the converter couplings
* start near their own mean levels and settle within the first 6 ns.
.ic v(xlogen.i_p)={vdd-0.3} v(xlogen.i_n)={vdd-0.4} v(xlogen.q_p)={vdd-0.3} v(xlogen.q_n)={vdd-0.4}

* Start the mixer gate couplings near their running level
* Each LO output starts at about the mean of its pulse train, so that the 4 ns coupling of each
* switch gate starts close to its running offset. Started from the operating point, the gate
* lows at typical still sat at 0.65 V at 6 ns against 0.56 V once settled at 20 ns, which read
* the on-time at the turn-on level about 1% wide.
.ic v(lo0)={0.3*vdd} v(lo90)={0.3*vdd} v(lo180)={0.3*vdd} v(lo270)={0.3*vdd}

.include bench/core_start.inc

.control
save v(xcore.g0) v(xcore.g90) v(xcore.g180) v(xcore.g270) v(replica_gate) i(vreplica_drain) v(vdd)
save v(xlogen.vdd_divider) v(xlogen.vdd_buffer) v(xlogen.vdd_convert) v(xlogen.vdd_drive) v(xlogen.vdd_ref)

* Keep whole LO periods from about 6 ns on
* The mixer gate couplings are still settling then. Only each gate's own swing and the
* differences of opposite gates are read, so their common settling drops out. The step is
* held to 128 points a period, and the output grid is eight times finer to keep the aliased
* edge harmonics out of the fundamentals.
let tper = 1/frf
let periods = 6
let tmax = tper/128
let tgrid = tper/1024
let tstart = floor(6e-9*frf)*tper
let tstop = tstart + periods*tper
echo "quadrature: transient at frf = $&frf, $&periods LO periods from $&tstart s"
tran $&tgrid $&tstop $&tstart $&tmax

* Resample onto a uniform grid
linearize v(xcore.g0) v(xcore.g90) v(xcore.g180) v(xcore.g270) v(replica_gate) i(vreplica_drain) v(vdd) v(xlogen.vdd_divider) v(xlogen.vdd_buffer) v(xlogen.vdd_convert) v(xlogen.vdd_drive) v(xlogen.vdd_ref)

* Take the fundamentals of I and Q over the whole window
* The grid runs from tstart to tstop, so leaving out its first point keeps exactly whole periods.
let inside = (time gt (tstart + tgrid/2))*(time lt (tstop + tgrid/2))
let rotor = exp(j(-2*pi*frf*(time - tstart)))
let phasor_i = mean(inside*(v(xcore.g0) - v(xcore.g180))*rotor)/mean(inside)
let phasor_q = mean(inside*(v(xcore.g90) - v(xcore.g270))*rotor)/mean(inside)
let ok = 1
if 2*abs(phasor_i) lt 0.2
  let ok = 0
end
if 2*abs(phasor_q) lt 0.2
  let ok = 0
end

* Follow the gates in their own sense of rotation
set gates = ( xcore.g0 xcore.g90 xcore.g180 xcore.g270 )
if ph(phasor_q/phasor_i) gt 0
  set gates = ( xcore.g0 xcore.g270 xcore.g180 xcore.g90 )
end

* Walk three LO periods from g0 through the other gates and back to g0
* Each crossing is taken at the midpoint of that gate's own swing over the next period.
let tfrom = tstart
let tlast = -1
let worst = 0
let narrow = 1
let count = 0
repeat 4
  foreach node $gates
    if count lt 13
      let tto = tfrom + tper
      let vhigh = -9
      let vlow = 9
      meas tran vhigh max v($node) from=$&tfrom to=$&tto
      meas tran vlow min v($node) from=$&tfrom to=$&tto
      let level = (vhigh + vlow)/2
      let trise = -1
      let tfall = -1
      meas tran trise when v($node)=$&level rise=1 td=$&tfrom
      meas tran tfall when v($node)=$&level fall=1 td=$&trise
      if vhigh - vlow lt 0.3
        let ok = 0
      end
      if trise le tfrom
        let ok = 0
      end
      if tfall le trise
        let ok = 0
      end
      let narrow = min(narrow, (tfall - trise)/tper)
      if tlast gt 0
        let worst = max(worst, abs(trise - tlast - tper/4))
      end
      let tlast = trise
      let tfrom = trise + tper/8
    end
    let count = count + 1
  end
end

* Find the turn-on level on the replica
let on_ok = 1
let turn_on_v = -1
let replica_level = -1
let turn_on_time = -1
let replica_current = -i(vreplica_drain)
let criterion = 0.1e-6*35/0.13
meas tran turn_on_time when replica_current=$&criterion rise=1
if turn_on_time gt tstart
  meas tran replica_level find v(replica_gate) at=$&turn_on_time
  let turn_on_v = replica_level
else
  let on_ok = 0
end

* Read each gate's on-time at the turn-on level
* The on-time is the share of the whole periods that the gate spends above the level. No
* crossing has to be found, so a gate that never falls below the level reads 100% and a dead
* one 0%.
let on_min = 1
let on_max = 0
foreach node $gates
  let above = v($node) gt turn_on_v
  let on_share = mean(inside*above)/mean(inside)
  let on_min = min(on_min, on_share)
  let on_max = max(on_max, on_share)
end

* Report the phase error, the worst spacing and the narrowest pulse
* Either sense of rotation counts, so the error is how far the angle between I and Q is from 90 degrees.
if ok = 1
  let between = 180/pi*abs(ph(phasor_q/phasor_i))
  let error_deg = abs(between - 90)
  let pulse_width_pct = 100*narrow
  let skew_ps = 1e12*worst
  echo "error_deg = $&error_deg"
  echo "pulse_width_pct = $&pulse_width_pct"
  echo "skew_ps = $&skew_ps"
else
  echo "quadrature: a gate did not swing or a crossing was not found, nothing reported"
end

* Report the on-times at the turn-on level
if on_ok = 1
  let on_min_pct = 100*on_min
  let on_max_pct = 100*on_max
  echo "turn_on_v = $&turn_on_v"
  echo "on_min_pct = $&on_min_pct"
  echo "on_max_pct = $&on_max_pct"
else
  echo "quadrature: no turn-on level on the replica or no crossing of it, no on-time reported"
end

* Report the charge a cycle of each stage of logen and its power
let total = 0
foreach rail divider buffer convert drive ref
  let strap = (v(vdd) - v(xlogen.vdd_$rail))/0.1
  meas tran stage_current avg strap from=$&tstart to=$&tstop
  let charge = 1e12*stage_current*tper
  echo "q_{$rail}_pc = $&charge"
  let total = total + stage_current
end
meas tran supply avg v(vdd) from=$&tstart to=$&tstop
let power_logen_mw = 1e3*total*supply
echo "power_logen_mw = $&power_logen_mw"

* Report the analysis time for the CPU budget
rusage time
.endc

.end
