* Jujra core closed-loop bandwidth and peaking
.include spice/balun.spice

* Supply the core and the balun that drives it
.csparam supply={vdd}
vdd vdd 0 {vdd}
ibias_balun vdd balun_bias dc 50u
ibias_i vdd core_bias_i dc 50u
ibias_q vdd core_bias_q dc 50u
rbalun_in balun_in 0 50
xbalun balun_in rfp rfn vdd 0 balun_bias balun

* Hold the LO ports at rest and inject the baseband current at the mixer
vlo lo_idle 0 dc 0
xcore rfp rfn lo_idle lo_idle lo_idle lo_idle out_p_i out_n_i out_p_q out_n_q vdd 0 core_bias_i core_bias_q core
iinject rfn rfp dc 0 ac 0

* Load the outputs with the next stage
cload_p_i out_p_i 0 1p
cload_n_i out_n_i 0 1p
cload_p_q out_p_q 0 1p
cload_n_q out_n_q 0 1p

* Freeze one LO phase
* The gates are AC-coupled, so the phase is frozen by straps onto the gate nets behind the
* coupling caps. They stay open for the first operating point, which reads the gate bias.
.param rfreeze=1e12
.param gate_on=1.4
.param gate_off=0.55
.param phase_i=1
vgate_on gate_on_src 0 {gate_on}
vgate_off gate_off_src 0 {gate_off}
rfreeze0 xcore.g0 gate_i {rfreeze}
rfreeze90 xcore.g90 gate_q {rfreeze}
rfreeze180 xcore.g180 gate_off_src {rfreeze}
rfreeze270 xcore.g270 gate_off_src {rfreeze}
vselect_i gate_i 0 {phase_i*gate_on + (1-phase_i)*gate_off}
vselect_q gate_q 0 {(1-phase_i)*gate_on + phase_i*gate_off}

.option rshunt=1e10
.nodeset v(out_p_i)=0.55 v(out_n_i)=0.55 v(out_p_q)=0.55 v(out_n_q)=0.55
.nodeset v(xcore.sum_ip)=0.41 v(xcore.sum_in)=0.41 v(xcore.sum_qp)=0.41 v(xcore.sum_qn)=0.41

.control
set noaskquit

* Read the gate bias with the straps open
op
let on_level = v(xcore.lo_bias) + 0.55*supply
let off_level = v(xcore.lo_bias) - 0.18*supply
set keep_on = "$&on_level"
set keep_off = "$&off_level"
echo "Gate levels $keep_on V on, $keep_off V off"

foreach phase 1 0

  * Join the TIA under test to the balun
  if $phase = 1
    set tia = i
  else
    set tia = q
  end
  alterparam phase_i = $phase
  alterparam rfreeze = 1
  alterparam gate_on = $keep_on
  alterparam gate_off = $keep_off
  reset
  echo "Measuring the $tia TIA"

  * Transimpedance from a differential current at the mixer
  alter iinject acmag = 1
  ac dec 20 100k 2g
  let zt = abs(v(out_p_$tia) - v(out_n_$tia))

  * Find the -3 dB point and the peak
  let zt_low = zt[0]
  let n = length(zt)
  let j = 1
  let found = 0
  while j < n
    if found = 0
      if zt[j] < zt_low / sqrt(2)
        let share = (zt[j-1] - zt_low / sqrt(2)) / (zt[j-1] - zt[j])
        let bandwidth = 1e-6 * (frequency[j-1] + share * (frequency[j] - frequency[j-1]))
        let found = 1
      end
    end
    let j = j + 1
  end
  let peaking = 20 * log10(vecmax(zt) / zt_low)
  if found = 1
    echo "transimpedance_ohm = $&zt_low"
    echo "bandwidth_mhz = $&bandwidth"
    echo "peaking_db = $&peaking"
  else
    echo "core_ac: no -3 dB point below 2 GHz for the $tia TIA, nothing reported"
  end
  destroy all
end
* Report the analysis time for the CPU budget
rusage time
.endc
.end
