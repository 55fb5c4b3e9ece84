* 3-bit binary switched MIM band bank, differential
.subckt band_bank outp outn band0 band1 band2 vdd vss

* bit 0, 1 unit
* unit: 21 fF a side, 16 fF on-off step a side (about 85 MHz); switch 3 x 2 um for Q near 20 on
XCp0a outp bp0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCn0a outn bn0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS0a bp0 band0 bn0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* bottom plates to ground for DC; 100 kohm keeps the off-state loss under 10 uS a side
XRp0 bp0 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XRn0 bn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* bit 1, 2 units
XCp1a outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCn1a outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS1a bp1 band1 bn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XCp1b outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCn1b outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS1b bp1 band1 bn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRp1 bp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XRn1 bn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* bit 2, 4 units
XCp2a outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCn2a outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS2a bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XCp2b outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCn2b outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS2b bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XCp2c outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCn2c outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS2c bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XCp2d outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCn2d outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS2d bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRp2 bp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XRn2 bn2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends band_bank
