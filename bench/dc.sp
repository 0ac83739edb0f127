* Jujra DC levels of every block
.include spice/rx.spice

.param frf=3e9
.include bench/front.inc
.param lo_pk=0

vrf antenna 0 0
vstep lb_off 0 0
xrx pad lo2x_p lo2x_n lb_off lb_off lb_off lb_off ip in qp qn vdd 0 rx

.include bench/start.inc

.control
set noaskquit
op

* Print each level under the name of its block and node
let level = v(xrx.xbias.vbn)
echo "dc_bias_vbn_v = $&level"
let level = v(xrx.xbias.vbp)
echo "dc_bias_vbp_v = $&level"
let level = v(xrx.ibias_lna)
echo "dc_ibias_lna_v = $&level"
let level = v(xrx.ibias_balun)
echo "dc_ibias_balun_v = $&level"
let level = v(xrx.ibias_i)
echo "dc_ibias_i_v = $&level"
let level = v(xrx.ibias_q)
echo "dc_ibias_q_v = $&level"
let level = v(xrx.ibias_logen)
echo "dc_ibias_logen_v = $&level"
let level = v(pad)
echo "dc_lna_in_v = $&level"
let level = v(xrx.lna_out)
echo "dc_lna_out_v = $&level"
let level = v(xrx.xlna.level)
echo "dc_lna_ngate_v = $&level"
let level = v(xrx.xlna.xopen.gp)
echo "dc_lna_pgate_v = $&level"
let level = v(xrx.xbalun.gcs)
echo "dc_balun_cs_gate_v = $&level"
let level = v(xrx.xbalun.gcg)
echo "dc_balun_cg_gate_v = $&level"
let level = v(xrx.xbalun.scg)
echo "dc_balun_cg_source_v = $&level"
let level = v(xrx.xbalun.dp)
echo "dc_balun_drain_p_v = $&level"
let level = v(xrx.xbalun.dn)
echo "dc_balun_drain_n_v = $&level"
let level = v(xrx.rfp)
echo "dc_mixer_rfp_v = $&level"
let level = v(xrx.rfn)
echo "dc_mixer_rfn_v = $&level"
let level = v(xrx.xcore.lo_bias)
echo "dc_mixer_gate_bias_v = $&level"
let level = v(xrx.xcore.g0)
echo "dc_mixer_gate0_v = $&level"
let level = v(xrx.xcore.sum_ip)
echo "dc_tia_i_in_p_v = $&level"
let level = v(xrx.xcore.sum_in)
echo "dc_tia_i_in_n_v = $&level"
let level = v(xrx.xcore.sum_qp)
echo "dc_tia_q_in_p_v = $&level"
let level = v(xrx.xcore.sum_qn)
echo "dc_tia_q_in_n_v = $&level"
let level = v(ip)
echo "dc_tia_i_out_p_v = $&level"
let level = v(in)
echo "dc_tia_i_out_n_v = $&level"
let level = v(qp)
echo "dc_tia_q_out_p_v = $&level"
let level = v(qn)
echo "dc_tia_q_out_n_v = $&level"
let level = v(xrx.xcore.xtia_i.tail)
echo "dc_tia_i_tail_v = $&level"
let level = v(xrx.xcore.xtia_i.stage1_p)
echo "dc_tia_i_stage1_v = $&level"
let level = v(xrx.xcore.xtia_i.cmfb)
echo "dc_tia_i_cmfb_v = $&level"
let level = v(xrx.xlogen.clk_p)
echo "dc_logen_clock_bias_v = $&level"
let level = v(xrx.xlogen.i_p)
echo "dc_logen_latch_i_p_v = $&level"
let level = v(xrx.xlogen.i_n)
echo "dc_logen_latch_i_n_v = $&level"
let level = v(xrx.xlogen.q_p)
echo "dc_logen_latch_q_p_v = $&level"
let level = v(xrx.xlogen.q_n)
echo "dc_logen_latch_q_n_v = $&level"
let level = v(xrx.lo_ref)
echo "dc_logen_lo_ref_v = $&level"

* Print the supply current of each block
foreach block bias lna balun core logen loopback
  let current = 1e3*(v(vdd) - v(xrx.vdd_$block))/0.1
  echo "dc_{$block}_ma = $&current"
end
.endc
.end
