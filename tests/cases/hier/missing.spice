* The tiny macro with a third block whose extraction is not there
.subckt tiny vss inp outp outn
Xa inp outn vss blka
Xb outn outp vss blkb
Xc outp vss blkc
.ends tiny
