* Source coil, lumped at Q = 10 at 4.87 GHz
.subckt source_coil a b
* 10 nH: 306 ohm at 4.87 GHz, well above the source-side C2; series loss 30.6 ohm
L1 a mid 10n
R1 mid b 30.6
.ends source_coil
