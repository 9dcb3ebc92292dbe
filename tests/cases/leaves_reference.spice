* reference leaf netlists, the hand-written first cut the schematics were drawn from
.subckt transconductor inp inn outp outn vcmfb vbp vbn vdd vss
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8 L=0.5 W=320 nf=16 ad=11.6 as=12.76 pd=92.6 ps=101.9 nrd=0 nrs=0
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8 L=0.5 W=320 nf=16 ad=11.6 as=12.76 pd=92.6 ps=101.9 nrd=0 nrs=0
XR1 sp tail vss sky130_fd_pr__res_high_po W=2.85 L=59.2 mult=1
XR2 sn tail vss sky130_fd_pr__res_high_po W=2.85 L=59.2 mult=1
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=60 nf=6 ad=8.7 as=10.2 pd=70 ps=82 nrd=0 nrs=0
XMF1 outp vbp fp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=3.48 pd=23.5 ps=28.2
XMF2 outn vbp fp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=3.48 pd=23.5 ps=28.2
XRF1 vdd fp1 vss sky130_fd_pr__res_high_po W=0.69 L=25 mult=1
XRF2 vdd fp2 vss sky130_fd_pr__res_high_po W=0.69 L=25 mult=1
XMC1 outp vcmfb cp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
XMC2 outn vcmfb cp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
XRC1 vdd cp1 vss sky130_fd_pr__res_high_po W=0.69 L=69.6 mult=1
XRC2 vdd cp2 vss sky130_fd_pr__res_high_po W=0.69 L=69.6 mult=1
.ends

.subckt cmfb outp outn vcm vcmfb vbn vdd vss
XMA1 fx outp sa vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 fa vcm sa vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 fx outn sb vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 fa vcm sb vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA sa vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTB sb vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA fa fa vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPX fx fx vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPB fb fa vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNA fb fb vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=3.48 pd=14.9 ps=29.8
XMNB vcmfb fb vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=2 ad=1.74 as=3.48 pd=14.9 ps=29.8
XMPD vcmfb vcmfb cd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.33 nf=1 ad=1.55 as=1.55 pd=11.2 ps=11.2
XRD vdd cd vss sky130_fd_pr__res_high_po W=0.69 L=208 mult=1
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

.subckt bias_gen vbn vbp vcm vdd vss
* core
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMN2 pd vbn rb vss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=4 ad=4.64 as=5.8 pd=32.6 ps=40.6
XRB rb vss vss sky130_fd_pr__res_high_po W=1.41 L=62.5 mult=1
XMP1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP2 vbn pd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* startup
XMS1 su vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 pd su vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 su vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
* vbp replica of the fixed load
XMN3 vbp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMPR vbp vbp rr vdd sky130_fd_pr__pfet_01v8 L=1 W=22.86 nf=1 ad=6.63 as=6.63 pd=46.3 ps=46.3
XRR vdd rr vss sky130_fd_pr__res_high_po W=0.69 L=84 mult=1
* vcm replica of the input side
XMP3 vcm pd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNV vcm vcm rv vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=2 ad=4.64 as=9.28 pd=34.3 ps=68.6
XRV rv vss vss sky130_fd_pr__res_high_po W=1.41 L=300 mult=1
.ends
