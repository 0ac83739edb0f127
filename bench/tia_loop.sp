* Jujra TIA loop gain and bandwidth

* Open copies of the TIA come from the core's schematic
* A drawn core is simulated flat, so core_mixer and core_tia are read from here.
.include spice/core.spice

* Supply the cells
.csparam supply={vdd}
vdd vdd 0 {vdd}

* Build the closed core behind the balun, loaded as in the receiver
ibias_balun vdd balun_bias dc 50u
ibias_i vdd core_bias_i dc 50u
ibias_q vdd core_bias_q dc 50u
rbalun_in balun_in 0 50
xbalun balun_in rfp rfn vdd 0 balun_bias balun
vlo lo_idle 0 dc 0
xcore rfp rfn lo_idle lo_idle lo_idle lo_idle out_p_i out_n_i out_p_q out_n_q vdd 0 core_bias_i core_bias_q core
iinject rfn rfp dc 0 ac 0
cload_p_i out_p_i 0 1p
cload_n_i out_n_i 0 1p
cload_p_q out_p_q 0 1p
cload_n_q out_n_q 0 1p

* Freeze one LO phase
* The gates are AC-coupled, so the phase is frozen by forcing the gate nodes behind the coupling caps.
* The levels are set from the generated bias before the first run.
vfreeze_i xcore.g0 0 dc {0.76+0.55*vdd}
vfreeze_q xcore.g90 0 dc {0.76-0.18*vdd}
vfreeze180 xcore.g180 0 dc {0.76-0.18*vdd}
vfreeze270 xcore.g270 0 dc {0.76-0.18*vdd}

* Build the open TIAs behind a second balun, loaded alike
ibias_balun_open vdd balun_bias_open dc 50u
ibias_i_open vdd tia_bias_i dc 50u
ibias_q_open vdd tia_bias_q dc 50u
rbalun_in_open balun_in_open 0 50
xbalun_open balun_in_open rfp_open rfn_open vdd 0 balun_bias_open balun
vgate_i gate0 0 dc {0.76+0.55*vdd}
vgate_q gate90 0 dc {0.76-0.18*vdd}
vgate180 gate180 0 dc {0.76-0.18*vdd}
vgate270 gate270 0 dc {0.76-0.18*vdd}
xmixer_open rfp_open rfn_open gate0 gate90 gate180 gate270 sum_ip sum_in sum_qp sum_qn 0 core_mixer
xtia_i sum_ip sum_in ip_open in_open drive_p_i drive_n_i lo_bias_open vdd 0 tia_bias_i core_tia
xtia_q sum_qp sum_qn qp_open qn_open drive_p_q drive_n_q lo_bias_open vdd 0 tia_bias_q core_tia
clo_bias_open lo_bias_open 0 0.5p
cload_ip_open ip_open 0 1p
cload_in_open in_open 0 1p
cload_qp_open qp_open 0 1p
cload_qn_open qn_open 0 1p

* Guide the operating point
* The hints start the bias diodes near their own level, since an ideal current source into a
* diode at 0 V sends Newton astray, and hold every TIA away from its latched state (outputs high,
* input pair cut off). The 1 Gohm shunt gives every node a path to ground.
.option rshunt=1e9
.nodeset v(balun_bias)=0.55 v(balun_bias_open)=0.55 v(core_bias_i)=0.45 v(core_bias_q)=0.45 v(tia_bias_i)=0.45 v(tia_bias_q)=0.45
.nodeset v(out_p_i)={0.46*vdd} v(out_n_i)={0.46*vdd} v(out_p_q)={0.46*vdd} v(out_n_q)={0.46*vdd}
.nodeset v(ip_open)={0.46*vdd} v(in_open)={0.46*vdd} v(qp_open)={0.46*vdd} v(qn_open)={0.46*vdd}
.nodeset v(xcore.sum_ip)={0.46*vdd-0.2} v(xcore.sum_in)={0.46*vdd-0.2} v(xcore.sum_qp)={0.46*vdd-0.2} v(xcore.sum_qn)={0.46*vdd-0.2}
.nodeset v(sum_ip)={0.46*vdd-0.2} v(sum_in)={0.46*vdd-0.2} v(sum_qp)={0.46*vdd-0.2} v(sum_qn)={0.46*vdd-0.2}

* Place the Tian probes, drive side to feedback side
vprobe_p_i drive_p_i ip_open dc 0 ac 0
iprobe_p_i 0 drive_p_i dc 0 ac 0
vprobe_n_i drive_n_i in_open dc 0 ac 0
iprobe_n_i 0 drive_n_i dc 0 ac 0
vprobe_p_q drive_p_q qp_open dc 0 ac 0
iprobe_p_q 0 drive_p_q dc 0 ac 0
vprobe_n_q drive_n_q qn_open dc 0 ac 0
iprobe_n_q 0 drive_n_q dc 0 ac 0

.control
* Set the gate levels, lo_bias plus 0.73 of the 25% LO step
op
let on_level = v(lo_bias_open) + 0.55 * supply
let off_level = v(lo_bias_open) - 0.18 * supply
set gate_on = $&on_level
set gate_off = $&off_level
echo "Gate levels $gate_on V on, $gate_off V off"
alter vfreeze_q dc = $gate_off
alter vfreeze180 dc = $gate_off
alter vfreeze270 dc = $gate_off
alter vgate_q dc = $gate_off
alter vgate180 dc = $gate_off
alter vgate270 dc = $gate_off

foreach tia i q

  * Freeze the phase that joins the TIA under test to the balun
  alter vfreeze_$tia dc = $gate_on
  alter vgate_$tia dc = $gate_on
  echo "Measuring the $tia TIA"

  * Close the loop and inject a differential current
  destroy all
  alter iinject acmag = 1
  ac dec 20 100k 20g
  alter iinject acmag = 0
  let zt = abs(v(out_p_$tia) - v(out_n_$tia))

  * Find the -3 dB point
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
  if found = 1
    echo "transimpedance_ohm = $&zt_low"
    echo "bandwidth_mhz = $&bandwidth"
  end

  * Drive the probes in antiphase for the differential loop, in phase for the common-mode loop
  foreach phase 180 0

    * Inject voltage
    destroy all
    alter vprobe_p_$tia acmag = 1
    alter vprobe_n_$tia acmag = 1
    alter vprobe_n_$tia acphase = $phase
    ac dec 20 100k 20g
    set voltage_plot = $curplot
    let v_voltage = v(drive_p_$tia)
    let i_voltage = i(vprobe_p_$tia)
    alter vprobe_p_$tia acmag = 0
    alter vprobe_n_$tia acmag = 0

    * Inject current
    alter iprobe_p_$tia acmag = 1
    alter iprobe_n_$tia acmag = 1
    alter iprobe_n_$tia acphase = $phase
    ac dec 20 100k 20g
    let v_current = v(drive_p_$tia)
    let i_current = i(vprobe_p_$tia)
    alter iprobe_p_$tia acmag = 0
    alter iprobe_n_$tia acmag = 0

    * Form the Tian loop gain, positive at low frequency
    let d = 2 * ({$voltage_plot}.i_voltage * v_current - {$voltage_plot}.v_voltage * i_current) + {$voltage_plot}.v_voltage + i_current
    let loop = -1 / (1 - 1 / d)
    let gain = abs(loop)
    let loop_phase = 180 / pi * cph(loop)
    let gain_low = gain[0]
    let phase_low = loop_phase[0]
    echo "Loop gain $&gain_low at 100 kHz, phase $&phase_low degrees"

    * Find the worst unity crossing
    let n = length(gain)
    let j = 1
    let crossings = 0
    let margin = 1000
    while j < n
      if (gain[j-1] - 1) * (gain[j] - 1) <= 0
        let share = (gain[j-1] - 1) / (gain[j-1] - gain[j])
        let crossing_phase = loop_phase[j-1] + share * (loop_phase[j] - loop_phase[j-1])
        let this_margin = 180 + crossing_phase
        if this_margin > 180
          let this_margin = this_margin - 360
        end
        if this_margin < margin
          let margin = this_margin
          let unity = 1e-6 * (frequency[j-1] + share * (frequency[j] - frequency[j-1]))
        end
        let crossings = crossings + 1
      end
      let j = j + 1
    end
    if crossings > 0
      if $phase = 180
        echo "phase_margin_deg = $&margin"
        echo "unity_mhz = $&unity"
      else
        echo "cm_phase_margin_deg = $&margin"
        echo "cm_unity_mhz = $&unity"
      end
    end
  end

  alter vfreeze_$tia dc = $gate_off
  alter vgate_$tia dc = $gate_off
end
* Report the analysis time for the CPU budget
rusage time
.endc
.end
