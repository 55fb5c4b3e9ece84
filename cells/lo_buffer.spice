* LO buffer: NMOS pair with res_high_po loads, tail mirrored from vbuf
.subckt lo_buffer inp inn lop lon vbuf vdd vss

* input pair
* lvt, 4 fingers of 2 um: 0.6 V differential at the gates still steers most of the tail,
* at about 11 fF a side on the tank
XM1 lon inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2 lop inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* loads
* about 345 ohm: 0.45 V differential peak at 1.2 mA, pole near 10 GHz with the divider gate and wire
* The kit's generator draws res_high_po only in its fixed widths, so the 2 um x 0.9 um
* load became 2.85 um x 1.4 um, which gives the same 343 ohm at tt.
XR1 vdd lon vss sky130_fd_pr__res_high_po_2p85 l=1.4
XR2 vdd lop vss sky130_fd_pr__res_high_po_2p85 l=1.4

* tail, 1.2 mA
* Buffer mirror unit: one nfet_01v8 finger of 4 um x 0.5 um at 25 uA. The bias block's vbuf
* diode is one finger and the tail is 48 (1:48).
XMt tail vbuf vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5
.ends lo_buffer
