v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every pin of x1 is wired to a port named n_ and the pin's own name.} -220 -260 0 0 0.3 0.3 {}
C {invif.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -220 -80 0 0 {name=p1 lab=n_iinp}
C {ipin.sym} -220 -60 0 0 {name=p2 lab=n_iinn}
C {ipin.sym} -220 60 0 0 {name=p3 lab=n_qinp}
C {ipin.sym} -220 80 0 0 {name=p4 lab=n_qinn}
C {opin.sym} 220 -80 0 0 {name=p5 lab=n_ioutp}
C {opin.sym} 220 -60 0 0 {name=p6 lab=n_ioutn}
C {opin.sym} 220 60 0 0 {name=p7 lab=n_qoutp}
C {opin.sym} 220 80 0 0 {name=p8 lab=n_qoutn}
C {ipin.sym} -120 160 3 0 {name=p9 lab=n_trim0}
C {ipin.sym} -80 160 3 0 {name=p10 lab=n_trim1}
C {ipin.sym} -40 160 3 0 {name=p11 lab=n_trim2}
C {ipin.sym} 0 160 3 0 {name=p12 lab=n_trim3}
C {ipin.sym} 40 160 3 0 {name=p13 lab=n_trim4}
C {ipin.sym} -220 120 0 0 {name=p16 lab=n_pwdn}
C {iopin.sym} 0 -160 3 0 {name=p14 lab=n_vdd}
C {iopin.sym} 120 160 1 0 {name=p15 lab=n_vss}
