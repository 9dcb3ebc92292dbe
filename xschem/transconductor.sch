v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fixed loads MF1/MF2, RF 20 um (about 9.6 kohm)
About 80% of the load current, set by the servo in bias_gen. The source
resistors drop about 0.2 V and set the load noise near 4kT/R. At 25 um
the loads kept 58 mV of headroom at ss, 85 C, 1.62 V with low resistors,
and IM3 there fell to -38 dBc.} 120 -900 0 0 0.3 0.3 {}
T {Controlled loads MC1/MC2, RC 69.6 um
About 30% of the load current: the CMFB range} 760 -900 0 0 0.3 0.3 {}
T {Input pair, weak inversion
26.5 uA per side keeps Vgs near 0.6 V, so the tail has
headroom at ss, -20 C, 1.62 V; gm/Id near 27 /V.} -360 -360 0 0 0.3 0.3 {}
T {Non-inverting as labelled
outp is the drain of the inn device, so the current
into outp is +Gm (vinp - vinn).} 1240 -420 0 0 0.3 0.3 {}
T {Degeneration halves, about 6.9 kohm each
One tail for both: with the body effect they set
Gm = 50 uS, and the tail noise stays common-mode.
Gm matching: 2.85 x 59.2 um, four times the area of
1.41 x 28.7, halves the resistor mismatch that sets
the unit's Gm spread.} 1240 -250 0 0 0.3 0.3 {}
T {Tail, 10x the bias diode
55 uA, saturated at about 0.2 V} 820 -130 0 0 0.3 0.3 {}
N 120 -700 200 -700 {lab=vdd}
N 200 -700 480 -700 {lab=vdd}
N 480 -700 800 -700 {lab=vdd}
N 800 -700 1080 -700 {lab=vdd}
N 200 -700 200 -650 {lab=vdd}
N 150 -620 180 -620 {lab=vss}
N 200 -590 200 -560 {lab=fp2}
N 200 -560 200 -530 {lab=fp2}
N 140 -500 160 -500 {lab=vbp}
N 200 -500 290 -500 {lab=vdd}
N 200 -470 200 -420 {lab=outn}
N 480 -700 480 -650 {lab=vdd}
N 430 -620 460 -620 {lab=vss}
N 480 -590 480 -560 {lab=cp2}
N 480 -560 480 -530 {lab=cp2}
N 420 -500 440 -500 {lab=vcmfb}
N 480 -500 570 -500 {lab=vdd}
N 480 -470 480 -420 {lab=outn}
N 800 -700 800 -650 {lab=vdd}
N 820 -620 850 -620 {lab=vss}
N 800 -590 800 -560 {lab=cp1}
N 800 -560 800 -530 {lab=cp1}
N 840 -500 860 -500 {lab=vcmfb}
N 710 -500 800 -500 {lab=vdd}
N 800 -470 800 -420 {lab=outp}
N 1080 -700 1080 -650 {lab=vdd}
N 1100 -620 1130 -620 {lab=vss}
N 1080 -590 1080 -560 {lab=fp1}
N 1080 -560 1080 -530 {lab=fp1}
N 1120 -500 1140 -500 {lab=vbp}
N 990 -500 1080 -500 {lab=vdd}
N 1080 -470 1080 -420 {lab=outp}
N 200 -420 480 -420 {lab=outn}
N 800 -420 1080 -420 {lab=outp}
N 200 -420 200 -360 {lab=outn}
N 140 -330 160 -330 {lab=inp}
N 200 -330 290 -330 {lab=vss}
N 200 -300 200 -280 {lab=sp}
N 200 -280 200 -260 {lab=sp}
N 150 -230 180 -230 {lab=vss}
N 200 -200 200 -160 {lab=tail}
N 1080 -420 1080 -360 {lab=outp}
N 1120 -330 1140 -330 {lab=inn}
N 990 -330 1080 -330 {lab=vss}
N 1080 -300 1080 -280 {lab=sn}
N 1080 -280 1080 -260 {lab=sn}
N 1100 -230 1130 -230 {lab=vss}
N 1080 -200 1080 -160 {lab=tail}
N 200 -160 400 -160 {lab=tail}
N 400 -160 640 -160 {lab=tail}
N 640 -160 1080 -160 {lab=tail}
N 640 -160 640 -130 {lab=tail}
N 580 -100 600 -100 {lab=vbn}
N 640 -100 730 -100 {lab=vss}
N 640 -70 640 -40 {lab=vss}
C {ipin.sym} -420 -700 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} -420 -670 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {opin.sym} -300 -700 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {opin.sym} -300 -670 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {ipin.sym} -420 -610 0 0 {name=p5 lab=vcmfb sim_pinnumber=5}
C {ipin.sym} -420 -580 0 0 {name=p6 lab=vbp sim_pinnumber=6}
C {ipin.sym} -420 -550 0 0 {name=p7 lab=vbn sim_pinnumber=7}
C {iopin.sym} -300 -610 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -300 -580 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {lab_pin.sym} 120 -700 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -620 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -560 0 0 {name=l3 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 140 -500 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 290 -500 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -620 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -560 0 0 {name=l7 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 420 -500 0 0 {name=l8 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 570 -500 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 -620 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -560 0 1 {name=l11 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 860 -500 0 1 {name=l12 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 710 -500 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -620 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -560 0 1 {name=l15 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 1140 -500 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 990 -500 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -420 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -420 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 -330 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 290 -330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -280 0 0 {name=l22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 150 -230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -330 0 1 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 990 -330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -280 0 1 {name=l26 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1130 -230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -160 0 1 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -100 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 730 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -40 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -330 0 0 {name=M1
W=320
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -330 0 1 {name=M2
W=320
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 200 -230 2 1 {name=R1
W=2.85
L=59.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -230 2 0 {name=R2
W=2.85
L=59.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MT
W=60
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 1 {name=MF1
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -500 0 0 {name=MF2
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1080 -620 2 0 {name=RF1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -620 2 1 {name=RF2
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 820 -500 0 1 {name=MC1
W=16
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -500 0 0 {name=MC2
W=16
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 800 -620 2 0 {name=RC1
W=0.69
L=69.6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 480 -620 2 1 {name=RC2
W=0.69
L=69.6
model=res_high_po
spiceprefix=X
mult=1}
