* start-up from a supply ramp
.include netlist/invif.spice

* supply ramp, trim code 12 wired to the rails
VDD vdd 0 pwl(0 0 10u {vdd})

* drive and load
VIP sip 0 1.0
VIN sin 0 1.0
VQP sqp 0 1.0
VQN sqn 0 1.0
RSIP sip iinp 1k
RSIN sin iinn 1k
RSQP sqp qinp 1k
RSQN sqn qinn 1k
XF iinp iinn qinp qinn ioutp ioutn qoutp qoutn 0 0 vdd vdd 0 0 vdd 0 invif
CLIP ioutp 0 1p
CLIN ioutn 0 1p
CLQP qoutp 0 1p
CLQN qoutn 0 1p

.control
set num_threads=1
unset wr_vecnames
unset wr_singlescale
save vdd#branch xf.vcm xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n ioutp ioutn qoutp qoutn
tran 10n 100u 0 20n uic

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
wrdata startup.txt idd vcm cm_i1 cm_q1 cm_i2 cm_q2 cm_i3 cm_q3 dm_i1 dm_q1 dm_i2 dm_q2 dm_i3 dm_q3
.endc
.end
