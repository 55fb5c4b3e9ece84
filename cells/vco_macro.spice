* VCO hard macro: the five drawn blocks, with the coil ports as pins
.include vco_core.spice
.include band_bank.spice
.include current_dac.spice
.include lo_buffer.spice
.include bias.spice

.subckt vco_macro vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon outp outn srcp srcn tail
Xbias iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd vss bias
Xcore outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss vco_core
Xbank outp outn band0 band1 band2 vdd vss band_bank
Xdac tail vbn cur0 cur1 cur2 cur3 vdd vss current_dac
Xbuffer outp outn lop lon vbuf vdd vss lo_buffer
.ends vco_macro
