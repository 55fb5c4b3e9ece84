* LO buffer: NMOS pair with res_high_po loads, tail mirrored from vbuf
.subckt lo_buffer inp inn lop lon vbuf vdd vss

* input pair
* lvt, 4 fingers of 2 um: 0.6 V differential at the gates still steers most of the tail,
* at about 11 fF a side on the tank
XM1 lon inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2 lop inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* loads
* about 320 ohm at tt (kit model, 0.1 V across): about 0.4 V differential peak at 1.2 mA,
* pole near 10 GHz with the divider gate and wire. The kit's generator draws res_high_po
* only in its fixed widths, hence 2.85 um wide. At 1.4 um long (303 ohm) the buffer alone
* gave 0.323 V at the fast, hot, low-resistance crossing; 1.55 um gives 0.338 V there.
XR1 vdd lon vss sky130_fd_pr__res_high_po_2p85 l=1.55
XR2 vdd lop vss sky130_fd_pr__res_high_po_2p85 l=1.55

* tail, 1.2 mA
* Buffer mirror unit: one nfet_01v8 finger of 4 um x 0.5 um at 25 uA. The bias block's vbuf
* diode is one finger and the tail is 48 (1:48).
XMt tail vbuf vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5
.ends lo_buffer
