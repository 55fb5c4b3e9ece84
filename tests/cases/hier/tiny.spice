* A tiny macro of two small blocks, with the coil ports as pins
.include blka.spice
.include blkb.spice

.subckt tiny vss inp outp outn
Xa inp outn vss blka
Xb outn outp vss blkb
.ends tiny
