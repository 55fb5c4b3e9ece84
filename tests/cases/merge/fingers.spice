* four fingers of one mirror, one of them written with drain and source swapped,
* two fingers of a switch, an end dummy and a capacitor
.subckt cell tail vbn vss
X0 mid vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=7.0 as=2.0 ps=15.0 w=7.5 l=0.5
X1 mid vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=7.0 as=1.0 ps=7.0 w=7.5 l=0.5
X2 vss vbn mid vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=7.0 as=1.0 ps=7.0 w=7.5 l=0.5
X3 mid vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=7.0 as=1.0 ps=7.0 w=7.5 l=0.5
X4 tail vdd mid vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.0 as=1.6 ps=10.0 w=5 l=0.15
X5 tail vdd mid vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.0 as=1.6 ps=10.0 w=5 l=0.15
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=7.0 as=1.0 ps=7.0 w=7.5 l=0.5
X7 tail vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X8 tail vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 tail vss 1.5e-15
.ends cell
