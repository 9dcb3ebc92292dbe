* one complex section of ideal units on held nodes, for the admittance arithmetic

* mixer inputs and the section's outputs, each held by a 0 V source
VMIINP miinp 0 dc 0 ac 0
VMIINN miinn 0 dc 0 ac 0 180
VMQINP mqinp 0 dc 0 ac 0
VMQINN mqinn 0 dc 0 ac 0 180
VHS1IP s1ip 0 dc 0 ac 0
VHS1IN s1in 0 dc 0 ac 0 180
VHS1QP s1qp 0 dc 0 ac 0
VHS1QN s1qn 0 dc 0 ac 0 180

* Each unit pushes G + s jwC times its input pair's differential voltage
* into its output pair: G from a G element, jwC from the current of a
* capacitor on a buffered copy of the input (gain s), mirrored by an F
* element so that the output nodes see no capacitance.

* I input: 50 uS lagging by 80 fF
GIGI s1in s1ip miinp miinn 50u
EIGI xigi 0 miinp miinn -1
CIGI xigi zigi 80f
VIGI zigi 0 0
FIGI s1in s1ip VIGI 1

* Q input: 40 uS leading by 40 fF
GQGI s1qn s1qp mqinp mqinn 40u
EQGI xqgi 0 mqinp mqinn 1
CQGI xqgi zqgi 40f
VQGI zqgi 0 0
FQGI s1qn s1qp VQGI 1

* I coupling from Q crossed: two units of 30 uS lagging by 60 fF
GIGC1 s1in s1ip s1qn s1qp 30u
EIGC1 xigc1 0 s1qn s1qp -1
CIGC1 xigc1 zigc1 60f
VIGC1 zigc1 0 0
FIGC1 s1in s1ip VIGC1 1
GIGC2 s1in s1ip s1qn s1qp 30u
EIGC2 xigc2 0 s1qn s1qp -1
CIGC2 xigc2 zigc2 60f
VIGC2 zigc2 0 0
FIGC2 s1in s1ip VIGC2 1

* Q coupling from I: two units of 35 uS leading by 30 fF
GQGC1 s1qn s1qp s1ip s1in 35u
EQGC1 xqgc1 0 s1ip s1in 1
CQGC1 xqgc1 zqgc1 30f
VQGC1 zqgc1 0 0
FQGC1 s1qn s1qp VQGC1 1
GQGC2 s1qn s1qp s1ip s1in 35u
EQGC2 xqgc2 0 s1ip s1in 1
CQGC2 xqgc2 zqgc2 30f
VQGC2 zqgc2 0 0
FQGC2 s1qn s1qp VQGC2 1

* I nodes: 10 pF and 12 pF to ground, 1 pF between them, RL of 20 kohm,
* and 500 kohm from each node to ground
CIP s1ip 0 10p
CIN s1in 0 12p
CIPN s1ip s1in 1p
RLI s1ip s1in 20k
RIP s1ip 0 500k
RIN s1in 0 500k

* Q nodes: 8 pF and 9 pF to ground, RL of 20 kohm, 300 kohm to ground
CQP s1qp 0 8p
CQN s1qn 0 9p
RLQ s1qp s1qn 20k
RQP s1qp 0 300k
RQN s1qn 0 300k

* a loss resistor of two 10 kohm segments, driven on its own
VRP rp 0 dc 0 ac 0.5
VRN rn 0 dc 0 ac 0.5 180
RL1 rp rmid 10k
RL2 rmid rn 10k

.control
set num_threads=1
set wr_singlescale
alter @vmiinp[acmag] = 0.5
alter @vmiinn[acmag] = 0.5
ac lin 1 2e6 2e6
wrdata drive_mi.txt i(vhs1ip) i(vhs1in) i(vhs1qp) i(vhs1qn)
wrdata rl.txt i(vrp) i(vrn)
alter @vmiinp[acmag] = 0
alter @vmiinn[acmag] = 0
alter @vmqinp[acmag] = 0.5
alter @vmqinn[acmag] = 0.5
ac lin 1 2e6 2e6
wrdata drive_mq.txt i(vhs1ip) i(vhs1in) i(vhs1qp) i(vhs1qn)
alter @vmqinp[acmag] = 0
alter @vmqinn[acmag] = 0
alter @vhs1ip[acmag] = 0.5
alter @vhs1in[acmag] = 0.5
ac lin 1 2e6 2e6
wrdata drive_s1i.txt i(vhs1ip) i(vhs1in) i(vhs1qp) i(vhs1qn)
alter @vhs1ip[acmag] = 0
alter @vhs1in[acmag] = 0
alter @vhs1qp[acmag] = 0.5
alter @vhs1qn[acmag] = 0.5
ac lin 1 2e6 2e6
wrdata drive_s1q.txt i(vhs1ip) i(vhs1in) i(vhs1qp) i(vhs1qn)
.endc
.end
