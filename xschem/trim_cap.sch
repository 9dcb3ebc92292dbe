v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fixed part, 20 units of 0.40 pF
W = L = 14 um: 2 fF/um2 plus the kit's width bias. The top plate (c0) is
the node; the bottom plate (c1) goes to vss or to the leg switch.} 360 -200 0 0 0.3 0.3 {}
T {Binary trim bank, 1 + 2 + 4 + 8 + 16 units} 360 310 0 0 0.3 0.3 {}
T {Leg switches S0 to S4
W = 0.5, 1, 2, 4, 8 um scales with the leg,
so every leg has the same Ron C. The 16-unit
switch stays under 100 ohm at 1.62 V.} -460 800 0 0 0.3 0.3 {}
N 360 -60 360 -30 {lab=top}
N 360 30 360 60 {lab=vss}
N 520 -60 520 -30 {lab=top}
N 520 30 520 60 {lab=vss}
N 680 -60 680 -30 {lab=top}
N 680 30 680 60 {lab=vss}
N 840 -60 840 -30 {lab=top}
N 840 30 840 60 {lab=vss}
N 1000 -60 1000 -30 {lab=top}
N 1000 30 1000 60 {lab=vss}
N 1160 -60 1160 -30 {lab=top}
N 1160 30 1160 60 {lab=vss}
N 1320 -60 1320 -30 {lab=top}
N 1320 30 1320 60 {lab=vss}
N 1480 -60 1480 -30 {lab=top}
N 1480 30 1480 60 {lab=vss}
N 1640 -60 1640 -30 {lab=top}
N 1640 30 1640 60 {lab=vss}
N 1800 -60 1800 -30 {lab=top}
N 1800 30 1800 60 {lab=vss}
N 1960 -60 1960 -30 {lab=top}
N 1960 30 1960 60 {lab=vss}
N 2120 -60 2120 -30 {lab=top}
N 2120 30 2120 60 {lab=vss}
N 80 -60 360 -60 {lab=top}
N 360 -60 520 -60 {lab=top}
N 520 -60 680 -60 {lab=top}
N 680 -60 840 -60 {lab=top}
N 840 -60 1000 -60 {lab=top}
N 1000 -60 1160 -60 {lab=top}
N 1160 -60 1320 -60 {lab=top}
N 1320 -60 1480 -60 {lab=top}
N 1480 -60 1640 -60 {lab=top}
N 1640 -60 1800 -60 {lab=top}
N 1800 -60 1960 -60 {lab=top}
N 1960 -60 2120 -60 {lab=top}
N 360 60 520 60 {lab=vss}
N 520 60 680 60 {lab=vss}
N 680 60 840 60 {lab=vss}
N 840 60 1000 60 {lab=vss}
N 1000 60 1160 60 {lab=vss}
N 1160 60 1320 60 {lab=vss}
N 1320 60 1480 60 {lab=vss}
N 1480 60 1640 60 {lab=vss}
N 1640 60 1800 60 {lab=vss}
N 1800 60 1960 60 {lab=vss}
N 1960 60 2120 60 {lab=vss}
N 2120 60 2200 60 {lab=vss}
N 360 140 360 170 {lab=top}
N 360 230 360 260 {lab=vss}
N 520 140 520 170 {lab=top}
N 520 230 520 260 {lab=vss}
N 680 140 680 170 {lab=top}
N 680 230 680 260 {lab=vss}
N 840 140 840 170 {lab=top}
N 840 230 840 260 {lab=vss}
N 1000 140 1000 170 {lab=top}
N 1000 230 1000 260 {lab=vss}
N 1160 140 1160 170 {lab=top}
N 1160 230 1160 260 {lab=vss}
N 1320 140 1320 170 {lab=top}
N 1320 230 1320 260 {lab=vss}
N 1480 140 1480 170 {lab=top}
N 1480 230 1480 260 {lab=vss}
N 80 140 360 140 {lab=top}
N 360 140 520 140 {lab=top}
N 520 140 680 140 {lab=top}
N 680 140 840 140 {lab=top}
N 840 140 1000 140 {lab=top}
N 1000 140 1160 140 {lab=top}
N 1160 140 1320 140 {lab=top}
N 1320 140 1480 140 {lab=top}
N 360 260 520 260 {lab=vss}
N 520 260 680 260 {lab=vss}
N 680 260 840 260 {lab=vss}
N 840 260 1000 260 {lab=vss}
N 1000 260 1160 260 {lab=vss}
N 1160 260 1320 260 {lab=vss}
N 1320 260 1480 260 {lab=vss}
N 1480 260 2200 260 {lab=vss}
N 360 420 360 450 {lab=top}
N 360 510 360 540 {lab=n0}
N 80 420 360 420 {lab=top}
N 200 540 360 540 {lab=n0}
N 200 540 200 600 {lab=n0}
N 140 630 160 630 {lab=b0}
N 200 630 290 630 {lab=vss}
N 200 660 200 690 {lab=vss}
N 360 740 360 770 {lab=top}
N 360 830 360 860 {lab=n1}
N 520 740 520 770 {lab=top}
N 520 830 520 860 {lab=n1}
N 80 740 360 740 {lab=top}
N 360 740 520 740 {lab=top}
N 200 860 360 860 {lab=n1}
N 360 860 520 860 {lab=n1}
N 200 860 200 920 {lab=n1}
N 140 950 160 950 {lab=b1}
N 200 950 290 950 {lab=vss}
N 200 980 200 1010 {lab=vss}
N 360 1060 360 1090 {lab=top}
N 360 1150 360 1180 {lab=n2}
N 520 1060 520 1090 {lab=top}
N 520 1150 520 1180 {lab=n2}
N 680 1060 680 1090 {lab=top}
N 680 1150 680 1180 {lab=n2}
N 840 1060 840 1090 {lab=top}
N 840 1150 840 1180 {lab=n2}
N 80 1060 360 1060 {lab=top}
N 360 1060 520 1060 {lab=top}
N 520 1060 680 1060 {lab=top}
N 680 1060 840 1060 {lab=top}
N 200 1180 360 1180 {lab=n2}
N 360 1180 520 1180 {lab=n2}
N 520 1180 680 1180 {lab=n2}
N 680 1180 840 1180 {lab=n2}
N 200 1180 200 1240 {lab=n2}
N 140 1270 160 1270 {lab=b2}
N 200 1270 290 1270 {lab=vss}
N 200 1300 200 1330 {lab=vss}
N 360 1380 360 1410 {lab=top}
N 360 1470 360 1500 {lab=n3}
N 520 1380 520 1410 {lab=top}
N 520 1470 520 1500 {lab=n3}
N 680 1380 680 1410 {lab=top}
N 680 1470 680 1500 {lab=n3}
N 840 1380 840 1410 {lab=top}
N 840 1470 840 1500 {lab=n3}
N 1000 1380 1000 1410 {lab=top}
N 1000 1470 1000 1500 {lab=n3}
N 1160 1380 1160 1410 {lab=top}
N 1160 1470 1160 1500 {lab=n3}
N 1320 1380 1320 1410 {lab=top}
N 1320 1470 1320 1500 {lab=n3}
N 1480 1380 1480 1410 {lab=top}
N 1480 1470 1480 1500 {lab=n3}
N 80 1380 360 1380 {lab=top}
N 360 1380 520 1380 {lab=top}
N 520 1380 680 1380 {lab=top}
N 680 1380 840 1380 {lab=top}
N 840 1380 1000 1380 {lab=top}
N 1000 1380 1160 1380 {lab=top}
N 1160 1380 1320 1380 {lab=top}
N 1320 1380 1480 1380 {lab=top}
N 200 1500 360 1500 {lab=n3}
N 360 1500 520 1500 {lab=n3}
N 520 1500 680 1500 {lab=n3}
N 680 1500 840 1500 {lab=n3}
N 840 1500 1000 1500 {lab=n3}
N 1000 1500 1160 1500 {lab=n3}
N 1160 1500 1320 1500 {lab=n3}
N 1320 1500 1480 1500 {lab=n3}
N 200 1500 200 1560 {lab=n3}
N 140 1590 160 1590 {lab=b3}
N 200 1590 290 1590 {lab=vss}
N 200 1620 200 1650 {lab=vss}
N 360 1700 360 1730 {lab=top}
N 360 1790 360 1820 {lab=n4}
N 520 1700 520 1730 {lab=top}
N 520 1790 520 1820 {lab=n4}
N 680 1700 680 1730 {lab=top}
N 680 1790 680 1820 {lab=n4}
N 840 1700 840 1730 {lab=top}
N 840 1790 840 1820 {lab=n4}
N 1000 1700 1000 1730 {lab=top}
N 1000 1790 1000 1820 {lab=n4}
N 1160 1700 1160 1730 {lab=top}
N 1160 1790 1160 1820 {lab=n4}
N 1320 1700 1320 1730 {lab=top}
N 1320 1790 1320 1820 {lab=n4}
N 1480 1700 1480 1730 {lab=top}
N 1480 1790 1480 1820 {lab=n4}
N 1640 1700 1640 1730 {lab=top}
N 1640 1790 1640 1820 {lab=n4}
N 1800 1700 1800 1730 {lab=top}
N 1800 1790 1800 1820 {lab=n4}
N 1960 1700 1960 1730 {lab=top}
N 1960 1790 1960 1820 {lab=n4}
N 2120 1700 2120 1730 {lab=top}
N 2120 1790 2120 1820 {lab=n4}
N 2280 1700 2280 1730 {lab=top}
N 2280 1790 2280 1820 {lab=n4}
N 2440 1700 2440 1730 {lab=top}
N 2440 1790 2440 1820 {lab=n4}
N 2600 1700 2600 1730 {lab=top}
N 2600 1790 2600 1820 {lab=n4}
N 2760 1700 2760 1730 {lab=top}
N 2760 1790 2760 1820 {lab=n4}
N 80 1700 360 1700 {lab=top}
N 360 1700 520 1700 {lab=top}
N 520 1700 680 1700 {lab=top}
N 680 1700 840 1700 {lab=top}
N 840 1700 1000 1700 {lab=top}
N 1000 1700 1160 1700 {lab=top}
N 1160 1700 1320 1700 {lab=top}
N 1320 1700 1480 1700 {lab=top}
N 1480 1700 1640 1700 {lab=top}
N 1640 1700 1800 1700 {lab=top}
N 1800 1700 1960 1700 {lab=top}
N 1960 1700 2120 1700 {lab=top}
N 2120 1700 2280 1700 {lab=top}
N 2280 1700 2440 1700 {lab=top}
N 2440 1700 2600 1700 {lab=top}
N 2600 1700 2760 1700 {lab=top}
N 200 1820 360 1820 {lab=n4}
N 360 1820 520 1820 {lab=n4}
N 520 1820 680 1820 {lab=n4}
N 680 1820 840 1820 {lab=n4}
N 840 1820 1000 1820 {lab=n4}
N 1000 1820 1160 1820 {lab=n4}
N 1160 1820 1320 1820 {lab=n4}
N 1320 1820 1480 1820 {lab=n4}
N 1480 1820 1640 1820 {lab=n4}
N 1640 1820 1800 1820 {lab=n4}
N 1800 1820 1960 1820 {lab=n4}
N 1960 1820 2120 1820 {lab=n4}
N 2120 1820 2280 1820 {lab=n4}
N 2280 1820 2440 1820 {lab=n4}
N 2440 1820 2600 1820 {lab=n4}
N 2600 1820 2760 1820 {lab=n4}
N 200 1820 200 1880 {lab=n4}
N 140 1910 160 1910 {lab=b4}
N 200 1910 290 1910 {lab=vss}
N 200 1940 200 1970 {lab=vss}
N 80 -60 80 140 {lab=top}
N 80 140 80 420 {lab=top}
N 80 420 80 740 {lab=top}
N 80 740 80 1060 {lab=top}
N 80 1060 80 1380 {lab=top}
N 80 1380 80 1700 {lab=top}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=top sim_pinnumber=1}
C {ipin.sym} -420 -300 0 0 {name=p2 lab=b0 sim_pinnumber=2}
C {ipin.sym} -420 -270 0 0 {name=p3 lab=b1 sim_pinnumber=3}
C {ipin.sym} -420 -240 0 0 {name=p4 lab=b2 sim_pinnumber=4}
C {ipin.sym} -420 -210 0 0 {name=p5 lab=b3 sim_pinnumber=5}
C {ipin.sym} -420 -180 0 0 {name=p6 lab=b4 sim_pinnumber=6}
C {iopin.sym} -300 -270 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {lab_pin.sym} 2200 60 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 260 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 540 0 0 {name=l3 sig_type=std_logic lab=n0}
C {lab_pin.sym} 140 630 0 0 {name=l4 sig_type=std_logic lab=b0}
C {lab_pin.sym} 290 630 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 690 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 860 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 140 950 0 0 {name=l8 sig_type=std_logic lab=b1}
C {lab_pin.sym} 290 950 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1010 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1180 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 140 1270 0 0 {name=l12 sig_type=std_logic lab=b2}
C {lab_pin.sym} 290 1270 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1500 0 0 {name=l15 sig_type=std_logic lab=n3}
C {lab_pin.sym} 140 1590 0 0 {name=l16 sig_type=std_logic lab=b3}
C {lab_pin.sym} 290 1590 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1650 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1820 0 0 {name=l19 sig_type=std_logic lab=n4}
C {lab_pin.sym} 140 1910 0 0 {name=l20 sig_type=std_logic lab=b4}
C {lab_pin.sym} 290 1910 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1970 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -60 0 0 {name=l23 sig_type=std_logic lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CF1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CF2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=CF3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CF4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CF5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=CF6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=CF7 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 0 0 0 {name=CF8 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=CF9 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CF10 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=CF11 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 0 0 0 {name=CF12 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=CF13 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CF14 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 200 0 0 {name=CF15 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=CF16 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CF17 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 200 0 0 {name=CF18 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 200 0 0 {name=CF19 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 200 0 0 {name=CF20 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 480 0 0 {name=C0_1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 630 0 0 {name=S0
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=C1_1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=C1_2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 950 0 0 {name=S1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1120 0 0 {name=C2_1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1120 0 0 {name=C2_2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1120 0 0 {name=C2_3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1120 0 0 {name=C2_4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1270 0 0 {name=S2
W=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1440 0 0 {name=C3_1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=C3_2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1440 0 0 {name=C3_3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1440 0 0 {name=C3_4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1440 0 0 {name=C3_5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1440 0 0 {name=C3_6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1440 0 0 {name=C3_7 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1440 0 0 {name=C3_8 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1590 0 0 {name=S3
W=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1760 0 0 {name=C4_1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1760 0 0 {name=C4_2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1760 0 0 {name=C4_3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1760 0 0 {name=C4_4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1760 0 0 {name=C4_5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1760 0 0 {name=C4_6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1760 0 0 {name=C4_7 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1760 0 0 {name=C4_8 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1760 0 0 {name=C4_9 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1760 0 0 {name=C4_10 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1760 0 0 {name=C4_11 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1760 0 0 {name=C4_12 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1760 0 0 {name=C4_13 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1760 0 0 {name=C4_14 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1760 0 0 {name=C4_15 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1760 0 0 {name=C4_16 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1910 0 0 {name=S4
W=8
L=0.15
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
