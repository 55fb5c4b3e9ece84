* Reader case: a cross-coupled pair with a varactor, split over lines
.include "../load.spice"

.subckt pair outp outn tail vdd vss
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=4 nf=2
XM2 outn outp tail vss
+ sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 $ second half
Xload outp outn well vdd load
.ends
