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

* the same chain with the Rf loop opened by a Tian probe, drain side on out_open
rsrc_open 0 ant_open 50
lbond_open ant_open bond_open 0.5n
rbond_open bond_open rf_in_open {2*3.14159265*frf*0.5n/20}
cpad_open rf_in_open 0 60f
xloopback_open 0 0 0 0 0 rf_in_open vdd 0 loopback
xlna_open rf_in_open out_open fb_open vdd 0 ibias_lna_open lna_open
vprobe out_open fb_open dc 0 ac 0
iprobe 0 out_open dc 0 ac 0
xbalun_open out_open outp_open outn_open vdd 0 ibias_balun_open balun
rmixp_open outp_open vmix 60
rmixn_open outn_open vmix 60

.control
* operating point
echo "Operating point"
op
let gm_total = 1e3 * (@n.xlna.xopen.xmn.nsg13_lv_nmos[gm] + @n.xlna.xopen.xmp.nsg13_lv_pmos[gm])
echo "lna_gm_ms = $&gm_total"

* gain and input capacitance at 3 GHz
echo "Small-signal run at 3 GHz"
ac lin 1 3e9 3e9
let gain = abs(v(out) / v(lna_in))
let admittance = vsense#branch / v(lna_in)
let cin_ff = 1e15 * imag(admittance) / (2 * pi * 3e9)
echo "lna_gain = $&gain"
echo "lna_cin_ff = $&cin_ff"

* voltage injection
echo "Loop gain, voltage injection"
alter vsrc acmag=0
alter vprobe acmag=1
ac dec 40 10e6 100e9
let v_voltage = v(out_open)
let i_voltage = vprobe#branch

* current injection
echo "Loop gain, current injection"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10e6 100e9
let v_current = v(out_open)
let i_current = vprobe#branch

* Tian loop gain, positive at low frequency for negative feedback
let d = 2 * (ac2.i_voltage * v_current - ac2.v_voltage * i_current) + ac2.v_voltage + i_current
let loop = -1 / (1 - 1 / d)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * ph(loop)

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
    let this_margin = 180 - abs(phase)
    if this_margin lt margin
      let margin = this_margin
      let crossing_ghz = 1e-9 * (frequency[k-1] + share * (frequency[k] - frequency[k-1]))
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
let peak = vecmax(loop_mag)
echo "Loop gain peaks at $&peak, $&crossings unity crossings"
if crossings gt 0
  echo "Worst crossing at $&crossing_ghz GHz"
  echo "phase_margin_deg = $&margin"
end
* Report the analysis time for the CPU budget
rusage time
.endc

.end
