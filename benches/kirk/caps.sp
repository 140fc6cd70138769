* caps: collector-base and collector-substrate capacitance of one npn13G2 (Nx=1)
* At gummel.sp's turn-on current (100 uA, here I_E) with VCB = 0 and VCS = 0:
* base, collector and substrate at 0 V, a current source draws the emitter
* current and a large capacitor grounds the emitter for AC.  One source at a time
* carries AC; a capacitance is the imaginary part of the current it drives into
* another held node, over 2 pi f.
.param ie = 100u
.param fmeas = 100meg
.param ce = 1
.csparam fmeas = {fmeas}
Vb b 0 dc 0
Vc c 0 dc 0
Vs s 0 dc 0
Ie e 0 {ie}
Ce e 0 {ce}
* isothermal (selft=0), as a pulsed measurement would be
XQ c b e s npn13G2 Nx=1 selft=0
.control
set num_threads=1
* c_c: AC on the collector, current into the base source
alter @vc[acmag] = 1
ac lin 1 $&fmeas $&fmeas
let cc = imag(i(vb)) / (2 * pi * fmeas)
let c_c_ff = real(cc) * 1e15
echo "c_c_ff = $&c_c_ff"
* c_cs: AC on the substrate, current into the collector source
alter @vc[acmag] = 0
alter @vs[acmag] = 1
ac lin 1 $&fmeas $&fmeas
let ccs = imag(i(vc)) / (2 * pi * fmeas)
let c_cs_ff = real(ccs) * 1e15
echo "c_cs_ff = $&c_cs_ff"
.endc
.end
