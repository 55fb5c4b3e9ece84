* Tank coil, centre-tapped, lumped at Q = 10 at 4.87 GHz
.subckt tank_coil outp outn vdd
* 2.25 nH a half; series loss omega*L/10 = 6.88 ohm. 2.5 nH put the band plan
* about 290 MHz low once the low-loss bank's switch parasitics were extracted.
Lp outp tapp 2.25n
Rp tapp vdd 6.88
Ln outn tapn 2.25n
Rn tapn vdd 6.88
.ends tank_coil
