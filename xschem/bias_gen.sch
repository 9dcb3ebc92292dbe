v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down (pwdn high; MIP/MIN make pwdn_b, minimum size, about 20 fF of load)
MXN pulls vbn to vss: every tail, cmfb and servo tail off. W=1 L=0.5 adds
about 2 fF to vbn, and off it leaks far less than the core's 5 uA; its 3 kohm
empties vbn in tens of ns.
MXP pulls pd to vdd: MP1..MP3 off, so the core and the vcm branch carry nothing.
MS1's gate is pwdn, so the start-up pull-up is off, and MXS (minimum) clamps su:
MS2 cannot fight the held core.
MXB pulls vbp to vss: the loads hold every output, and MRF holds X, at vdd with
no current. Left floating, vbp let MRF feed RX and the vcm diode (2.8 uA); held
at vdd, the cmfb diodes' subthreshold tail still drew 0.11 uA after 20 us and
vbp slewed 1.4 V on wake. At vss it rises 0.26 to 0.6 V on wake.
MXV opens the vcm diode's foot so that RX carries nothing and vcm rests at vdd;
W=10 L=0.5 is about 170 ohm in series with RV's 69 kohm.} 5600 -1100 0 0 0.3 0.3 {}
T {Start-up
MS1 is a weak pull-up (L=8; L=20 has no valid model bin
at ss -20 C). MS2 pulls pd down while su is high, and MS3
turns it off once the core runs. MS2 source goes to vss, not
to vbn: tied to vbn the core latched at low current at ss -20 C.} 80 -900 0 0 0.3 0.3 {}
T {Constant-gm core, 5.7 uA in weak inversion
MN1/MN2 1:8 with RB 62.5 um (about 14.4 kohm); vbn is the
gate of MN1. MP1/MP2 L=2 for output resistance.} 640 -120 0 0 0.3 0.3 {}
T {vbp servo
MOT..MON2 drive vbp until X, the drain of a third of a unit's
half, sits at vcm. The replica carries one tail finger of the
unit (MN3, same L and finger width) so its tail tracks MT at
every corner. MRC sees cref, the cmfb's output at balance, so
each cmfb only corrects its own integrator's mismatch.
RX loads X for the loop's second pole, about 200 kohm.
MOP3 and MON2 mirror MOP1 and MON1 2:1, so vbp slews twice as fast
on wake; 4:1 left 58 degrees of margin with 9 pF on vbp, 2:1 leaves 79.} 2000 -1300 0 0 0.3 0.3 {}
T {cmfb at balance
MRT..MRD copy one cmfb with its inputs at vcm: one tail,
both pair halves, the mirrors and the diode into the loads.
MNB's drain sits at cref as in the cmfb, so the fold's
triode loss at ss -20 C is copied too.} 2000 -140 0 0 0.3 0.3 {}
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
N 140 -540 160 -540 {lab=pwdn}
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
N 1760 -190 1760 -160 {lab=rvs}
N 2080 10 2080 -20 {lab=rt}
N 2080 70 2080 100 {lab=vss}
N 2040 40 2010 40 {lab=vbn}
N 2080 40 2130 40 {lab=vss}
N 2080 -210 2080 -240 {lab=ra}
N 2080 -150 2080 -120 {lab=rt}
N 2040 -180 2010 -180 {lab=vcm}
N 2080 -180 2130 -180 {lab=vss}
N 2280 -210 2280 -240 {lab=ra}
N 2280 -150 2280 -120 {lab=rt}
N 2240 -180 2210 -180 {lab=vcm}
N 2280 -180 2330 -180 {lab=vss}
N 2080 -430 2080 -460 {lab=vdd}
N 2080 -370 2080 -340 {lab=ra}
N 2040 -400 2010 -400 {lab=ra}
N 2080 -400 2130 -400 {lab=vdd}
N 2280 -430 2280 -460 {lab=vdd}
N 2280 -370 2280 -340 {lab=rf}
N 2240 -400 2210 -400 {lab=ra}
N 2280 -400 2330 -400 {lab=vdd}
N 2480 -210 2480 -240 {lab=rf}
N 2480 -150 2480 -120 {lab=vss}
N 2440 -180 2410 -180 {lab=rf}
N 2480 -180 2530 -180 {lab=vss}
N 2680 -210 2680 -240 {lab=cref}
N 2680 -150 2680 -120 {lab=vss}
N 2640 -180 2610 -180 {lab=rf}
N 2680 -180 2730 -180 {lab=vss}
N 2680 -430 2680 -460 {lab=rd}
N 2680 -370 2680 -340 {lab=cref}
N 2640 -400 2610 -400 {lab=cref}
N 2680 -400 2730 -400 {lab=vdd}
N 2860 -430 2860 -460 {lab=vdd}
N 2860 -370 2860 -340 {lab=rrd_1}
N 2840 -400 2810 -400 {lab=vss}
N 2980 -430 2980 -460 {lab=rrd_1}
N 2980 -370 2980 -340 {lab=rrd_2}
N 2960 -400 2930 -400 {lab=vss}
N 3100 -430 3100 -460 {lab=rrd_2}
N 3100 -370 3100 -340 {lab=rrd_3}
N 3080 -400 3050 -400 {lab=vss}
N 3220 -430 3220 -460 {lab=rrd_3}
N 3220 -370 3220 -340 {lab=rrd_4}
N 3200 -400 3170 -400 {lab=vss}
N 3340 -430 3340 -460 {lab=rrd_4}
N 3340 -370 3340 -340 {lab=rrd_5}
N 3320 -400 3290 -400 {lab=vss}
N 3460 -430 3460 -460 {lab=rrd_5}
N 3460 -370 3460 -340 {lab=rd}
N 3440 -400 3410 -400 {lab=vss}
N 3120 10 3120 -20 {lab=t3}
N 3120 70 3120 100 {lab=vss}
N 3080 40 3050 40 {lab=vbn}
N 3120 40 3170 40 {lab=vss}
N 3300 -170 3300 -200 {lab=s3}
N 3300 -110 3300 -80 {lab=rr1_1}
N 3280 -140 3250 -140 {lab=vss}
N 3420 -170 3420 -200 {lab=rr1_1}
N 3420 -110 3420 -80 {lab=rr1_2}
N 3400 -140 3370 -140 {lab=vss}
N 3540 -170 3540 -200 {lab=rr1_2}
N 3540 -110 3540 -80 {lab=t3}
N 3520 -140 3490 -140 {lab=vss}
N 3120 -350 3120 -380 {lab=x}
N 3120 -290 3120 -260 {lab=s3}
N 3080 -320 3050 -320 {lab=vcm}
N 3120 -320 3170 -320 {lab=vss}
N 3120 -590 3120 -620 {lab=f3}
N 3120 -530 3120 -500 {lab=x}
N 3080 -560 3050 -560 {lab=vbp}
N 3120 -560 3170 -560 {lab=vdd}
N 3100 -1030 3100 -1060 {lab=vdd}
N 3100 -970 3100 -940 {lab=rrf_1}
N 3080 -1000 3050 -1000 {lab=vss}
N 3220 -1030 3220 -1060 {lab=rrf_1}
N 3220 -970 3220 -940 {lab=rrf_2}
N 3200 -1000 3170 -1000 {lab=vss}
N 3340 -1030 3340 -1060 {lab=rrf_2}
N 3340 -970 3340 -940 {lab=f3}
N 3320 -1000 3290 -1000 {lab=vss}
N 3320 -590 3320 -620 {lab=c3}
N 3320 -530 3320 -500 {lab=x}
N 3280 -560 3250 -560 {lab=cref}
N 3320 -560 3370 -560 {lab=vdd}
N 3100 -830 3100 -860 {lab=vdd}
N 3100 -770 3100 -740 {lab=rrc_1}
N 3080 -800 3050 -800 {lab=vss}
N 3220 -830 3220 -860 {lab=rrc_1}
N 3220 -770 3220 -740 {lab=rrc_2}
N 3200 -800 3170 -800 {lab=vss}
N 3340 -830 3340 -860 {lab=rrc_2}
N 3340 -770 3340 -740 {lab=rrc_3}
N 3320 -800 3290 -800 {lab=vss}
N 3460 -830 3460 -860 {lab=rrc_3}
N 3460 -770 3460 -740 {lab=rrc_4}
N 3440 -800 3410 -800 {lab=vss}
N 3580 -830 3580 -860 {lab=rrc_4}
N 3580 -770 3580 -740 {lab=rrc_5}
N 3560 -800 3530 -800 {lab=vss}
N 3700 -830 3700 -860 {lab=rrc_5}
N 3700 -770 3700 -740 {lab=rrc_6}
N 3680 -800 3650 -800 {lab=vss}
N 3820 -830 3820 -860 {lab=rrc_6}
N 3820 -770 3820 -740 {lab=rrc_7}
N 3800 -800 3770 -800 {lab=vss}
N 3940 -830 3940 -860 {lab=rrc_7}
N 3940 -770 3940 -740 {lab=rrc_8}
N 3920 -800 3890 -800 {lab=vss}
N 4060 -830 4060 -860 {lab=rrc_8}
N 4060 -770 4060 -740 {lab=c3}
N 4040 -800 4010 -800 {lab=vss}
N 3700 -350 3700 -380 {lab=x}
N 3700 -290 3700 -260 {lab=vcm}
N 3680 -320 3650 -320 {lab=vss}
N 4820 10 4820 -20 {lab=os}
N 4820 70 4820 100 {lab=vss}
N 4780 40 4750 40 {lab=vbn}
N 4820 40 4870 40 {lab=vss}
N 4820 -210 4820 -240 {lab=o1}
N 4820 -150 4820 -120 {lab=os}
N 4780 -180 4750 -180 {lab=x}
N 4820 -180 4870 -180 {lab=vss}
N 5020 -210 5020 -240 {lab=o2}
N 5020 -150 5020 -120 {lab=os}
N 4980 -180 4950 -180 {lab=vcm}
N 5020 -180 5070 -180 {lab=vss}
N 4820 -430 4820 -460 {lab=vdd}
N 4820 -370 4820 -340 {lab=o1}
N 4780 -400 4750 -400 {lab=o1}
N 4820 -400 4870 -400 {lab=vdd}
N 5020 -430 5020 -460 {lab=vdd}
N 5020 -370 5020 -340 {lab=o2}
N 4980 -400 4950 -400 {lab=o2}
N 5020 -400 5070 -400 {lab=vdd}
N 5220 -430 5220 -460 {lab=vdd}
N 5220 -370 5220 -340 {lab=vbp}
N 5180 -400 5150 -400 {lab=o1}
N 5220 -400 5270 -400 {lab=vdd}
N 5420 -430 5420 -460 {lab=vdd}
N 5420 -370 5420 -340 {lab=om}
N 5380 -400 5350 -400 {lab=o2}
N 5420 -400 5470 -400 {lab=vdd}
N 5420 -210 5420 -240 {lab=om}
N 5420 -150 5420 -120 {lab=vss}
N 5380 -180 5350 -180 {lab=om}
N 5420 -180 5470 -180 {lab=vss}
N 5220 -210 5220 -240 {lab=vbp}
N 5220 -150 5220 -120 {lab=vss}
N 5180 -180 5150 -180 {lab=om}
N 5220 -180 5270 -180 {lab=vss}
N 5720 -430 5720 -460 {lab=vdd}
N 5720 -370 5720 -340 {lab=pwdn_b}
N 5680 -400 5650 -400 {lab=pwdn}
N 5720 -400 5770 -400 {lab=vdd}
N 5720 -210 5720 -240 {lab=pwdn_b}
N 5720 -150 5720 -120 {lab=vss}
N 5680 -180 5650 -180 {lab=pwdn}
N 5720 -180 5770 -180 {lab=vss}
N 5970 -210 5970 -240 {lab=vbn}
N 5970 -150 5970 -120 {lab=vss}
N 5930 -180 5900 -180 {lab=pwdn}
N 5970 -180 6020 -180 {lab=vss}
N 5970 -430 5970 -460 {lab=vdd}
N 5970 -370 5970 -340 {lab=pd}
N 5930 -400 5900 -400 {lab=pwdn_b}
N 5970 -400 6020 -400 {lab=vdd}
N 6220 -210 6220 -240 {lab=su}
N 6220 -150 6220 -120 {lab=vss}
N 6180 -180 6150 -180 {lab=pwdn}
N 6220 -180 6270 -180 {lab=vss}
N 6470 -210 6470 -240 {lab=vbp}
N 6470 -150 6470 -120 {lab=vss}
N 6430 -180 6400 -180 {lab=pwdn}
N 6470 -180 6520 -180 {lab=vss}
N 2000 -130 2000 -160 {lab=rvs}
N 2000 -70 2000 -40 {lab=vss}
N 1960 -100 1930 -100 {lab=pwdn_b}
N 2000 -100 2050 -100 {lab=vss}
C {opin.sym} -300 -760 0 0 {name=p1 lab=vbn sim_pinnumber=1}
C {opin.sym} -300 -730 0 0 {name=p2 lab=vbp sim_pinnumber=2}
C {opin.sym} -300 -700 0 0 {name=p3 lab=vcm sim_pinnumber=3}
C {ipin.sym} -300 -670 0 0 {name=p6 lab=pwdn sim_pinnumber=4}
C {iopin.sym} -300 -640 0 0 {name=p4 lab=vdd sim_pinnumber=5}
C {iopin.sym} -300 -610 0 0 {name=p5 lab=vss sim_pinnumber=6}
C {lab_pin.sym} 120 -640 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -540 0 0 {name=l2 sig_type=std_logic lab=pwdn}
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
C {lab_pin.sym} 1700 -540 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1850 -540 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -440 0 1 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1850 -340 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -280 0 0 {name=l32 sig_type=std_logic lab=rv}
C {lab_pin.sym} 1710 -220 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -160 0 1 {name=l34 sig_type=std_logic lab=rvs}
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
C {sky130_fd_pr/nfet_01v8.sym} 2060 40 0 0 {name=MRT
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
C {lab_pin.sym} 2080 -20 0 1 {name=l101 sig_type=std_logic lab=rt}
C {lab_pin.sym} 2080 100 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2010 40 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2130 40 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -180 0 0 {name=MRP1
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
C {lab_pin.sym} 2080 -240 0 1 {name=l105 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2080 -120 0 1 {name=l106 sig_type=std_logic lab=rt}
C {lab_pin.sym} 2010 -180 0 0 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2130 -180 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -180 0 0 {name=MRP2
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
C {lab_pin.sym} 2280 -240 0 1 {name=l109 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2280 -120 0 1 {name=l110 sig_type=std_logic lab=rt}
C {lab_pin.sym} 2210 -180 0 0 {name=l111 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2330 -180 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -400 0 0 {name=MRA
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
C {lab_pin.sym} 2080 -460 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -340 0 1 {name=l114 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2010 -400 0 0 {name=l115 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2130 -400 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -400 0 0 {name=MRB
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
C {lab_pin.sym} 2280 -460 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -340 0 1 {name=l118 sig_type=std_logic lab=rf}
C {lab_pin.sym} 2210 -400 0 0 {name=l119 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2330 -400 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -180 0 0 {name=MRNA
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
C {lab_pin.sym} 2480 -240 0 1 {name=l121 sig_type=std_logic lab=rf}
C {lab_pin.sym} 2480 -120 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 -180 0 0 {name=l123 sig_type=std_logic lab=rf}
C {lab_pin.sym} 2530 -180 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -180 0 0 {name=MRNB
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
C {lab_pin.sym} 2680 -240 0 1 {name=l125 sig_type=std_logic lab=cref}
C {lab_pin.sym} 2680 -120 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2610 -180 0 0 {name=l127 sig_type=std_logic lab=rf}
C {lab_pin.sym} 2730 -180 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -400 0 0 {name=MRD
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
C {lab_pin.sym} 2680 -460 0 1 {name=l129 sig_type=std_logic lab=rd}
C {lab_pin.sym} 2680 -340 0 1 {name=l130 sig_type=std_logic lab=cref}
C {lab_pin.sym} 2610 -400 0 0 {name=l131 sig_type=std_logic lab=cref}
C {lab_pin.sym} 2730 -400 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2860 -400 0 0 {name=RRD1
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2860 -460 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -340 0 1 {name=l134 sig_type=std_logic lab=rrd_1}
C {lab_pin.sym} 2810 -400 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2980 -400 0 0 {name=RRD2
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2980 -460 0 1 {name=l136 sig_type=std_logic lab=rrd_1}
C {lab_pin.sym} 2980 -340 0 1 {name=l137 sig_type=std_logic lab=rrd_2}
C {lab_pin.sym} 2930 -400 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -400 0 0 {name=RRD3
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3100 -460 0 1 {name=l139 sig_type=std_logic lab=rrd_2}
C {lab_pin.sym} 3100 -340 0 1 {name=l140 sig_type=std_logic lab=rrd_3}
C {lab_pin.sym} 3050 -400 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3220 -400 0 0 {name=RRD4
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3220 -460 0 1 {name=l142 sig_type=std_logic lab=rrd_3}
C {lab_pin.sym} 3220 -340 0 1 {name=l143 sig_type=std_logic lab=rrd_4}
C {lab_pin.sym} 3170 -400 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3340 -400 0 0 {name=RRD5
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3340 -460 0 1 {name=l145 sig_type=std_logic lab=rrd_4}
C {lab_pin.sym} 3340 -340 0 1 {name=l146 sig_type=std_logic lab=rrd_5}
C {lab_pin.sym} 3290 -400 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3460 -400 0 0 {name=RRD6
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 -460 0 1 {name=l148 sig_type=std_logic lab=rrd_5}
C {lab_pin.sym} 3460 -340 0 1 {name=l149 sig_type=std_logic lab=rd}
C {lab_pin.sym} 3410 -400 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 40 0 0 {name=MN3
W=10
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
C {lab_pin.sym} 3120 -20 0 1 {name=l151 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3120 100 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3050 40 0 0 {name=l153 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3170 40 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 -140 0 0 {name=RR11
W=2.85
L=59.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3300 -200 0 1 {name=l155 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3300 -80 0 1 {name=l156 sig_type=std_logic lab=rr1_1}
C {lab_pin.sym} 3250 -140 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3420 -140 0 0 {name=RR12
W=2.85
L=59.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3420 -200 0 1 {name=l158 sig_type=std_logic lab=rr1_1}
C {lab_pin.sym} 3420 -80 0 1 {name=l159 sig_type=std_logic lab=rr1_2}
C {lab_pin.sym} 3370 -140 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3540 -140 0 0 {name=RR13
W=2.85
L=59.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3540 -200 0 1 {name=l161 sig_type=std_logic lab=rr1_2}
C {lab_pin.sym} 3540 -80 0 1 {name=l162 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3490 -140 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -320 0 0 {name=MR1
W=100
L=0.5
nf=5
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
C {lab_pin.sym} 3120 -380 0 1 {name=l164 sig_type=std_logic lab=x}
C {lab_pin.sym} 3120 -260 0 1 {name=l165 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3050 -320 0 0 {name=l166 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3170 -320 0 1 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -560 0 0 {name=MRF
W=13.33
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
C {lab_pin.sym} 3120 -620 0 1 {name=l168 sig_type=std_logic lab=f3}
C {lab_pin.sym} 3120 -500 0 1 {name=l169 sig_type=std_logic lab=x}
C {lab_pin.sym} 3050 -560 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3170 -560 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3100 -1000 0 0 {name=RRF1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3100 -1060 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -940 0 1 {name=l173 sig_type=std_logic lab=rrf_1}
C {lab_pin.sym} 3050 -1000 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3220 -1000 0 0 {name=RRF2
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3220 -1060 0 1 {name=l175 sig_type=std_logic lab=rrf_1}
C {lab_pin.sym} 3220 -940 0 1 {name=l176 sig_type=std_logic lab=rrf_2}
C {lab_pin.sym} 3170 -1000 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3340 -1000 0 0 {name=RRF3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3340 -1060 0 1 {name=l178 sig_type=std_logic lab=rrf_2}
C {lab_pin.sym} 3340 -940 0 1 {name=l179 sig_type=std_logic lab=f3}
C {lab_pin.sym} 3290 -1000 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -560 0 0 {name=MRC
W=5.33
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
C {lab_pin.sym} 3320 -620 0 1 {name=l181 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3320 -500 0 1 {name=l182 sig_type=std_logic lab=x}
C {lab_pin.sym} 3250 -560 0 0 {name=l183 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3370 -560 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3100 -800 0 0 {name=RRC1
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3100 -860 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -740 0 1 {name=l186 sig_type=std_logic lab=rrc_1}
C {lab_pin.sym} 3050 -800 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3220 -800 0 0 {name=RRC2
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3220 -860 0 1 {name=l188 sig_type=std_logic lab=rrc_1}
C {lab_pin.sym} 3220 -740 0 1 {name=l189 sig_type=std_logic lab=rrc_2}
C {lab_pin.sym} 3170 -800 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3340 -800 0 0 {name=RRC3
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3340 -860 0 1 {name=l191 sig_type=std_logic lab=rrc_2}
C {lab_pin.sym} 3340 -740 0 1 {name=l192 sig_type=std_logic lab=rrc_3}
C {lab_pin.sym} 3290 -800 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3460 -800 0 0 {name=RRC4
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 -860 0 1 {name=l194 sig_type=std_logic lab=rrc_3}
C {lab_pin.sym} 3460 -740 0 1 {name=l195 sig_type=std_logic lab=rrc_4}
C {lab_pin.sym} 3410 -800 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3580 -800 0 0 {name=RRC5
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3580 -860 0 1 {name=l197 sig_type=std_logic lab=rrc_4}
C {lab_pin.sym} 3580 -740 0 1 {name=l198 sig_type=std_logic lab=rrc_5}
C {lab_pin.sym} 3530 -800 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 -800 0 0 {name=RRC6
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3700 -860 0 1 {name=l200 sig_type=std_logic lab=rrc_5}
C {lab_pin.sym} 3700 -740 0 1 {name=l201 sig_type=std_logic lab=rrc_6}
C {lab_pin.sym} 3650 -800 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3820 -800 0 0 {name=RRC7
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3820 -860 0 1 {name=l203 sig_type=std_logic lab=rrc_6}
C {lab_pin.sym} 3820 -740 0 1 {name=l204 sig_type=std_logic lab=rrc_7}
C {lab_pin.sym} 3770 -800 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3940 -800 0 0 {name=RRC8
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3940 -860 0 1 {name=l206 sig_type=std_logic lab=rrc_7}
C {lab_pin.sym} 3940 -740 0 1 {name=l207 sig_type=std_logic lab=rrc_8}
C {lab_pin.sym} 3890 -800 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4060 -800 0 0 {name=RRC9
W=0.69
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4060 -860 0 1 {name=l209 sig_type=std_logic lab=rrc_8}
C {lab_pin.sym} 4060 -740 0 1 {name=l210 sig_type=std_logic lab=c3}
C {lab_pin.sym} 4010 -800 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 -320 0 0 {name=RX
W=0.35
L=215.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3700 -380 0 1 {name=l212 sig_type=std_logic lab=x}
C {lab_pin.sym} 3700 -260 0 1 {name=l213 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3650 -320 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 40 0 0 {name=MOT
W=3
L=2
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
C {lab_pin.sym} 4820 -20 0 1 {name=l215 sig_type=std_logic lab=os}
C {lab_pin.sym} 4820 100 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4750 40 0 0 {name=l217 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4870 40 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -180 0 0 {name=MO1
W=4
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
C {lab_pin.sym} 4820 -240 0 1 {name=l219 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4820 -120 0 1 {name=l220 sig_type=std_logic lab=os}
C {lab_pin.sym} 4750 -180 0 0 {name=l221 sig_type=std_logic lab=x}
C {lab_pin.sym} 4870 -180 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -180 0 0 {name=MO2
W=4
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
C {lab_pin.sym} 5020 -240 0 1 {name=l223 sig_type=std_logic lab=o2}
C {lab_pin.sym} 5020 -120 0 1 {name=l224 sig_type=std_logic lab=os}
C {lab_pin.sym} 4950 -180 0 0 {name=l225 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5070 -180 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -400 0 0 {name=MOP1
W=8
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
C {lab_pin.sym} 4820 -460 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 -340 0 1 {name=l228 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4750 -400 0 0 {name=l229 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4870 -400 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -400 0 0 {name=MOP2
W=8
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
C {lab_pin.sym} 5020 -460 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -340 0 1 {name=l232 sig_type=std_logic lab=o2}
C {lab_pin.sym} 4950 -400 0 0 {name=l233 sig_type=std_logic lab=o2}
C {lab_pin.sym} 5070 -400 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -400 0 0 {name=MOP3
W=16
L=1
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
C {lab_pin.sym} 5220 -460 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 -340 0 1 {name=l236 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5150 -400 0 0 {name=l237 sig_type=std_logic lab=o1}
C {lab_pin.sym} 5270 -400 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -400 0 0 {name=MOP4
W=8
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
C {lab_pin.sym} 5420 -460 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -340 0 1 {name=l240 sig_type=std_logic lab=om}
C {lab_pin.sym} 5350 -400 0 0 {name=l241 sig_type=std_logic lab=o2}
C {lab_pin.sym} 5470 -400 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -180 0 0 {name=MON1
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
C {lab_pin.sym} 5420 -240 0 1 {name=l243 sig_type=std_logic lab=om}
C {lab_pin.sym} 5420 -120 0 1 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5350 -180 0 0 {name=l245 sig_type=std_logic lab=om}
C {lab_pin.sym} 5470 -180 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -180 0 0 {name=MON2
W=12
L=1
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
C {lab_pin.sym} 5220 -240 0 1 {name=l247 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5220 -120 0 1 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5150 -180 0 0 {name=l249 sig_type=std_logic lab=om}
C {lab_pin.sym} 5270 -180 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -400 0 0 {name=MIP
W=1
L=0.15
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
C {lab_pin.sym} 5720 -460 0 1 {name=lpd1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 -340 0 1 {name=lpd2 sig_type=std_logic lab=pwdn_b}
C {lab_pin.sym} 5650 -400 0 0 {name=lpd3 sig_type=std_logic lab=pwdn}
C {lab_pin.sym} 5770 -400 0 1 {name=lpd4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -180 0 0 {name=MIN
W=0.5
L=0.15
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
C {lab_pin.sym} 5720 -240 0 1 {name=lpd5 sig_type=std_logic lab=pwdn_b}
C {lab_pin.sym} 5720 -120 0 1 {name=lpd6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5650 -180 0 0 {name=lpd7 sig_type=std_logic lab=pwdn}
C {lab_pin.sym} 5770 -180 0 1 {name=lpd8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5950 -180 0 0 {name=MXN
W=1
L=0.5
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
C {lab_pin.sym} 5970 -240 0 1 {name=lpd9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5970 -120 0 1 {name=lpd10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5900 -180 0 0 {name=lpd11 sig_type=std_logic lab=pwdn}
C {lab_pin.sym} 6020 -180 0 1 {name=lpd12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5950 -400 0 0 {name=MXP
W=1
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
C {lab_pin.sym} 5970 -460 0 1 {name=lpd13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5970 -340 0 1 {name=lpd14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5900 -400 0 0 {name=lpd15 sig_type=std_logic lab=pwdn_b}
C {lab_pin.sym} 6020 -400 0 1 {name=lpd16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -180 0 0 {name=MXS
W=0.42
L=0.5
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
C {lab_pin.sym} 6220 -240 0 1 {name=lpd17 sig_type=std_logic lab=su}
C {lab_pin.sym} 6220 -120 0 1 {name=lpd18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6150 -180 0 0 {name=lpd19 sig_type=std_logic lab=pwdn}
C {lab_pin.sym} 6270 -180 0 1 {name=lpd20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6450 -180 0 0 {name=MXB
W=1
L=0.5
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
C {lab_pin.sym} 6470 -240 0 1 {name=lpd21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 6470 -120 0 1 {name=lpd22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6400 -180 0 0 {name=lpd23 sig_type=std_logic lab=pwdn}
C {lab_pin.sym} 6520 -180 0 1 {name=lpd24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -100 0 0 {name=MXV
W=10
L=0.5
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
C {lab_pin.sym} 2000 -160 0 1 {name=lpd25 sig_type=std_logic lab=rvs}
C {lab_pin.sym} 2000 -40 0 1 {name=lpd26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1930 -100 0 0 {name=lpd27 sig_type=std_logic lab=pwdn_b}
C {lab_pin.sym} 2050 -100 0 1 {name=lpd28 sig_type=std_logic lab=vss}
