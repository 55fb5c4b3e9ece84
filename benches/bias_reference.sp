bias DAC reference current from the 20 uA input

.param iref=20u

Vdd vdd 0 {vdd}

* reference current, 1 Mohm from vdd and 0.5 pF at the pin as in the whole circuit
Iref vdd iref {iref}
Rref vdd iref 1Meg
Cref iref 0 0.5p

Xbias iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd 0 bias

* Two copies of one DAC cell's mirror (8 fingers of 7.5 um x 0.5 um, 1:2 to the
* replica Mref). Ecopy holds the first copy's drain at the replica's own drain
* nref, so it carries twice the vbn leg's current. The second copy sits
* at 0.35 V, a cell under an on switch in the middle of the tail's range.
XMcopy copy vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
Vcopy replica copy 0
Ecopy replica 0 xbias.nref 0 1
XMcell cell vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
Vcell cell 0 0.35

.control
set num_threads=1
op
let vbn_leg_ua = i(vcopy) * 1e6 / 2
let dac_cell_ua = -i(vcell) * 1e6
let nref_v = v(xbias.nref)
let vbn_v = v(vbn)
let supply_ma = -i(vdd) * 1e3
print vbn_leg_ua dac_cell_ua nref_v vbn_v supply_ma
.endc
.end
