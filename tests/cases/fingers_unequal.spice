* per-finger extraction of a small pair, written for the fingers tests
* n group: four fingers drawn S D S D S, whose two ends on a_1_2# are
* unshared, with X1 and X3 turned round. p group: two fingers drawn D S D,
* whose ends on out are unshared, with X8 turned round.

.subckt pair g in b out vdd vss
X0 out g a_1_2# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 a_1_2# g out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 out g a_1_2# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 a_1_2# g out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X4 a_1_2# vss vss sky130_fd_pr__res_high_po_1p41 l=28.7
X5 out a_7_8# sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X6 a_7_8# b vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X7 out in a_5_6# vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=1
X8 a_5_6# in out vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=1
X9 a_5_6# vdd vss sky130_fd_pr__res_high_po_0p69 l=25
C0 out vss 1.5f
C1 a_1_2# out 0.25f
C2 a_5_6# vdd 0.1f
.ends
