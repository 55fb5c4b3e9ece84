* 4.87 GHz hybrid balanced LC VCO: the hard macro and its three lumped coils
.subckt vco vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon

Xmacro vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon outp outn srcp srcn tail vco_macro
Xtank outp outn vdd tank_coil
Xsourcep srcp tail source_coil
Xsourcen srcn tail source_coil

* coil leads outside the macro
* The coils sit against the macro's edge; about 10 um of top metal from each
* port to its coil is 1 fF, and the coil's own winding capacitance is in its Q.
Cleadp outp vss 1f
Cleadn outn vss 1f
Cleadsp srcp vss 1f
Cleadsn srcn vss 1f
Cleadtail tail vss 1f
.ends vco
