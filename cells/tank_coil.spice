* Tank coil, centre-tapped, lumped at Q = 10 at 4.87 GHz
.subckt tank_coil outp outn vdd
* 2.5 nH a half; series loss omega*L/10 = 7.65 ohm
Lp outp tapp 2.5n
Rp tapp vdd 7.65
Ln outn tapn 2.5n
Rn tapn vdd 7.65
.ends tank_coil
