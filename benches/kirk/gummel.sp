* gummel: forward Gummel of one npn13G2 (Nx=1) at VCB = 0
* The collector is tied to the base through a 0 V source, which reads I_C; the
* base source carries I_B + I_C.  is_a, nf and ikf_ma are taken against the
* internal B-E voltage (VBIC's vbe, behind the base and emitter resistances).
.param vbe_start = 0.3
.param vbe_stop = 1.1
.param vbe_step = 1m
.param ic_fit1 = 10n
.param ic_fit2 = 1u
.param ic_on = 100u
.param ic_max = 3m
.csparam vbe_start = {vbe_start}
.csparam vbe_stop = {vbe_stop}
.csparam vbe_step = {vbe_step}
.csparam ic_fit1 = {ic_fit1}
.csparam ic_fit2 = {ic_fit2}
.csparam ic_on = {ic_on}
.csparam ic_max = {ic_max}
Vb b 0 {vbe_start}
Vcb c b 0
* isothermal (selft=0), as a pulsed measurement would be
XQ c b 0 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
save v(b) i(vb) i(vcb) @q.xq.qnpn13g2[vbe]
dc vb $&vbe_start $&vbe_stop $&vbe_step
let vt = boltz * (@q.xq.qnpn13g2[temp] - kelvin) / echarge
let vbei = @q.xq.qnpn13g2[vbe]
let ic = -i(vcb)
let ib = -i(vb) - ic
let lic = ln(ic)
* beta_f: the peak of I_C / I_B, which must lie inside the sweep
let beta = ic / ib
let beta_f = vecmax(beta)
let last = length(beta) - 1
let vbei_beta_v = vecmax((beta eq beta_f) * vbei)
if beta[0] lt beta_f and beta[last] lt beta_f
  echo "beta_f = $&beta_f"
  echo "vbei_beta_v = $&vbei_beta_v"
end
* the low-current line I_S exp(VBE / (nf VT)) through two collector currents
let l1 = ln(ic_fit1)
let l2 = ln(ic_fit2)
meas dc v1 find vbei when lic=$&l1
meas dc v2 find vbei when lic=$&l2
let nf = (v2 - v1) / (vt * (l2 - l1))
let is_a = ic_fit1 * exp(-v1 / (nf * vt))
echo "nf = $&nf"
echo "is_a = $&is_a"
* high injection: a line of half the low-current slope through the point where
* the local slope of ln I_C is nearest half, within the card's stated range
* (I_C below 3 mA at Nx=1).  The slope falls steadily and reaches half only
* above that range (near 9 mA at typ), so the point is its top end.  The line
* meets the low-current one at I_C0^2 / (I_S exp(VBE0 / (nf VT))).
let slope = deriv(lic) / deriv(vbei) * nf * vt
let lmax = ln(ic_max)
* the slope is set to 10 outside I_C = ic_fit2 to ic_max; at -40 C the
* solver's gmin floor (0.3 pA) bends it at the bottom of the sweep
let sk = slope + ((ic lt ic_fit2) + (ic gt ic_max)) * 10
if vecmin(sk) le 0.5
  meas dc vk find vbei when sk=0.5 fall=1
  meas dc lk find lic when sk=0.5 fall=1
else
  meas dc vk find vbei when lic=$&lmax
  let lk = lmax
end
let ikf_ma = exp(2 * lk) / (is_a * exp(vk / (nf * vt))) * 1e3
let vbei_kf_v = vk
echo "ikf_ma = $&ikf_ma"
echo "vbei_kf_v = $&vbei_kf_v"
* the turn-on voltage of the model's V_BE(on) C_1 / I_DS term: terminal VBE
* at I_C = 100 uA
let lon = ln(ic_on)
meas dc von find v(b) when lic=$&lon
let vbe_on_v = von
echo "vbe_on_v = $&vbe_on_v"
.endc
.end
