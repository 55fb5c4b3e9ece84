* Bias: cascode mirror from iref, DAC and buffer mirror gates, core gate and varactor biases
.subckt bias iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd vss

* input cascode mirror, self-biased by Rin
* 7.35 kohm: 0.14 V across it puts M0 at 0.13 V drain-source and the pin near 0.7 V.
* Drawn 0.69 um wide, the narrowest kit generator over the former 0.5 um, at the same value.
XRin iref nmir vss sky130_fd_pr__res_high_po_0p69 l=14.25
* cascodes at 0.5 um, shorter than M0 so that their lower Vgs leaves M0 in saturation
XMc0 nmir iref ncas0 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 4 fingers of 4 um x 1 um at 5 uA each: weak inversion, so the pin stays low
XM0 ncas0 nmir vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 8 fingers, 40 uA into the PMOS reference
XM1 ncas1 nmir vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMc1 vcp iref ncas1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* PMOS cascode mirror, self-biased by Rp
* PMOS unit: one pfet_01v8_lvt finger of 8 um x 0.5 um at 5 uA, cascode 8 um x 1 um. pfet_01v8 has
* a threshold near 1 V at this length and would not fit under 1.14 V.
XMP0 pd0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMPc0 vp vcp pd0 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* 5.39 kohm: 0.22 V, about 0.11 V across every main device; more starves the NMOS side at ss, -40 C.
* 0.69 um wide as Rin, same value.
XRp vp vcp vss sky130_fd_pr__res_high_po_0p69 l=10.11

* vbn leg, 110 uA, a replica of one DAC cell at a tail of about 0.25 V
* DAC mirror unit: one nfet_01v8 finger of 7.5 um x 0.5 um at 27.5 uA. The reference here is
* 4 fingers at 110 uA and each 0.22 mA cell of the DAC is 8 fingers (1:2). The 10% over
* 0.2 mA a cell comes from the varactor ladder, so power at code 8 stays near 6.2 mW.
XMPn pdn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=176 l=0.5 nf=22 ad=25.52 as=27.84 pd=182.38 ps=198.96
XMPcn vbn vcp pdn vdd sky130_fd_pr__pfet_01v8_lvt w=176 l=1 nf=22 ad=25.52 as=27.84 pd=182.38 ps=198.96
* 1 uA/um like Mcd, so the replica tail ntrep sits at the voltage across Rc
XMnc vbn vcn ntrep vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* one finger of the DAC switch, gate at vdd like a switch that is on
XSr ntrep vdd nref vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref nref vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* vcn leg, 10 uA
XMPk pdk vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPck vcn vcp pdk vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 1 uA/um, low enough that vcn stays under the PMOS compliance at ss, -40 C
XMcd vcn vcn ncd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 24.4 kohm: 0.25 V replica tail, the bottom of the DAC's range. 0.69 um wide as Rin, same value.
XRc ncd vss vss sky130_fd_pr__res_high_po_0p69 l=50.42

* vbuf leg, 25 uA
* Buffer mirror unit: one nfet_01v8 finger of 4 um x 0.5 um at 25 uA. The reference is one
* finger and the buffer tail 48 (1:48). Mbc holds its drain near the tail's 0.25 to 0.45 V.
XMPb pdb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMPcb vbuf vcp pdb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMbc vbuf vcn nbuf vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMbuf nbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core gate bias, vdd filtered
* The gates follow vdd so that the tail keeps vdd minus the core's Vgs (about 0.8 V);
* a ground-referred gate bias left the tail near 0.1 V at 1.14 V. 20 kohm with 0.2 pF: 4 ns.
* The kit's 0.35 um generator reads higher per micron than the generic model, so 17.87 um
* keeps the former 20 um's 20.4 kohm.
XRb vdd vbias vss sky130_fd_pr__res_high_po_0p35 l=17.87
XCb vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* varactor ladder, 0.4 mA
* Each resistor sets one step: R0 sets vvar0 and R1, R2 the 0.25 V steps above it.
* The taps must take back the charge that the sections' block capacitors pass on
* when the sources' DC rises with the swing. At 50 uA the 25 kohm taps held the
* tuning 30 MHz off for over 100 ns; at 0.4 mA the taps are under 1.6 kohm, with
* 0.1 pF of decoupling each.
XMPv pdv vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.78
XMPcv vvar2 vcp pdv vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.78
* Drawn 5.73 um wide, the kit's widest generator, at the values of the former 10 um
* (625 and 248 ohm)
XR2 vvar2 vvar1 vss sky130_fd_pr__res_high_po_5p73 l=9.865
XR1 vvar1 vvar0 vss sky130_fd_pr__res_high_po_5p73 l=9.865
XR0 vvar0 vss vss sky130_fd_pr__res_high_po_5p73 l=3.185
XCv2 vvar2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCv1 vvar1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCv0 vvar0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* start-up, input
* The bench's 20 uA alone takes about 20 ns to charge the pin. Mi1 charges it until M0's gate
* is up and Msu1 pulls ksu1 low, then it is off with 0.7 V of reverse gate drive.
XMsu1 ksu1 nmir vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak pull-up, under 1 uA
XMpu1 ksu1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsu1 vdd ksu1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMi1 vdd ksu1 iref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up, vbn
* vbn carries 4.3 pF of DAC gates. Mi2 charges it until the one-finger sense Msu2
* conducts, which happens short of the final value.
XMsu2 ksu2 vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpu2 ksu2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 pF kick, so that ksu2 starts near vdd and Mi2 has full gate drive
XCsu2 vdd ksu2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMi2 vdd ksu2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* start-up, PMOS gates
* The PMOS gates rise with vdd and 40 uA alone takes tens of ns to pull them down.
* Mip pulls vp down until the PMOS sense Msp conducts; Csp keeps sp low during the supply edge.
XMsp sp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdp sp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsp sp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMxp jp sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpu3 jp vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsu3 vdd jp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* vp undershoots by 0.1 to 0.2 V, and the PMOS reference pulls it back within about 10 ns
XMip vp jp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
