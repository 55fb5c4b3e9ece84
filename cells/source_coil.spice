* Source coil, lumped at Q = 10 at 4.87 GHz
.subckt source_coil a b
* 7 nH: 214 ohm at 4.87 GHz, four times the source side's reactance; it also
* cancels 0.15 pF of that side's capacitance, which widens the tuning
L1 a mid 7n
R1 mid b 21.4
.ends source_coil
