* Hybrid balanced common-gate Colpitts core
.subckt vco_core outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss

* core pair
* 24 fingers of 2 um: at 32 um the extracted core held only 1.27 times the tank
* loss at ss_hot and code 0, where 1.5 is needed; Cgs near 60 fF
XM1p outp gp srcp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=6.96 as=6.96 pd=54.96 ps=54.96
XM1n outn gn srcn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=6.96 as=6.96 pd=54.96 ps=54.96

* C1, drain to source
* 0.22 pF: sets the band plan on the extracted core, where the MIM fringes,
* the wider pair and the varactor wells add about 0.15 pF a side. A small
* C1 against the source side also raises the gross conductance.
XC1p outp srcp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC1n outn srcn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* C2 is the varactor sections alone, with no fixed MIM, since every fixed
* femtofarad on the source takes tuning from the sections

* cross coupling to the opposite drain
* 0.46 pF against about 60 fF of gate gives a gate drive k near 0.88 and a gross
* conductance near 3.3 mS at ss_hot, code 8, where 0.26 pF gave 3.09 mS
* Gate on the top plate, so the bottom plate's parasitic to substrate loads the drain and not the gate
XCcp gp outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCcn gn outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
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
XCb src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 5 kohm: the sections load the tank with about 0.16 mS (0.19 mS at 3 kohm). At
* 10 kohm the section's DC took so long to return after the kick that the 50 ns
* frequency points read up to 0.16% high.
XRv vx vvar vss sky130_fd_pr__res_high_po w=0.35 l=5
* 30 fingers at the shortest length, which gives the best Q at 4.87 GHz (5 to 8 at tt),
* and over 200 MHz of tuning on every band of the extracted core at tt
* m = 30 is what LVS reads as 30 drawn fingers, in one model evaluation. The copies
* share one mismatch draw, so a section's simulated mismatch is a single finger's.
XV vtune vx vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=30
.ends vco_varactor_section
