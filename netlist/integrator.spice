* integrator: one lossy gm-C integrator of a complex section

.subckt integrator inp inn crossp crossn outp outn cmfb_out cmfb_in b0 b1 b2 b3 b4 vcm vbn vbp vdd vss

* input unit
XGI inp inn outp outn cmfb_in vbp vbn vdd vss transconductor

* coupling units, Gc = 2 Gm
XGC1 crossp crossn outp outn cmfb_in vbp vbn vdd vss transconductor
XGC2 crossp crossn outp outn cmfb_in vbp vbn vdd vss transconductor

* loss: RL with the units' output conductance sets fp near 0.98 MHz. Drawn
* as four segments, each with its own contact heads; 4 x 21.6 um comes to the
* 21.0 kohm of one 90 um resistor.
XRL1 outp rl1 vss sky130_fd_pr__res_high_po W=1.41 L=21.6 mult=1
XRL2 rl1 rl2 vss sky130_fd_pr__res_high_po W=1.41 L=21.6 mult=1
XRL3 rl2 rl3 vss sky130_fd_pr__res_high_po W=1.41 L=21.6 mult=1
XRL4 rl3 outn vss sky130_fd_pr__res_high_po W=1.41 L=21.6 mult=1

XCM outp outn vcm cmfb_out vbn vdd vss cmfb

XTP outp b0 b1 b2 b3 b4 vss trim_cap
XTN outn b0 b1 b2 b3 b4 vss trim_cap
.ends
