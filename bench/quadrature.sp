* Jujra LO quadrature at the mixer gates

.param frf=3.5e9
.csparam frf={frf}

* Supply the blocks and their reference currents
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

* Start the divider in a defined state
.ic v(xlogen.i_p)={vdd} v(xlogen.i_n)={vdd-0.5} v(xlogen.q_p)={vdd} v(xlogen.q_n)={vdd-0.5}

.include bench/core_start.inc

.control
save v(xcore.g0) v(xcore.g90) v(xcore.g180) v(xcore.g270)
echo "quadrature: transient at frf = $&frf"
tran 0.5p 8n

* Walk three LO periods from g0 to g90, g180, g270 and back to g0
* Each crossing is taken at the midpoint of that gate's own swing over the next period, because the gate bias is still settling.
let tper = 1/frf
let tfrom = 5n
echo "quadrature: measuring three LO periods from 5 ns"
let tlast = -1
let worst = 0
let narrow = 1
let ok = 1
let count = 0
repeat 4
  foreach node xcore.g0 xcore.g90 xcore.g180 xcore.g270
    if count < 13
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
      if vhigh - vlow < 0.3
        let ok = 0
      end
      if trise <= tfrom
        let ok = 0
      end
      if tfall <= trise
        let ok = 0
      end
      let narrow = min(narrow, (tfall - trise)/tper)
      if tlast > 0
        let worst = max(worst, abs(trise - tlast - tper/4))
      end
      let tlast = trise
      let tfrom = trise + tper/8
    end
    let count = count + 1
  end
end

* Report the worst spacing and the narrowest pulse
if ok = 1
  let error_deg = 360*worst/tper
  let pulse_width_pct = 100*narrow
  let skew_ps = 1e12*worst
  echo "error_deg = $&error_deg"
  echo "pulse_width_pct = $&pulse_width_pct"
  echo "skew_ps = $&skew_ps"
else
  echo "quadrature: a gate did not swing or a crossing was not found, nothing reported"
end
* Report the analysis time for the CPU budget
rusage time
.endc

.end
