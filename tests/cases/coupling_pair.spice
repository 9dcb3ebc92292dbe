* Four outputs with one bank bit each. At code 1 only C1 couples I to Q
* (+5 fF uncancelled). At code 0 bip floats between ioutp, through its
* 400.445 fF unit, and qoutn, through C2: 400.445 * 30 / 430.445 fF more
* between ioutp and qoutn, so -8.9546 fF.
.subckt pair ioutp ioutn qoutp qoutn b0 vss
XC1 ioutp bip sky130_fd_pr__cap_mim_m3_1 l=14 w=14
XC2 ioutn bin sky130_fd_pr__cap_mim_m3_1 l=14 w=14
XC3 qoutp bqp sky130_fd_pr__cap_mim_m3_1 l=14 w=14
XC4 qoutn bqn sky130_fd_pr__cap_mim_m3_1 l=14 w=14
XC5 ioutp vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
XC6 vss vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
XS1 bip b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
XS2 vss b0 bin vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
XS3 bqp b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
XS4 bqn b0 vss vss
+ sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
XR1 ioutn inner vss sky130_fd_pr__res_high_po_0p69 l=23.2
C1 ioutp qoutp 10f
C2 bip qoutn 30f
C3 bqp vss 5f
C4 inner qoutp 2f
C5 bin ioutp 7f
.ends
