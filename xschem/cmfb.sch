v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPA diode takes the vcm-side drains. MPX is its dummy on the output
side, so both sides see the same drain voltage and we get no
systematic offset. W=16 L=2 for matching, because the MPB/MPA
mismatch sets most of each integrator's own common-mode error.} 120 -920 0 0 0.3 0.3 {}
T {Differential-difference pairs
MA1/MA2 and MB1/MB2 each compare one output with vcm. W/L = 2 keeps
their gm low, for a loop unity gain near 1 MHz on 16 pF nodes.
W=4 L=2 gives them four times the gate area of W=2 L=1 at the same
gm in weak inversion. Larger pairs bought nothing on the samples, whose
own errors come from the pmos mirror.} 120 -140 0 0 0.3 0.3 {}
T {Tails MTA/MTB, 2.5 uA each} 980 -140 0 0 0.3 0.3 {}
T {Fold MPB, MNA, MNB
vcmfb sits too low (pfet Vsg near 1.2 V) to take the pairs'
drains directly, so we fold the error current down. MNA/MNB at
W=24 L=2: their ratio set much of each integrator's own error, and at
ss -20 C MNB's drain sits near 0.3 V, where L=1 lost 7 % to DIBL.} 1160 -920 0 0 0.3 0.3 {}
T {Degenerated diode MPD, RD 139.2 um
One finger of MC over twice RC, so it mirrors 1:2 into
each controlled load with the same source-resistor drop.
The lower loop gain keeps the phase margin, and MC's
smaller share lifts vcmfb off MNB's triode edge at ss_cold.} 1760 -700 0 0 0.3 0.3 {}
N 120 -720 200 -720 {lab=vdd}
N 200 -720 480 -720 {lab=vdd}
N 480 -720 1320 -720 {lab=vdd}
N 1320 -720 1600 -720 {lab=vdd}
N 200 -720 200 -570 {lab=vdd}
N 200 -540 290 -540 {lab=vdd}
N 140 -540 160 -540 {lab=fx}
N 140 -540 140 -480 {lab=fx}
N 140 -480 200 -480 {lab=fx}
N 200 -510 200 -480 {lab=fx}
N 480 -720 480 -570 {lab=vdd}
N 480 -540 570 -540 {lab=vdd}
N 420 -540 440 -540 {lab=fa}
N 420 -540 420 -480 {lab=fa}
N 420 -480 480 -480 {lab=fa}
N 480 -510 480 -480 {lab=fa}
N 140 -380 160 -380 {lab=outp}
N 200 -380 290 -380 {lab=vss}
N 200 -350 200 -300 {lab=sa}
N 520 -380 540 -380 {lab=vcm}
N 390 -380 480 -380 {lab=vss}
N 480 -350 480 -300 {lab=sa}
N 700 -380 720 -380 {lab=vcm}
N 760 -380 850 -380 {lab=vss}
N 760 -350 760 -300 {lab=sb}
N 1080 -380 1100 -380 {lab=outn}
N 950 -380 1040 -380 {lab=vss}
N 1040 -350 1040 -300 {lab=sb}
N 200 -480 200 -410 {lab=fx}
N 480 -480 480 -450 {lab=fa}
N 480 -450 480 -410 {lab=fa}
N 480 -450 760 -450 {lab=fa}
N 760 -450 760 -410 {lab=fa}
N 1040 -450 1040 -410 {lab=fx}
N 200 -300 340 -300 {lab=sa}
N 340 -300 480 -300 {lab=sa}
N 340 -300 340 -250 {lab=sa}
N 280 -220 300 -220 {lab=vbn}
N 340 -220 430 -220 {lab=vss}
N 340 -190 340 -160 {lab=vss}
N 760 -300 900 -300 {lab=sb}
N 900 -300 1040 -300 {lab=sb}
N 900 -300 900 -250 {lab=sb}
N 840 -220 860 -220 {lab=vbn}
N 900 -220 990 -220 {lab=vss}
N 900 -190 900 -160 {lab=vss}
N 1320 -720 1320 -570 {lab=vdd}
N 1260 -540 1280 -540 {lab=fa}
N 1320 -540 1410 -540 {lab=vdd}
N 1320 -510 1320 -420 {lab=fb}
N 1320 -420 1320 -330 {lab=fb}
N 1320 -420 1480 -420 {lab=fb}
N 1480 -420 1480 -300 {lab=fb}
N 1360 -300 1480 -300 {lab=fb}
N 1480 -300 1560 -300 {lab=fb}
N 1230 -300 1320 -300 {lab=vss}
N 1600 -300 1690 -300 {lab=vss}
N 1320 -270 1320 -240 {lab=vss}
N 1600 -270 1600 -240 {lab=vss}
N 1600 -720 1600 -690 {lab=vdd}
N 1620 -660 1650 -660 {lab=vss}
N 1600 -630 1600 -600 {lab=cd}
N 1600 -600 1600 -570 {lab=cd}
N 1600 -540 1690 -540 {lab=vdd}
N 1540 -540 1560 -540 {lab=vcmfb}
N 1540 -540 1540 -480 {lab=vcmfb}
N 1540 -480 1600 -480 {lab=vcmfb}
N 1600 -510 1600 -480 {lab=vcmfb}
N 1600 -480 1600 -330 {lab=vcmfb}
C {ipin.sym} -420 -760 0 0 {name=p1 lab=outp sim_pinnumber=1}
C {ipin.sym} -420 -730 0 0 {name=p2 lab=outn sim_pinnumber=2}
C {ipin.sym} -420 -700 0 0 {name=p3 lab=vcm sim_pinnumber=3}
C {opin.sym} -300 -760 0 0 {name=p4 lab=vcmfb sim_pinnumber=4}
C {ipin.sym} -420 -670 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {iopin.sym} -300 -700 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -300 -670 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {lab_pin.sym} 120 -720 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 -540 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -540 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -380 0 0 {name=l4 sig_type=std_logic lab=outp}
C {lab_pin.sym} 290 -380 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -380 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 390 -380 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -380 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 850 -380 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -380 0 1 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 950 -380 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -480 0 1 {name=l12 sig_type=std_logic lab=fx}
C {lab_pin.sym} 480 -480 0 1 {name=l13 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1040 -450 0 1 {name=l14 sig_type=std_logic lab=fx}
C {lab_pin.sym} 340 -300 0 1 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 280 -220 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 -220 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -160 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -300 0 1 {name=l19 sig_type=std_logic lab=sb}
C {lab_pin.sym} 840 -220 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 990 -220 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -540 0 0 {name=l23 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1410 -540 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -420 0 0 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1230 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1690 -300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -240 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 -660 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -600 0 0 {name=l31 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1690 -540 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -480 0 1 {name=l33 sig_type=std_logic lab=vcmfb}
C {sky130_fd_pr/nfet_01v8.sym} 180 -380 0 0 {name=MA1
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 1 {name=MA2
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -380 0 1 {name=MB1
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -380 0 0 {name=MB2
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 320 -220 0 0 {name=MTA
W=3
L=1
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=MTB
W=3
L=1
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -540 0 0 {name=MPA
W=16
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -540 0 0 {name=MPX
W=16
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -540 0 0 {name=MPB
W=16
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -300 0 1 {name=MNA
W=24
L=2
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1580 -300 0 0 {name=MNB
W=24
L=2
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 1580 -540 0 0 {name=MPD
W=8
L=0.5
nf=1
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
C {sky130_fd_pr/res_high_po.sym} 1600 -660 2 0 {name=RD
W=0.69
L=139.2
model=res_high_po
spiceprefix=X
mult=1}
