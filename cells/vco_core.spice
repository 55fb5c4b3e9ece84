* Hybrid balanced common-gate Colpitts core
.subckt vco_core outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss

* core pair
* 16 fingers of 2 um: gm near 12 mS at 1.4 mA a side (tt), Cgs kept under 40 fF
XM1p outp gp srcp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=4.64 pd=36.64 ps=36.64
XM1n outn gn srcn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=4.64 pd=36.64 ps=36.64

* C1, drain to source
* 0.53 pF, equal to the source-side C2 at 4.87 GHz (n = 1/2), so the varactor moves the tank by n^2 = 1/4
XC1p outp srcp sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XC1n outn srcn sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1

* fixed part of C2, source to ground
* 0.35 pF: with the sections and device capacitance it makes C2 near 0.63 pF, 0.53 pF after the source coil
XC2p srcp vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
XC2n srcn vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* cross coupling to the opposite drain
* 0.15 pF against about 40 fF of gate: gate drive k near 0.8
XCcp outn gp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCcn outp gn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 20 kohm gate feeds: 4 ns with Cc, and 30 uS of loss seen at the drain
XRgp gp vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
XRgn gn vbias vss sky130_fd_pr__res_high_po w=0.35 l=20

* varactor sections, C2 from source to vtune
Xsp0 srcp vtune vvar0 vss vco_varactor_section
Xsp1 srcp vtune vvar1 vss vco_varactor_section
Xsp2 srcp vtune vvar2 vss vco_varactor_section
Xsn0 srcn vtune vvar0 vss vco_varactor_section
Xsn1 srcn vtune vvar1 vss vco_varactor_section
Xsn2 srcn vtune vvar2 vss vco_varactor_section
.ends vco_core

* One varactor section: MIM block capacitor to the source, DC from its own bias
.subckt vco_varactor_section src vtune vvar vss
* block capacitor 4x the section's largest C, so the series loses little of the swing
XCb src vx sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* 10 kohm: settles the section in about 7 ns at power-up
XRv vx vvar vss sky130_fd_pr__res_high_po w=0.35 l=10
* 20 fingers at the shortest length, which gives the best Q at 4.87 GHz (5 to 8 at tt)
* vm is the kit's own finger count: one model evaluation, mismatch scaled as for 20 devices
XV vtune vx vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=20
.ends vco_varactor_section
