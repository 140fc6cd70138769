* npn_qbcx: npn13G2 alone, held in saturation, in a transient against its operating point
* Constant sources: once settled, a transient gives the operating point's
* currents at any step.  The base ramps from 0 over tramp (a start in
* saturation stalls ngspice at its first time point below about 1 ps), then
* is held thold; the terminal currents at the end are set against `op` at the
* same bias.  vbase and vcoll are Q2's base and collector in bibuf_tail.sp at
* 18.55 ns.  qco_x scales the card's qco as bibuf_tail.sp does.  selft = 0:
* no thermal node, whose time constant is nanoseconds.  cbcx is the
* extrinsic base-collector charge's capacitance (qco alone), cbc the
* intrinsic one's (depletion, tr and qco).
.param step = 1p
.param qco_x = 1
.param vbase = 0.97
.param vcoll = 0.21
.param tramp = 10p
.param thold = 400p
.csparam tstep = {step}
.csparam tstop = {tramp + thold}
.csparam qx = {qco_x}
.csparam vbop = {vbase}
Vb b 0 pwl(0 0 {tramp} {vbase})
Vc c 0 {vcoll}
XQ2 c b 0 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
if qx ne 1
  let qco_kit = @xq2:npn13g2_nx_vbic[qco]
  let qco_set = qco_kit * qx
  altermod xq2:npn13g2_nx_vbic qco = $&qco_set
end
tran $&tstep $&tstop 0 $&tstep
let n = length(time) - 1
let ic_tran_ua = -i(vc)[n] * 1e6
let ib_tran_ua = -i(vb)[n] * 1e6
let tran_points = length(time)
alter vb dc = $&vbop
op
let ic_op_ua = -i(vc) * 1e6
let ib_op_ua = -i(vb) * 1e6
let cbcx_op_af = @q.xq2.qnpn13g2[cbcx] * 1e18
let cbc_op_ff = @q.xq2.qnpn13g2[cbc] * 1e15
let ic_shift_ua = tran1.ic_tran_ua - ic_op_ua
let ib_shift_ua = tran1.ib_tran_ua - ib_op_ua
echo "ic_op_ua = $&ic_op_ua"
echo "ib_op_ua = $&ib_op_ua"
echo "cbcx_op_af = $&cbcx_op_af"
echo "cbc_op_ff = $&cbc_op_ff"
echo "ic_tran_ua = $&tran1.ic_tran_ua"
echo "ib_tran_ua = $&tran1.ib_tran_ua"
echo "ic_shift_ua = $&ic_shift_ua"
echo "ib_shift_ua = $&ib_shift_ua"
echo "tran_points = $&tran1.tran_points"
.endc
.end
