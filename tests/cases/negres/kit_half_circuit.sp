* Colpitts half circuit on a sky130 nfet_01v8_lvt, gate at AC ground, C1 0.3 pF, C2 0.9 pF
* 10 fingers of 2 um, drain inside on 5 strips, source on 6
xdev drain gate source 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
c1 drain source 0.3p
c2 source 0 0.9p
* ideal DC feeds, open at 4.87 GHz
vgate gate 0 1.0
isource source 0 dc 1.4m
lfeed drain supply 1
vsupply supply 0 1.2
