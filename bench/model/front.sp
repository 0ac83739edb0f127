* Jujra model extraction, front end and TIAs with the switches frozen
* corner.inc is written beside this deck by the model bench: the corner's models, the cells and vdd.
.include corner.inc

.param frf=3e9
vsupply vdd 0 {vdd}

* Antenna, bond wire at a Q of 20 at 3 GHz, pad
vrf antenna 0 dc 0 ac 1
rsource antenna ant_r 50
lbond ant_r bond 0.5n
rbond bond pad {2*3.14159265*frf*0.5n/20}
cpad pad 0 60f

* Bias, with a diode in place of the divider's input
xbias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd 0 bias
xdl ibias_logen ibias_logen 0 0 sg13_lv_nmos w=5u l=1u ng=1

* LNA with the balun as its load, the balun into the core
xlna pad lna_out vdd 0 ibias_lna lna
xbalun lna_out balun_p balun_n vdd 0 ibias_balun balun
vsense_p balun_p rfp dc 0
vsense_n balun_n rfn dc 0
xcore rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vdd 0 ibias_i ibias_q core
vlo lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

* Loopback coupler off, on the input
xloopback lo_ref lb_off lb_off lb_off lb_off pad vdd 0 loopback
vlb_off lb_off 0 0
vlo_ref lo_ref 0 0

* Wire estimates of the receiver netlist
cw_lna_out lna_out 0 10f
cw_rfp balun_p 0 8f
cw_rfn balun_n 0 8f
cw_lo_ref lo_ref 0 15f
cload_ip ip 0 1p
cload_in in 0 1p
cload_qp qp 0 1p
cload_qn qn 0 1p

* Test currents: into the input node, into the LNA output, into the core, into the I summing nodes
iprobe_pad 0 pad dc 0 ac 0
iprobe_lna 0 lna_out dc 0 ac 0
iinject rfn rfp dc 0 ac 0
isum xcore.sum_in xcore.sum_ip dc 0

* Switch freeze, one phase on
* The gates are AC-coupled, so the levels are set on the gate nodes behind the coupling caps.
.param gate0=1.4
.param gate90=0.55
.param gate180=0.55
.param gate270=0.55
vgate0 gate0_src 0 {gate0}
vgate90 gate90_src 0 {gate90}
vgate180 gate180_src 0 {gate180}
vgate270 gate270_src 0 {gate270}
rfreeze0 xcore.g0 gate0_src 1
rfreeze90 xcore.g90 gate90_src 1
rfreeze180 xcore.g180 gate180_src 1
rfreeze270 xcore.g270 gate270_src 1

* Operating-point hints, as in the receiver benches
.option rshunt=1e9
.nodeset v(xcore.sum_ip)={0.46*vdd-0.2} v(xcore.sum_in)={0.46*vdd-0.2} v(xcore.sum_qp)={0.46*vdd-0.2} v(xcore.sum_qn)={0.46*vdd-0.2}
.nodeset v(ip)={0.46*vdd} v(in)={0.46*vdd} v(qp)={0.46*vdd} v(qn)={0.46*vdd}
.nodeset v(xbias.vbn)=0.43 v(xbias.vbp)={vdd-0.5}
.nodeset v(lna_out)={vdd/2} v(xlna.level)=0.65

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Place the gates on the gate bias plus the 25% LO step, lo0 on
op
let on_level = v(xcore.lo_bias) + 0.55*vdd
let off_level = v(xcore.lo_bias) - 0.18*vdd
let lna_level = v(lna_out)
echo "data gate_on $&on_level"
echo "data gate_off $&off_level"
echo "data lna_level $&lna_level"
set keep_on = "$&on_level"
set keep_off = "$&off_level"
alterparam gate0 = $keep_on
alterparam gate90 = $keep_off
alterparam gate180 = $keep_off
alterparam gate270 = $keep_off
reset

* Sweep the band from the antenna
ac lin 36 1.75e9 3.5e9
let gamma = 2*v(ant_r)/v(antenna) - 1
let lna_gain = v(lna_out)/0.5
let input_gain = v(pad)/0.5
let balun_gm = (i(vsense_p) - i(vsense_n))/(2*v(lna_out))
let s11_re = real(gamma)
let s11_im = imag(gamma)
let lna_re = real(lna_gain)
let lna_im = imag(lna_gain)
let input_re = real(input_gain)
let input_im = imag(input_gain)
let gm_re = real(balun_gm)
let gm_im = imag(balun_gm)
wrdata front_rf.dat s11_re s11_im lna_re lna_im input_re input_im gm_re gm_im

* Noise at the RF, at three times the LO and at baseband
noise v(rfp, rfn) vrf lin 1 3e9 3e9
let s_front = mean(inoise_spectrum)^2
echo "data s_front $&s_front"
noise v(rfp, rfn) vrf lin 1 9e9 9e9
let s_third = mean(onoise_spectrum)^2
echo "data s_third $&s_third"
noise v(ip, in) vrf lin 1 1e6 1e6
let s_baseband = mean(onoise_spectrum)^2
echo "data s_baseband $&s_baseband"
ac lin 1 3e9 3e9
let h_front = mag(v(rfp) - v(rfn))^2
let h_front1 = mean(h_front)
echo "data h_front $&h_front1"

* Impedance of the input node and of the LNA output
alter vrf acmag = 0
alter iprobe_pad acmag = 1
ac lin 1 3e9 3e9
let z_pad_re = mean(real(v(pad)))
let z_pad_im = mean(imag(v(pad)))
echo "data z_pad_re $&z_pad_re"
echo "data z_pad_im $&z_pad_im"
alter iprobe_pad acmag = 0
alter iprobe_lna acmag = 1
ac lin 1 3e9 3e9
let z_lna_re = mean(real(v(lna_out)))
let z_lna_im = mean(imag(v(lna_out)))
echo "data z_lna_re $&z_lna_re"
echo "data z_lna_im $&z_lna_im"
alter iprobe_lna acmag = 0

* Transimpedance of the I TIA through its switch
alter iinject acmag = 1
ac dec 20 100k 1g
let zt = mag(v(ip) - v(in))
wrdata baseband_i.dat zt

* Static transfer of the I TIA, for its compression
dc isum -400u 400u 4u
let vout = v(ip) - v(in)
wrdata static_i.dat vout

* Transimpedance of the Q TIA, lo90 on
alterparam gate0 = $keep_off
alterparam gate90 = $keep_on
reset
alter iinject acmag = 1
ac dec 20 100k 1g
let zt = mag(v(qp) - v(qn))
wrdata baseband_q.dat zt
rusage time
.endc
.end
