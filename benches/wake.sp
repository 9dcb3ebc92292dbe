* wake: supply ramp, power-down twice, a 50 ns pulse, with a 2 MHz tone on
.include netlist/invif.spice

* The time line, in microseconds, with every edge on a period of the tone
* (lib/wake.tcl holds the same times and judges the run):
*   0-10 supply ramp, pwdn low; positive sequence to 30, negative to 40
*   40-60 pwdn high; 60 wake; 80-100 pwdn high; 100 wake
*   positive sequence to 120, negative to 130, positive again
*   135-135.05 pwdn pulse; stop at 150

VDD vdd 0 pwl(0 0 10u {vdd})
VPD pwdn 0 pwl(0 0 40u 0 40.002u {vdd} 60u {vdd} 60.002u 0
+ 80u 0 80.002u {vdd} 100u {vdd} 100.002u 0
+ 135u 0 135.002u {vdd} 135.05u {vdd} 135.052u 0)

* Sequence of the tone: +1 positive, -1 negative, switched where sin is zero
VSEQ seq 0 pwl(0 1 30u 1 30.002u -1 40u -1 40.002u 1
+ 120u 1 120.002u -1 130u -1 130.002u 1)

* mixer outputs: 1 kohm per side at 1.0 V, 150 mVpp differential at 2 MHz,
* I as cos and Q as sin for the positive sequence, as the tone bench drives
BIP sip 0 v = 1.0 + 0.0375 * cos(2 * pi * 2e6 * time)
BIN sin 0 v = 1.0 - 0.0375 * cos(2 * pi * 2e6 * time)
BQP sqp 0 v = 1.0 + 0.0375 * v(seq) * sin(2 * pi * 2e6 * time)
BQN sqn 0 v = 1.0 - 0.0375 * v(seq) * sin(2 * pi * 2e6 * time)
RSIP sip iinp 1k
RSIN sin iinn 1k
RSQP sqp qinp 1k
RSQN sqn qinn 1k

* trim code 12 wired to the rails, the next stage's input on each output
XF iinp iinn qinp qinn ioutp ioutn qoutp qoutn 0 0 vdd vdd 0 pwdn vdd 0 invif
CLIP ioutp 0 1p
CLIN ioutn 0 1p
CLQP qoutp 0 1p
CLQN qoutn 0 1p

.control
set num_threads=1
unset wr_vecnames
set wr_singlescale
option reltol=1e-4
save vdd#branch xf.vcm xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n ioutp ioutn qoutp qoutn
tran 20n 150u 0 20n uic

let idd = -i(vdd)
let vcm = v(xf.vcm)
let cm_i1 = (v(xf.i1p) + v(xf.i1n)) / 2
let cm_q1 = (v(xf.q1p) + v(xf.q1n)) / 2
let cm_i2 = (v(xf.i2p) + v(xf.i2n)) / 2
let cm_q2 = (v(xf.q2p) + v(xf.q2n)) / 2
let cm_i3 = (v(ioutp) + v(ioutn)) / 2
let cm_q3 = (v(qoutp) + v(qoutn)) / 2
let dm_i1 = v(xf.i1p) - v(xf.i1n)
let dm_q1 = v(xf.q1p) - v(xf.q1n)
let dm_i2 = v(xf.i2p) - v(xf.i2n)
let dm_q2 = v(xf.q2p) - v(xf.q2n)
let dm_i3 = v(ioutp) - v(ioutn)
let dm_q3 = v(qoutp) - v(qoutn)
wrdata wake.txt idd vcm cm_i1 cm_q1 cm_i2 cm_q2 cm_i3 cm_q3 dm_i1 dm_q1 dm_i2 dm_q2 dm_i3 dm_q3
.endc
.end
