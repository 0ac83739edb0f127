* Jujra LNA loop gain

* supply and bias
vdd vdd 0 {vdd}
xbias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd 0 bias
xbias_open ibias_lna_open ibias_balun_open ibias_i_open ibias_q_open ibias_logen_open vdd 0 bias

* TIA and logen bias diodes
xdi ibias_i ibias_i 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdq ibias_q ibias_q 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdl ibias_logen ibias_logen 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdi_open ibias_i_open ibias_i_open 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdq_open ibias_q_open ibias_q_open 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdl_open ibias_logen_open ibias_logen_open 0 0 sg13_lv_nmos w=5u l=1u ng=1

* antenna, bond wire with Q of 20 at frf, pad
.param frf=3e9
vsrc src 0 dc 0 ac 1
rsrc src ant 50
lbond ant bond 0.5n
rbond bond rf_in {2*3.14159265*frf*0.5n/20}
cpad rf_in 0 60f

* closed-loop LNA with the loopback coupler off, balun and mixer stand-in
vsense rf_in lna_in dc 0
xloopback 0 0 0 0 0 lna_in vdd 0 loopback
xlna lna_in out vdd 0 ibias_lna lna
xbalun out outp outn vdd 0 ibias_balun balun
rmixp outp vmix 60
rmixn outn vmix 60
vmix vmix 0 0.4

* the same chain with the Rf loop opened by a Tian probe, drain side on rf_drive
rsrc_open 0 ant_open 50
lbond_open ant_open bond_open 0.5n
rbond_open bond_open rf_in_open {2*3.14159265*frf*0.5n/20}
cpad_open rf_in_open 0 60f
xloopback_open 0 0 0 0 0 rf_in_open vdd 0 loopback
xlna_open rf_in_open rf_drive rf_gate level_open level_open vdd 0 ibias_lna_open lna_open
vprobe_rf rf_drive rf_gate dc 0 ac 0
iprobe_rf 0 rf_drive dc 0 ac 0
xbalun_open rf_drive outp_open outn_open vdd 0 ibias_balun_open balun
rmixp_open outp_open vmix 60
rmixn_open outn_open vmix 60

* a third chain with the output level loop opened by a Tian probe, drive side on level_drive
xbias_level ibias_lna_level ibias_balun_level ibias_i_level ibias_q_level ibias_logen_level vdd 0 bias
xdi_level ibias_i_level ibias_i_level 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdq_level ibias_q_level ibias_q_level 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdl_level ibias_logen_level ibias_logen_level 0 0 sg13_lv_nmos w=5u l=1u ng=1
rsrc_level 0 ant_level 50
lbond_level ant_level bond_level 0.5n
rbond_level bond_level rf_in_level {2*3.14159265*frf*0.5n/20}
cpad_level rf_in_level 0 60f
xloopback_level 0 0 0 0 0 rf_in_level vdd 0 loopback
xlna_level rf_in_level out_level out_level level_drive level_gate vdd 0 ibias_lna_level lna_open
vprobe_level level_drive level_gate dc 0 ac 0
iprobe_level 0 level_drive dc 0 ac 0
xbalun_level out_level outp_level outn_level vdd 0 ibias_balun_level balun
rmixp_level outp_level vmix 60
rmixn_level outn_level vmix 60

* Operating-point hints for the three level loops
.nodeset v(out)={vdd/2} v(rf_drive)={vdd/2} v(out_level)={vdd/2}
.nodeset v(xlna.level)=0.65 v(level_open)=0.65 v(level_drive)=0.65

.control
* operating point
echo "Operating point"
op
let gm_total = 1e3 * (@n.xlna.xopen.xmn.nsg13_lv_nmos[gm] + @n.xlna.xopen.xmp.nsg13_lv_pmos[gm])
echo "lna_gm_ms = $&gm_total"

* saturation margins, drain-source voltage over the model's saturation voltage
let out_level = v(out)
let nmos_margin = 1e3 * (@n.xlna.xopen.xmn.nsg13_lv_nmos[vds] - @n.xlna.xopen.xmn.nsg13_lv_nmos[vdss])
let pmos_margin = 1e3 * (@n.xlna.xopen.xmp.nsg13_lv_pmos[vds] - @n.xlna.xopen.xmp.nsg13_lv_pmos[vdss])
echo "lna_out_v = $&out_level"
echo "lna_nmos_margin_mv = $&nmos_margin"
echo "lna_pmos_margin_mv = $&pmos_margin"

* gain and input capacitance at 3 GHz
echo "Small-signal run at 3 GHz"
ac lin 1 3e9 3e9
let gain = abs(v(out) / v(lna_in))
let admittance = vsense#branch / v(lna_in)
let cin_ff = 1e15 * imag(admittance) / (2 * pi * 3e9)
echo "lna_gain = $&gain"
echo "lna_cin_ff = $&cin_ff"
alter vsrc acmag=0

* Each loop in turn, the Rf loop and the output level loop
set worst_margin = 360
set crossings_all = 0
foreach loop rf level

  * voltage injection
  echo "Loop gain of the $loop loop, voltage injection"
  alter vprobe_$loop acmag=1
  ac dec 40 1e3 100e9
  set voltage_plot = $curplot
  let v_voltage = v({$loop}_drive)
  let i_voltage = vprobe_{$loop}#branch
  alter vprobe_$loop acmag=0

  * current injection
  echo "Loop gain of the $loop loop, current injection"
  alter iprobe_$loop acmag=1
  ac dec 40 1e3 100e9
  let v_current = v({$loop}_drive)
  let i_current = vprobe_{$loop}#branch
  alter iprobe_$loop acmag=0

  * Tian loop gain, positive at low frequency for negative feedback
  let d = 2 * ({$voltage_plot}.i_voltage * v_current - {$voltage_plot}.v_voltage * i_current) + {$voltage_plot}.v_voltage + i_current
  let loop_gain = -1 / (1 - 1 / d)
  let loop_mag = abs(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)

  * worst margin over every unity crossing
  let n = length(loop_mag)
  let k = 1
  let crossings = 0
  let margin = 360
  while k lt n
    let below = loop_mag[k-1] - 1
    let above = loop_mag[k] - 1
    if below * above le 0
      let share = below / (below - above)
      let phase = loop_phase[k-1] + share * (loop_phase[k] - loop_phase[k-1])
      let this_margin = 180 + phase
      if this_margin gt 180
        let this_margin = this_margin - 360
      end
      if this_margin lt margin
        let margin = this_margin
        let crossing_mhz = 1e-6 * (frequency[k-1] + share * (frequency[k] - frequency[k-1]))
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  let peak = vecmax(loop_mag)
  let low = loop_mag[0]
  echo "The $loop loop gain is $&low at 1 kHz and peaks at $&peak, $&crossings unity crossings"
  if crossings gt 0
    echo "{$loop}_phase_margin_deg = $&margin"
    echo "{$loop}_crossing_mhz = $&crossing_mhz"
    if margin lt $worst_margin
      set worst_margin = "$&margin"
    end
    let crossings_all = $crossings_all + crossings
    set crossings_all = "$&crossings_all"
  else
    echo "The $loop loop gain stays below unity at every frequency"
  end
end

* worst margin over both loops
if $crossings_all gt 0
  echo "phase_margin_deg = $worst_margin"
end
* Report the analysis time for the CPU budget
rusage time
.endc

.end
