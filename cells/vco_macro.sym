v {xschem version=3.4.7 file_version=1.2
* VCO hard macro, pins in the order of cells/vco_macro.spice
}
G {}
K {type=subcircuit
format="@name @pinlist vco_macro"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -160 -140 160 -140 {}
L 4 -160 140 160 140 {}
L 4 -160 -140 -160 140 {}
L 4 160 -140 160 140 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -160 -185 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vdd dir=inout pinnumber=1 sim_pinnumber=1}
L 4 -100 -160 -100 -140 {}
T {vdd} -100 -136 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 157.5 -97.5 162.5 {name=vss dir=inout pinnumber=2 sim_pinnumber=2}
L 4 -100 140 -100 160 {}
T {vss} -100 126 0 0 0.2 0.2 {hcenter=true}
B 5 -182.5 -102.5 -177.5 -97.5 {name=iref dir=in pinnumber=3 sim_pinnumber=3}
L 4 -180 -100 -160 -100 {}
T {iref} -155 -104 0 0 0.2 0.2 {}
B 5 -182.5 -82.5 -177.5 -77.5 {name=vtune dir=in pinnumber=4 sim_pinnumber=4}
L 4 -180 -80 -160 -80 {}
T {vtune} -155 -84 0 0 0.2 0.2 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=band0 dir=in pinnumber=5 sim_pinnumber=5}
L 4 -180 -40 -160 -40 {}
T {band0} -155 -44 0 0 0.2 0.2 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=band1 dir=in pinnumber=6 sim_pinnumber=6}
L 4 -180 -20 -160 -20 {}
T {band1} -155 -24 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=band2 dir=in pinnumber=7 sim_pinnumber=7}
L 4 -180 0 -160 0 {}
T {band2} -155 -4 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=cur0 dir=in pinnumber=8 sim_pinnumber=8}
L 4 -180 40 -160 40 {}
T {cur0} -155 36 0 0 0.2 0.2 {}
B 5 -182.5 57.5 -177.5 62.5 {name=cur1 dir=in pinnumber=9 sim_pinnumber=9}
L 4 -180 60 -160 60 {}
T {cur1} -155 56 0 0 0.2 0.2 {}
B 5 -182.5 77.5 -177.5 82.5 {name=cur2 dir=in pinnumber=10 sim_pinnumber=10}
L 4 -180 80 -160 80 {}
T {cur2} -155 76 0 0 0.2 0.2 {}
B 5 -182.5 97.5 -177.5 102.5 {name=cur3 dir=in pinnumber=11 sim_pinnumber=11}
L 4 -180 100 -160 100 {}
T {cur3} -155 96 0 0 0.2 0.2 {}
B 5 177.5 -22.5 182.5 -17.5 {name=lop dir=out pinnumber=12 sim_pinnumber=12}
L 4 160 -20 180 -20 {}
T {lop} 155 -24 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=lon dir=out pinnumber=13 sim_pinnumber=13}
L 4 160 20 180 20 {}
T {lon} 155 16 0 1 0.2 0.2 {}
B 5 17.5 -162.5 22.5 -157.5 {name=outp dir=inout pinnumber=14 sim_pinnumber=14}
L 4 20 -160 20 -140 {}
T {outp} 20 -136 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 -162.5 102.5 -157.5 {name=outn dir=inout pinnumber=15 sim_pinnumber=15}
L 4 100 -160 100 -140 {}
T {outn} 100 -136 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 157.5 22.5 162.5 {name=srcp dir=inout pinnumber=16 sim_pinnumber=16}
L 4 20 140 20 160 {}
T {srcp} 20 126 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 157.5 102.5 162.5 {name=srcn dir=inout pinnumber=17 sim_pinnumber=17}
L 4 100 140 100 160 {}
T {srcn} 100 126 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 157.5 62.5 162.5 {name=tail dir=inout pinnumber=18 sim_pinnumber=18}
L 4 60 140 60 160 {}
T {tail} 60 126 0 0 0.2 0.2 {hcenter=true}
