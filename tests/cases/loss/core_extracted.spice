* Core lines in the extracted style, one of each kind
.subckt vco_core outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss
Cw0 gp xsp0_vx 1f
X1 vtune xsp0_vx vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=30
X2 srcp gp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15 m=10
X3 vvar0 xsp0_vx vss sky130_fd_pr__res_high_po_0p35 l=3
X4 srcp xsp0_vx sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X5 vbias gn vss sky130_fd_pr__res_high_po_0p35 l=20
X6 outp srcp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X7 gn outp sky130_fd_pr__cap_mim_m3_1 l=12 w=12
.ends vco_core
