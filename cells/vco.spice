* 4.87 GHz hybrid balanced LC VCO, top level
.subckt vco vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon

Xbias iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd vss bias
Xcore outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss vco_core
Xtank outp outn vdd tank_coil
Xbank outp outn band0 band1 band2 vdd vss band_bank
Xsourcep srcp tail source_coil
Xsourcen srcn tail source_coil
Xdac tail vbn cur0 cur1 cur2 cur3 vdd vss current_dac
Xbuffer outp outn lop lon vbuf vdd vss lo_buffer

* estimated wire loads between blocks
* tank nets: core, bank, coil and buffer taps, about 60 um of wide metal each
Cwoutp outp vss 6f
Cwoutn outn vss 6f
* source nets to the source coils
Cwsrcp srcp vss 4f
Cwsrcn srcn vss 4f
* tail, from the coils' common point to the DAC
Cwtail tail vss 8f
* bias nets, core gate feed and varactor ladder
Cwvbias vbias vss 3f
Cwvvar0 vvar0 vss 3f
Cwvvar1 vvar1 vss 3f
Cwvvar2 vvar2 vss 3f
Cwvbn vbn vss 5f
Cwvbuf vbuf vss 5f
.ends vco
