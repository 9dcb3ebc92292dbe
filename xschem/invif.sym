v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -200 -140 200 -140 {}
L 4 -200 140 200 140 {}
L 4 -200 -140 -200 140 {}
L 4 200 -140 200 140 {}
L 4 -220 -80 -200 -80 {}
B 5 -222.5 -82.5 -217.5 -77.5 {name=iinp dir=in sim_pinnumber=1}
T {iinp} -195 -84 0 0 0.2 0.2 {}
L 4 -220 -60 -200 -60 {}
B 5 -222.5 -62.5 -217.5 -57.5 {name=iinn dir=in sim_pinnumber=2}
T {iinn} -195 -64 0 0 0.2 0.2 {}
L 4 -220 60 -200 60 {}
B 5 -222.5 57.5 -217.5 62.5 {name=qinp dir=in sim_pinnumber=3}
T {qinp} -195 56 0 0 0.2 0.2 {}
L 4 -220 80 -200 80 {}
B 5 -222.5 77.5 -217.5 82.5 {name=qinn dir=in sim_pinnumber=4}
T {qinn} -195 76 0 0 0.2 0.2 {}
L 4 200 -80 220 -80 {}
B 5 217.5 -82.5 222.5 -77.5 {name=ioutp dir=out sim_pinnumber=5}
T {ioutp} 195 -84 0 1 0.2 0.2 {}
L 4 200 -60 220 -60 {}
B 5 217.5 -62.5 222.5 -57.5 {name=ioutn dir=out sim_pinnumber=6}
T {ioutn} 195 -64 0 1 0.2 0.2 {}
L 4 200 60 220 60 {}
B 5 217.5 57.5 222.5 62.5 {name=qoutp dir=out sim_pinnumber=7}
T {qoutp} 195 56 0 1 0.2 0.2 {}
L 4 200 80 220 80 {}
B 5 217.5 77.5 222.5 82.5 {name=qoutn dir=out sim_pinnumber=8}
T {qoutn} 195 76 0 1 0.2 0.2 {}
L 4 -120 140 -120 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=trim0 dir=in sim_pinnumber=9}
T {trim0} -114 134 1 1 0.2 0.2 {}
L 4 -80 140 -80 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim1 dir=in sim_pinnumber=10}
T {trim1} -74 134 1 1 0.2 0.2 {}
L 4 -40 140 -40 160 {}
B 5 -42.5 157.5 -37.5 162.5 {name=trim2 dir=in sim_pinnumber=11}
T {trim2} -34 134 1 1 0.2 0.2 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=trim3 dir=in sim_pinnumber=12}
T {trim3} 6 134 1 1 0.2 0.2 {}
L 4 40 140 40 160 {}
B 5 37.5 157.5 42.5 162.5 {name=trim4 dir=in sim_pinnumber=13}
T {trim4} 46 134 1 1 0.2 0.2 {}
L 4 -220 120 -200 120 {}
B 5 -222.5 117.5 -217.5 122.5 {name=pwdn dir=in sim_pinnumber=14}
T {pwdn} -195 116 0 0 0.2 0.2 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=15}
T {vdd} 4 -136 0 0 0.2 0.2 {}
L 4 120 140 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=vss dir=inout sim_pinnumber=16}
T {vss} 126 134 1 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.4 0.4 {hcenter=true}
T {@name} 200 -160 0 1 0.25 0.25 {}
