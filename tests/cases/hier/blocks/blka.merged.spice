* parallel devices merged by layout/merge_parallel.tcl
* blka, extracted by Magic
.subckt blka in out vss
Cw0 in out 2e-15
Cw1 in vss 3e-15
Cw2 in mid 1e-15
Cw3 mid out 0.5e-15
Cw4 mid vss 4e-15
Cw5 out vss 2e-15
Cw6 mid net_1_5_2_25 0.2e-15
X0 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=1 l=0.15 m=2
X1 out mid net_1_5_2_25 vss sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=1 l=0.15
X2 net_1_5_2_25 vss vss sky130_fd_pr__res_high_po_0p35 l=2
.ends blka
