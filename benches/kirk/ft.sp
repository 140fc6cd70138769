* ft: forward transit time of one npn13G2 (Nx=1) from f_T at low current, VCB = 0
* Base and collector sit at 0 V; a current source draws the emitter current and a
* large capacitor grounds the emitter for AC.  h21 = i_c / i_b with the collector
* shorted, f_T = f |h21| at one frequency on the -20 dB/decade slope, and
* 1 / (2 pi f_T) = tau + C VT / I_C: tau_f_ps is the intercept at 1 / I_C = 0
* (least squares over the points), which also holds the collector and emitter
* resistances times the base-collector capacitances.
* fmeas: f_beta is below 0.15 GHz and f_T above 29 GHz at every point; f |h21|
* is flattest near 3 GHz (1 GHz reads 2 % low at 100 uA, 10 GHz 4 % high).
.param ie1 = 25u
.param ie2 = 50u
.param ie3 = 100u
.param fmeas = 3g
.param ce = 1
.csparam ie1 = {ie1}
.csparam ie2 = {ie2}
.csparam ie3 = {ie3}
.csparam fmeas = {fmeas}
Vb b 0 dc 0 ac 1
Vc c 0 0
Ie e 0 {ie1}
Ce e 0 {ce}
* isothermal (selft=0), as a pulsed measurement would be; substrate on the emitter
XQ c b e e npn13G2 Nx=1 selft=0
.control
set num_threads=1
let n = 0
foreach iset $&ie1 $&ie2 $&ie3
  let n = n + 1
  alter ie dc = $iset
  op
  let icq = -i(vc)
  set ic$&n = "$&icq"
  ac lin 1 $&fmeas $&fmeas
  let ft = fmeas * mag(i(vc) / i(vb))
  let ft = real(ft)
  set ft$&n = "$&ft"
end
let x = vector(3)
let y = vector(3)
let x[0] = 1 / $ic1
let x[1] = 1 / $ic2
let x[2] = 1 / $ic3
let y[0] = 1 / (2 * pi * $ft1)
let y[1] = 1 / (2 * pi * $ft2)
let y[2] = 1 / (2 * pi * $ft3)
let xm = mean(x)
let ym = mean(y)
let b = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let tau_f_ps = (ym - b * xm) * 1e12
echo "tau_f_ps = $&tau_f_ps"
let ft_ghz_1 = $ft1 / 1e9
let ft_ghz_2 = $ft2 / 1e9
let ft_ghz_3 = $ft3 / 1e9
let ic_ma_1 = $ic1 * 1e3
let ic_ma_2 = $ic2 * 1e3
let ic_ma_3 = $ic3 * 1e3
echo "ft_ghz_1 = $&ft_ghz_1"
echo "ft_ghz_2 = $&ft_ghz_2"
echo "ft_ghz_3 = $&ft_ghz_3"
echo "ic_ma_1 = $&ic_ma_1"
echo "ic_ma_2 = $&ic_ma_2"
echo "ic_ma_3 = $&ic_ma_3"
.endc
.end
