* scratch buffer
.subckt lo_buffer inp inn lop lon vbuf vdd vss
XM1 lon inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=0.58 as=0.87 pd=6.58 ps=9.87
XM2 lop inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=0.58 as=0.87 pd=6.58 ps=9.87
XR1 vdd lon vss sky130_fd_pr__res_high_po w=2 l=0.9
XR2 vdd lop vss sky130_fd_pr__res_high_po w=2 l=0.9
XT tail vbuf vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 ad=0 as=0 pd=0 ps=0
.ends
