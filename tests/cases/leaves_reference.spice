* reference leaf netlists, the hand-written first cut the schematics were drawn from
.subckt transconductor inp inn outp outn vcmfb vbp vbn vdd vss
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8 L=0.5 W=320 nf=16 ad=11.6 as=12.76 pd=92.6 ps=101.9 nrd=0 nrs=0
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8 L=0.5 W=320 nf=16 ad=11.6 as=12.76 pd=92.6 ps=101.9 nrd=0 nrs=0
XR1 sp tail vss sky130_fd_pr__res_high_po W=2.85 L=59.2 mult=1
XR2 sn tail vss sky130_fd_pr__res_high_po W=2.85 L=59.2 mult=1
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=60 nf=6 ad=8.7 as=10.2 pd=70 ps=82 nrd=0 nrs=0
XMF1 outp vbp fp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=3.48 pd=23.5 ps=28.2
XMF2 outn vbp fp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=3.48 pd=23.5 ps=28.2
XRF1 vdd fp1 vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1
XRF2 vdd fp2 vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1
XMC1 outp vcmfb cp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
XMC2 outn vcmfb cp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
XRC1 vdd cp1 vss sky130_fd_pr__res_high_po W=0.69 L=69.6 mult=1
XRC2 vdd cp2 vss sky130_fd_pr__res_high_po W=0.69 L=69.6 mult=1
.ends

.subckt cmfb outp outn vcm vcmfb vbn vdd vss
XMA1 fx outp sa vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMA2 fa vcm sa vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB1 fx outn sb vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB2 fa vcm sb vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMTA sa vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTB sb vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA fa fa vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPX fx fx vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPB fb fa vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNA fb fb vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
XMNB vcmfb fb vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
XMPD vcmfb vcmfb cd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD vdd cd vss sky130_fd_pr__res_high_po W=0.69 L=139.2 mult=1
.ends

.subckt trim_cap top b0 b1 b2 b3 b4 vss
XCF1 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF2 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF3 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF4 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF5 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF6 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF7 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF8 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF9 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF10 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF11 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF12 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF13 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF14 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF15 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF16 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF17 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF18 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF19 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCF20 top vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1

XC0_1 top n0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XS0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1_1 top n1 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC1_2 top n1 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XS1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_1 top n2 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC2_2 top n2 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC2_3 top n2 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC2_4 top n2 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XS2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_1 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC3_2 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC3_3 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC3_4 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC3_5 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC3_6 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC3_7 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC3_8 top n3 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XS3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC4_1 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_2 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_3 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_4 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_5 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_6 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_7 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_8 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_9 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_10 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_11 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_12 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_13 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_14 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_15 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XC4_16 top n4 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XS4 n4 b4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
.ends

.subckt bias_gen vbn vbp vcm pwdn vdd vss
* core
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 pd vbn rb vss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XRB rb vss vss sky130_fd_pr__res_high_po W=1.41 L=62.5 mult=1
XMP1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 vbn pd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* startup
XMS1 su pwdn vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 pd su vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 su vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vcm replica of the input side
XMP3 vcm pd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNV vcm vcm rv vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XRV rv rvs vss sky130_fd_pr__res_high_po W=1.41 L=300 mult=1
* cmfb at balance
XMRT rt vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP1 ra vcm rt vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMRP2 ra vcm rt vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMRA ra ra vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMRB rf ra vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMRNA rf rf vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
XMRNB cref rf vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
XMRD cref cref rd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRRD1 rrd_1 vdd vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRD2 rrd_2 rrd_1 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRD3 rrd_3 rrd_2 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRD4 rrd_4 rrd_3 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRD5 rrd_5 rrd_4 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRD6 rd rrd_5 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
* a third of a unit's half
XMN3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRR11 rr1_1 s3 vss sky130_fd_pr__res_high_po W=2.85 L=59.2 mult=1
XRR12 rr1_2 rr1_1 vss sky130_fd_pr__res_high_po W=2.85 L=59.2 mult=1
XRR13 t3 rr1_2 vss sky130_fd_pr__res_high_po W=2.85 L=59.2 mult=1
XMR1 x vcm s3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
XMRF x vbp f3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.33 nf=1 ad=3.866 as=3.866 pd=27.24 ps=27.24
XRRF1 rrf_1 vdd vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1
XRRF2 rrf_2 rrf_1 vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1
XRRF3 f3 rrf_2 vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1
XMRC x cref c3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.33 nf=1 ad=1.546 as=1.546 pd=11.24 ps=11.24
XRRC1 rrc_1 vdd vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC2 rrc_2 rrc_1 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC3 rrc_3 rrc_2 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC4 rrc_4 rrc_3 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC5 rrc_5 rrc_4 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC6 rrc_6 rrc_5 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC7 rrc_7 rrc_6 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC8 rrc_8 rrc_7 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRRC9 c3 rrc_8 vss sky130_fd_pr__res_high_po W=0.69 L=23.2 mult=1
XRX vcm x vss sky130_fd_pr__res_high_po W=0.35 L=215.4 mult=1
* vbp servo amplifier
XMOT os vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO1 o1 x os vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 o2 vcm os vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP1 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP2 o2 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP3 vbp o1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMOP4 om o2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMON1 om om vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMON2 vbp om vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* power-down
XMIP pwdn_b pwdn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN pwdn_b pwdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXN vbn pwdn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP pd pwdn_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXS su pwdn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB vbp pwdn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXV rvs pwdn_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
