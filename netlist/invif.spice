* invif: three complex sections and their bias

.subckt invif iinp iinn qinp qinn ioutp ioutn qoutp qoutn trim0 trim1 trim2 trim3 trim4 pwdn vdd vss

XB vbn vbp vcm pwdn vdd vss bias_gen

X1 iinp iinn qinp qinn i1p i1n q1p q1n i1cmfb i1cmfb q1cmfb q1cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd vss complex_section
X2 i1p i1n q1p q1n i2p i2n q2p q2n i2cmfb i2cmfb q2cmfb q2cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd vss complex_section
X3 i2p i2n q2p q2n ioutp ioutn qoutp qoutn i3cmfb i3cmfb q3cmfb q3cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd vss complex_section

* estimated load on the shared lines until drawn: wire, and on vbp and vcm
* the decoupling budget of about 3 pF per section that the wake allows
* (vbp to vdd, whose gates it holds, vcm to vss)
CWBN vbn vss 1p
CWBP vbp vdd 9p
CWCM vcm vss 9p
CWT0 trim0 vss 0.5p
CWT1 trim1 vss 0.5p
CWT2 trim2 vss 0.5p
CWT3 trim3 vss 0.5p
CWT4 trim4 vss 0.5p
.ends
