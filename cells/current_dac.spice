* Tail current DAC, (6 + code) x 0.22 mA
.subckt current_dac tail vbn cur0 cur1 cur2 cur3 vdd vss

* Mirror unit: one nfet_01v8 finger of 7.5 um x 0.5 um at 27.5 uA. The bias block's vbn
* reference is 4 fingers at 110 uA and each 0.22 mA cell here is 8 fingers (1:2).
* Cell mirror, 8 fingers: 3.7 uA/um keeps it in saturation down to a tail of 0.25 V
* at ss, 125 C. Switch, 2 fingers of 5 um: about 0.1 V at 0.22 mA, placed above the
* mirror so that the tail sees only the switch drains.

* base, 6 cells always on
XMb0 mb0 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XSb0 tail vdd mb0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMb1 mb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XSb1 tail vdd mb1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMb2 mb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XSb2 tail vdd mb2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMb3 mb3 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XSb3 tail vdd mb3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMb4 mb4 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XSb4 tail vdd mb4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMb5 mb5 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XSb5 tail vdd mb5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cur0, 1 cell
XM00 m00 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS00 tail cur0 m00 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cur1, 2 cells
XM10 m10 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS10 tail cur1 m10 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM11 m11 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS11 tail cur1 m11 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cur2, 4 cells
XM20 m20 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS20 tail cur2 m20 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM21 m21 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS21 tail cur2 m21 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM22 m22 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS22 tail cur2 m22 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM23 m23 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS23 tail cur2 m23 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cur3, 8 cells
XM30 m30 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS30 tail cur3 m30 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM31 m31 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS31 tail cur3 m31 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM32 m32 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS32 tail cur3 m32 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM33 m33 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS33 tail cur3 m33 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM34 m34 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS34 tail cur3 m34 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM35 m35 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS35 tail cur3 m35 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM36 m36 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS36 tail cur3 m36 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM37 m37 vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XS37 tail cur3 m37 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends current_dac
