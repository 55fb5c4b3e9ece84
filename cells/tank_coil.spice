* Tank coil, centre-tapped, lumped at Q = 10 at 4.87 GHz
.subckt tank_coil outp outn vdd
* 2.265 nH a half; series loss omega*L/10 = 6.93 ohm. 2.5 nH put the band plan
* about 290 MHz low once the low-loss bank's switch parasitics were extracted,
* and 2.25 nH put 4.87 GHz between two bands at ss_hot and at the top of its
* band at ff_cold once the macro's wiring was extracted.
Lp outp tapp 2.265n
Rp tapp vdd 6.93
Ln outn tapn 2.265n
Rn tapn vdd 6.93
.ends tank_coil
