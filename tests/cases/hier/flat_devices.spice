* tiny, extracted by Magic: one transistor of Xb drawn 0.18 long, where its block has 0.15
.subckt tiny vss inp outp outn
X0 xa_mid inp vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X1 vss inp xa_mid vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X2 outn xa_mid net_11_5_2_25 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X3 vss net_11_5_2_25 vss sky130_fd_pr__res_high_po_0p35 l=2
X4 net_20_5_0_5 outn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X5 vss outn net_20_5_0_5 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X6 outp vss net_20_5_0_5 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.18
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
Cw0 inp outn 2.4e-15
Cw1 inp vss 4e-15
Cw2 outn vss 7e-15
Cw3 outn outp 1.25e-15
Cw4 outp vss 2e-15
Cw5 inp outp 1e-16
Cw6 inp xa_mid 1e-15
Cw7 outn xa_mid 7e-16
Cw8 vss xa_mid 3.9e-15
Cw9 net_11_5_2_25 xa_mid 2.5e-16
Cw10 net_20_5_0_5 outn 3e-16
Cw11 net_20_5_0_5 vss 1e-15
Cw12 net_20_5_0_5 outp 1.5e-16
Cw13 inp net_20_5_0_5 5e-17
.ends tiny
