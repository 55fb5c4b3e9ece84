* parallel devices merged by layout/merge_parallel.tcl
* blkb, extracted by Magic
.subckt blkb x y vss
Cw0 x y 1e-15
Cw1 x vss 2e-15
Cw2 y vss 1.5e-15
Cw3 net_0_5_0_5 x 0.3e-15
Cw4 net_0_5_0_5 vss 1e-15
X0 net_0_5_0_5 x vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=2 l=0.5 m=2
X1 y vss net_0_5_0_5 vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=2 l=0.15
.ends blkb
