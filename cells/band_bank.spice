* 3-bit binary switched MIM band bank, differential
.subckt band_bank outp outn band0 band1 band2 vdd vss

* bit complements
* An off bit's plates sit at vdd through its resistors, so the switch's
* junctions are reverse-biased and its off capacitance is about a third lower.
* An on bit's plates sit at vss through the same resistors.
XPinv0 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNinv0 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNinv1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv2 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNinv2 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit
* unit: 3.3 um MIM a side and a 25 um lvt switch (10 fingers of 2.5 um), about
* 8 fF of on-off step differential at ss_hot and Q near 30 on at ss_hot
XCp0a outp bp0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCn0a outn bn0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XS0a bp0 band0 bn0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=10 ad=0.45 as=0.45 pd=3.08 ps=3.08
* plates to the complement; 100 kohm keeps the loss under 10 uS with every bit off
XRp0 bp0 band0_b vss sky130_fd_pr__res_high_po w=0.35 l=100
XRn0 bn0 band0_b vss sky130_fd_pr__res_high_po w=0.35 l=100

* bit 1, 2 units
XCp1a outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCn1a outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XS1a bp1 band1 bn1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=10 ad=0.45 as=0.45 pd=3.08 ps=3.08
XCp1b outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCn1b outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XS1b bp1 band1 bn1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=10 ad=0.45 as=0.45 pd=3.08 ps=3.08
XRp1 bp1 band1_b vss sky130_fd_pr__res_high_po w=0.35 l=100
XRn1 bn1 band1_b vss sky130_fd_pr__res_high_po w=0.35 l=100

* bit 2, 4 units
XCp2a outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCn2a outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XS2a bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=10 ad=0.45 as=0.45 pd=3.08 ps=3.08
XCp2b outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCn2b outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XS2b bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=10 ad=0.45 as=0.45 pd=3.08 ps=3.08
XCp2c outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCn2c outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XS2c bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=10 ad=0.45 as=0.45 pd=3.08 ps=3.08
XCp2d outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCn2d outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XS2d bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=10 ad=0.45 as=0.45 pd=3.08 ps=3.08
XRp2 bp2 band2_b vss sky130_fd_pr__res_high_po w=0.35 l=100
XRn2 bn2 band2_b vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends band_bank
