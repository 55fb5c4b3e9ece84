lo_buffer differential output at the divider gates, 0.6 V peak differential input, 4.87 GHz

Vdd vdd 0 {vdd}

* tank nodes, 0.3 V peak a side in antiphase about vdd (the coil's centre tap)
Vinp inp vdd dc 0 ac 0.5 sin(0 0.3 4.87e9)
Vinn inn vdd dc 0 ac 0.5 180 sin(0 -0.3 4.87e9)

* reference diode, one mirror finger at 25 uA
Iref vdd vbuf 25u
Xref vbuf vbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut inp inn lop lon vbuf vdd 0 lo_buffer

* divider input: one nfet_01v8 gate a side, drain and source at 0.3 V, 20 fF of wire
Vdivider divider 0 0.3
Xdividerp divider lop divider 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xdividern divider lon divider 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Cwirep lop 0 20f
Cwiren lon 0 20f

.control
set num_threads=1

* input capacitance a side at the bias point, as the tank sees it
ac lin 1 4.87e9 4.87e9
let cin_ff = imag(-i(vinp)/0.5)/(2*pi*4.87e9)*1e15
echo "cin_ff = $&cin_ff"

* about 100 points a period; the last 1.5 ns is about 7 periods
tran 2p 3n 0 2p
let vdiff = v(lop) - v(lon)
meas tran vdiff_max max vdiff from=1.5n to=3n
meas tran vdiff_min min vdiff from=1.5n to=3n
meas tran vcm avg v(lop) from=1.5n to=3n
let vdiff_pk_v = (vdiff_max - vdiff_min)/2
echo "vdiff_pk_v = $&vdiff_pk_v"
echo "vout_cm_v = $&vcm"
.endc

.end
