* Bias: cascode mirror from iref, DAC and buffer mirror gates, ground-referred gate and varactor biases
.subckt bias iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd vss

* input cascode mirror, self-biased by Rin
XRin iref nmir vss sky130_fd_pr__res_high_po w=0.5 l=10.2
XMc0 nmir iref ncas0 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM0 ncas0 nmir vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1 ncas1 nmir vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMc1 vcp iref ncas1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* PMOS cascode mirror, self-biased by Rp
XMP0 pd0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMPc0 vp vcp pd0 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XRp vp vcp vss sky130_fd_pr__res_high_po w=0.5 l=15.4

* vbn leg, 100 uA
XMPn pdn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
XMPcn vbn vcp pdn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
XMnc vbn vcn ntrep vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XSr ntrep vdd nref vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref nref vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* vcn leg, 10 uA
XMPk pdk vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPck vcn vcp pdk vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMcd vcn vcn ncd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRc ncd vss vss sky130_fd_pr__res_high_po w=0.5 l=36.4

* vbuf leg, 25 uA
XMPb pdb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMPcb vbuf vcp pdb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMbuf vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbias leg, 40 uA
XMPs pds vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMPcs vbias vcp pds vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XRb vbias vss vss sky130_fd_pr__res_high_po w=0.5 l=30.8
XCb vbias vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* varactor ladder, 50 uA
XMPv pdv vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XMPcv vvar2 vcp pdv vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XR2 vvar2 vvar1 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR1 vvar1 vvar0 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR0 vvar0 vss vss sky130_fd_pr__res_high_po w=1 l=5
XCv2 vvar2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCv1 vvar1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCv0 vvar0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* start-up, input
XMsu1 ksu1 nmir vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpu1 ksu1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsu1 vdd ksu1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMi1 vdd ksu1 iref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up, vbn
XMsu2 ksu2 vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpu2 ksu2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsu2 vdd ksu2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMi2 vdd ksu2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* start-up, PMOS gates
XMsp sp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdp sp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsp sp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMxp jp sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpu3 jp vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsu3 vdd jp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMip vp jp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cvp vp vss 10f
Cvcp vcp vss 10f
.ends bias
