v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up
MS1 is a weak pull-up (L=8; L=20 has no valid model bin
at ss -20 C). MS2 pulls pd down while su is high, and MS3
turns it off once the core runs. MS2 source goes to vss, not
to vbn: tied to vbn the core latched at low current at ss -20 C.} 80 -900 0 0 0.3 0.3 {}
T {Constant-gm core, 5.7 uA in weak inversion
MN1/MN2 1:8 with RB 62.5 um (about 14.4 kohm); vbn is the
gate of MN1. MP1/MP2 L=2 for output resistance.} 640 -120 0 0 0.3 0.3 {}
T {vbp: replica of the fixed load at the core current.
RR:RF sets its share. MPR at L=1: at L=0.5 its DIBL at
the diode's large Vsd left the loads short at ss.
RR 84 um centres the output common mode between
ss_cold_low (-32 mV) and ff_hot_high (+33 mV).} 1200 -760 0 0 0.3 0.3 {}
T {vcm: replica of the input side
Pair device, degeneration and tail headroom, so
vcm sits near 1.0 V and tracks the pair Vgs. RV 300 um
keeps the loads out of triode at ss, 85 C, 1.62 V.} 1640 -760 0 0 0.3 0.3 {}
N 120 -640 200 -640 {lab=vdd}
N 200 -640 760 -640 {lab=vdd}
N 760 -640 1040 -640 {lab=vdd}
N 1040 -640 1320 -640 {lab=vdd}
N 1320 -640 1760 -640 {lab=vdd}
N 200 -640 200 -570 {lab=vdd}
N 140 -540 160 -540 {lab=vss}
N 200 -540 290 -540 {lab=vdd}
N 200 -510 200 -440 {lab=su}
N 200 -440 200 -370 {lab=su}
N 200 -440 380 -440 {lab=su}
N 380 -440 380 -340 {lab=su}
N 380 -340 400 -340 {lab=su}
N 140 -340 160 -340 {lab=vbn}
N 200 -340 290 -340 {lab=vss}
N 200 -310 200 -280 {lab=vss}
N 440 -410 440 -370 {lab=pd}
N 440 -340 530 -340 {lab=vss}
N 440 -310 440 -280 {lab=vss}
N 760 -640 760 -570 {lab=vdd}
N 1040 -640 1040 -570 {lab=vdd}
N 670 -540 760 -540 {lab=vdd}
N 1040 -540 1130 -540 {lab=vdd}
N 800 -540 960 -540 {lab=pd}
N 960 -540 1000 -540 {lab=pd}
N 1040 -510 1040 -460 {lab=pd}
N 1040 -460 1040 -370 {lab=pd}
N 960 -460 1040 -460 {lab=pd}
N 960 -540 960 -460 {lab=pd}
N 760 -510 760 -420 {lab=vbn}
N 760 -420 760 -370 {lab=vbn}
N 760 -420 840 -420 {lab=vbn}
N 840 -420 840 -340 {lab=vbn}
N 800 -340 840 -340 {lab=vbn}
N 840 -340 1000 -340 {lab=vbn}
N 670 -340 760 -340 {lab=vss}
N 760 -310 760 -280 {lab=vss}
N 1040 -340 1130 -340 {lab=vss}
N 1040 -310 1040 -280 {lab=rb}
N 1040 -280 1040 -250 {lab=rb}
N 990 -220 1020 -220 {lab=vss}
N 1040 -190 1040 -160 {lab=vss}
N 1320 -640 1320 -590 {lab=vdd}
N 1270 -560 1300 -560 {lab=vss}
N 1320 -530 1320 -500 {lab=rr}
N 1320 -500 1320 -470 {lab=rr}
N 1320 -440 1410 -440 {lab=vdd}
N 1260 -440 1280 -440 {lab=vbp}
N 1260 -440 1260 -370 {lab=vbp}
N 1260 -370 1320 -370 {lab=vbp}
N 1320 -410 1320 -370 {lab=vbp}
N 1320 -370 1320 -290 {lab=vbp}
N 1260 -260 1280 -260 {lab=vbn}
N 1320 -260 1410 -260 {lab=vss}
N 1320 -230 1320 -200 {lab=vss}
N 1760 -640 1760 -570 {lab=vdd}
N 1700 -540 1720 -540 {lab=pd}
N 1760 -540 1850 -540 {lab=vdd}
N 1760 -510 1760 -440 {lab=vcm}
N 1760 -440 1760 -370 {lab=vcm}
N 1700 -340 1720 -340 {lab=vcm}
N 1700 -440 1700 -340 {lab=vcm}
N 1700 -440 1760 -440 {lab=vcm}
N 1760 -340 1850 -340 {lab=vss}
N 1760 -310 1760 -280 {lab=rv}
N 1760 -280 1760 -250 {lab=rv}
N 1710 -220 1740 -220 {lab=vss}
N 1760 -190 1760 -160 {lab=vss}
C {opin.sym} -300 -760 0 0 {name=p1 lab=vbn sim_pinnumber=1}
C {opin.sym} -300 -730 0 0 {name=p2 lab=vbp sim_pinnumber=2}
C {opin.sym} -300 -700 0 0 {name=p3 lab=vcm sim_pinnumber=3}
C {iopin.sym} -300 -670 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} -300 -640 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {lab_pin.sym} 120 -640 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -540 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 -540 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -440 0 0 {name=l4 sig_type=std_logic lab=su}
C {lab_pin.sym} 140 -340 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 290 -340 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -280 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -410 0 1 {name=l8 sig_type=std_logic lab=pd}
C {lab_pin.sym} 530 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -280 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -540 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -540 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -460 0 1 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 760 -420 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 670 -340 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -280 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 -340 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -280 0 0 {name=l18 sig_type=std_logic lab=rb}
C {lab_pin.sym} 990 -220 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -560 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -500 0 0 {name=l22 sig_type=std_logic lab=rr}
C {lab_pin.sym} 1410 -440 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -370 0 1 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 -260 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1410 -260 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -540 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1850 -540 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -440 0 1 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1850 -340 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -280 0 0 {name=l32 sig_type=std_logic lab=rv}
C {lab_pin.sym} 1710 -220 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -160 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -340 0 1 {name=MN1
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 -340 0 0 {name=MN2
W=48
L=1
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
C {sky130_fd_pr/res_high_po.sym} 1040 -220 2 1 {name=RB
W=1.41
L=62.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -540 0 0 {name=MP1
W=8
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -540 0 1 {name=MP2
W=8
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -540 0 0 {name=MS1
W=0.42
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 420 -340 0 0 {name=MS2
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -340 0 0 {name=MS3
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -260 0 0 {name=MN3
W=6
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -440 0 0 {name=MPR
W=22.86
L=1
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
C {sky130_fd_pr/res_high_po.sym} 1320 -560 2 1 {name=RR
W=0.69
L=84
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -540 0 0 {name=MP3
W=8
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1740 -340 0 0 {name=MNV
W=32
L=0.5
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
C {sky130_fd_pr/res_high_po.sym} 1760 -220 2 1 {name=RV
W=1.41
L=300
model=res_high_po
spiceprefix=X
mult=1}
