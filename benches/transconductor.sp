* transconductor unit
.include build/netlist/transconductor.spice
VDD vdd 0 {vdd}
XB vbn vbp vcm 0 vdd 0 bias_gen
EBUF vcm_buffered 0 vcm 0 1

* circuit temperature for 4kT
Btemp kelvin 0 V=temper+273.15

* inputs at vcm plus the differential signal
VD vd 0 dc 0 ac 1
EIP inp vcm_buffered vd 0 0.5
EIN inn vcm_buffered vd 0 -0.5

* outputs held at vcm, current out of each output into its source
VOP outp hold 0
VON outn hold 0
VSUM hold vcm_buffered 0
X1 inp inn outp outn vcmfb vbp vbn vdd 0 transconductor

* The servo raises vcmfb while the loads push net current into the outputs.
* Once the operating point is found, we freeze vcmfb at that value so the
* later analyses see a plain bias voltage.
HSERVO vcmfb vcmfb_set VSUM 1e9
VSET vcmfb_set 0 0

* differential output current (i_outp - i_outn)/2 as a voltage, 1 kohm
HDP out_diff out_mid VOP 500
HDN out_mid 0 VON -500

.control
set num_threads=1

* operating point with the servo, then frozen
op
let vcmfb_op = v(vcmfb)
let kelvin_op = v(kelvin)
let residue_na = 1e9 * i(vsum)
echo "# vcm $&v(vcm) V, vcmfb $&vcmfb_op V, net output current $&residue_na nA"
alter @hservo[gain] = 0
alter vset dc = $&vcmfb_op

* transconductance at 2 MHz
ac lin 1 2e6 2e6
let gm = real(i(vop))
let gm_diff = real(v(out_diff)) / 1e3
let gm_us = 1e6 * gm
echo "gm_us = $&gm_us"

* Input-referred density: onoise of (i_outp - i_outn)/2 through 1 kohm over
* the gain from vd, so inoise is a differential input voltage density.
noise v(out_diff) vd lin 3 1.9e6 2.1e6
setplot noise1
let density = inoise_spectrum[1]
let noise_factor = density^2 / (4 * 1.380649e-23 * op1.kelvin_op / ac1.gm_diff)
echo "noise_factor = $&noise_factor"

* IM3 = 0.75 |g3/g1| A^2 for two tones of A = 75 mV, from a DC sweep of
* (i_outp - i_outn)/2. We fit its odd part to g1 v + g3 v^3 + g5 v^5 at 50,
* 100 and 150 mV, the span of the two tones' sum, so g5 does not leak into g3.
dc vd -0.15 0.15 0.005
let sweep = v(vd)
let id = v(out_diff) / 1e3
let u1 = sweep[40]^2
let u2 = sweep[50]^2
let u3 = sweep[60]^2
let y1 = (id[40] - id[20]) / (sweep[40] - sweep[20])
let y2 = (id[50] - id[10]) / (sweep[50] - sweep[10])
let y3 = (id[60] - id[0]) / (sweep[60] - sweep[0])
let d1 = (y2 - y1) / (u2 - u1)
let d2 = (y3 - y2) / (u3 - u2)
let g5 = (d2 - d1) / (u3 - u1)
let g3 = d1 - g5 * (u1 + u2)
let g1 = y1 - g3 * u1 - g5 * u1^2
let im3_dbc = 20 * log10(0.75 * abs(g3 / g1) * 0.075^2)
echo "# g1 $&g1 A/V, g3 $&g3 A/V^3, g5 $&g5 A/V^5"
echo "im3_dbc = $&im3_dbc"
.endc
.end
