* parallel devices merged by layout/merge_parallel.tcl
* blkz, extracted by Magic: the wrong block in blka's file
.subckt blkz in out vss
Cw0 in out 2e-15
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=1 l=0.15
.ends blkz
