VCO macro with its lumped coils: LO at the divider gates, band 3, current code 0, 0.6 V tune

* supply through 1 ohm, reference 20 uA with 1 Mohm and 0.5 pF at the pin
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iref vdd iref {iref}
Rref vdd iref 1Meg
Cref iref 0 0.5p

* tune through 1 kohm with 10 pF; codes through 1 kohm
Vtune tune_source 0 0.6
Rtune tune_source vtune 1k
Ctune vtune 0 10p
Vhigh high 0 {vdd}
Rband0 high band0 1k
Rband1 high band1 1k
Rband2 0 band2 1k
Rcur0 0 cur0 1k
Rcur1 0 cur1 1k
Rcur2 0 cur2 1k
Rcur3 0 cur3 1k

Xdut vdd 0 iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon outp outn srcp srcn tail vco_macro
Xtank outp outn vdd tank_coil
Xsourcep srcp tail source_coil
Xsourcen srcn tail source_coil

* divider input: one nfet_01v8 gate a side, drain and source at 0.3 V, 20 fF of wire
Vdivider divider 0 0.3
Xdividerp divider lop divider 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xdividern divider lon divider 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Cwirep lop 0 20f
Cwiren lon 0 20f

* kick: 100 ps of 1 mA across the tank
Ikick outp outn PULSE(0 1m 50p 10p 10p 100p 1)

.control
set num_threads=1

* the ladder taps settle over about 40 ns after the kick; ten periods at the end
tran 7p 50n 0 7p
let vd = v(outp) - v(outn)
meas tran tfirst when vd=0 rise=1 td=47n
meas tran tlast when vd=0 rise=11 td=47n
let vlo = v(lop) - v(lon)
meas tran lohigh max vlo from=tfirst to=tlast
meas tran lolow min vlo from=tfirst to=tlast
meas tran vhigh max vd from=tfirst to=tlast
meas tran vlow min vd from=tfirst to=tlast
let lo_v = (lohigh - lolow)/2
let swing_v = (vhigh - vlow)/2
let freq_ghz = tan(pi*10/(tlast - tfirst)*7p)/(pi*7p)/1e9
echo "lo_v = $&lo_v"
echo "swing_v = $&swing_v"
echo "freq_ghz = $&freq_ghz"
.endc

.end
