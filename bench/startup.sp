* Jujra start-up from a supply ramp

* supply ramp, one sensed branch a block
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsense_bias vdd vdd_bias 0
vsense_lna vdd vdd_lna 0
vsense_balun vdd vdd_balun 0
vsense_core vdd vdd_core 0

* bias reference, LNA current sensed at its ibias port
xbias ibias_lna_out ibias_balun ibias_i ibias_q ibias_logen vdd_bias 0 bias
vsense_ref ibias_lna_out ibias_lna 0

* logen bias diode
xdl ibias_logen ibias_logen 0 0 sg13_lv_nmos w=5u l=1u ng=1

* antenna, bond wire with Q of 20 at frf, pad, no signal
.param frf=3e9
rsrc 0 ant 50
lbond ant bond 0.5n
rbond bond rf_in {2*3.14159265*frf*0.5n/20}
cpad rf_in 0 60f

* LNA, balun and core with the LO held at 0
xlna rf_in out vdd_lna 0 ibias_lna lna
xbalun out rfp rfn vdd_balun 0 ibias_balun balun
xcore rfp rfn 0 0 0 0 ip in qp qn vdd_core 0 ibias_i ibias_q core

* TIA outputs into the next stage
cload_ip ip 0 1p
cload_in in 0 1p
cload_qp qp 0 1p
cload_qn qn 0 1p

.include bench/core_start.inc

* Operating-point hints for the bias core and the LNA level loop
* Without them the operating point needs source stepping at fast_cold.
.nodeset v(xbias.vbn)=0.43 v(xbias.vbp)={vdd-0.5}
.nodeset v(xlna.level)=0.65 v(out)={vdd/2}

.control
* operating point at full supply
echo "Operating point"
op
let op_bias = vsense_bias#branch
let op_ref = vsense_ref#branch
let op_lna = vsense_lna#branch
let op_balun = vsense_balun#branch
let op_core = vsense_core#branch
let op_out = v(out)
let op_cg_source = v(xbalun.scg)
let op_cg_load = v(xbalun.dp)

* ramp and settle
echo "Supply ramp from 0 V"
tran 2n 3u 0 5n
let last = length(time) - 1
let start_supply = v(vdd)[0]
let bias = vsense_bias#branch[last]
let ref = vsense_ref#branch[last]
let lna = vsense_lna#branch[last]
let balun = vsense_balun#branch[last]
let core = vsense_core#branch[last]
let out = v(out)[last]
let cg_source = v(xbalun.scg)[last]
let cg_load = v(xbalun.dp)[last]
let cm_i = (v(ip)[last] + v(in)[last]) / 2
let cm_q = (v(qp)[last] + v(qn)[last]) / 2
let cm_ref_i = v(xcore.xtia_i.cm_ref)[last]
let cm_ref_q = v(xcore.xtia_q.cm_ref)[last]

* compare with the operating point, 20% bands
let departure = vector(8)
let departure[0] = abs(bias / op1.op_bias - 1)
let departure[1] = abs(ref / op1.op_ref - 1)
let departure[2] = abs(lna / op1.op_lna - 1)
let departure[3] = abs(balun / op1.op_balun - 1)
let departure[4] = abs(out / op1.op_out - 1)
let departure[5] = abs(cg_source / op1.op_cg_source - 1)
let departure[6] = abs(cg_load / op1.op_cg_load - 1)
let departure[7] = abs(core / op1.op_core - 1)
let worst = vecmax(departure)

* TIA output common modes, each within 50 mV of its own reference
let cm_error_i = cm_i - cm_ref_i
let cm_error_q = cm_q - cm_ref_q
let cm_error = max(abs(cm_error_i), abs(cm_error_q))
* the reference itself, since an operating point can sit in the zero-current state too
let ref_alive = (ref ge 25e-6) * (ref le 100e-6)
let started = (worst le 0.2) * (cm_error le 0.05) * (start_supply lt 0.01) * ref_alive

* report
let bias_ma = 1e3 * bias
let ref_ua = 1e6 * ref
let lna_ma = 1e3 * lna
let balun_ma = 1e3 * balun
let core_ma = 1e3 * core
echo "bias_supply_ma = $&bias_ma"
echo "reference_ua = $&ref_ua"
echo "lna_supply_ma = $&lna_ma"
echo "balun_supply_ma = $&balun_ma"
echo "lna_out_v = $&out"
echo "balun_cg_source_v = $&cg_source"
echo "balun_load_v = $&cg_load"
echo "core_supply_ma = $&core_ma"
echo "tia_i_cm_v = $&cm_i"
echo "tia_q_cm_v = $&cm_q"
let cm_error_i_mv = 1e3 * cm_error_i
let cm_error_q_mv = 1e3 * cm_error_q
echo "tia_i_cm_error_mv = $&cm_error_i_mv"
echo "tia_q_cm_error_mv = $&cm_error_q_mv"
echo "Worst departure from the operating point is $&worst"
echo "started = $&started"
* Report the analysis time for the CPU budget
rusage time
.endc

.end
