Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
went in. Unless an entry says otherwise, its figures come from schematic
simulations at tt made while designing (single kicked-tank points, or block
runs of the bias block where named), not from the CI run.

Core oscillated at 9.3 GHz
--------------------------
The first core (C1 0.25 pF, three small varactor sections, 6 nH source
coils) oscillated at 9.3 GHz at tt. The tank had only about 115 fF a side,
because the source coil resonated with C2 near 5 GHz and made the source node
inductive at 4.87 GHz, so the C1-C2 branch added almost nothing. We moved to
10 nH source coils, a 0.49 pF C1 and a fixed MIM part of C2, so that C2 stays
capacitive and n = C1/(C1+C2) sits near 1/2.

Varactor arrays made every frequency point take 144 s
-----------------------------------------------------
With each section written as 15 separate cap_var_lvt instances the core had
90 behavioural varactors, and one kicked-tank point took 144 s. The kit's
varactor takes a finger count (vm) that scales its charge and resistance in
one evaluation and its mismatch as for vm devices. With vm = 15 the same
point takes 11 s and moves the frequency by 0.13% (the model's two 0.15 fF
corner capacitors are not scaled by vm).

Ground-referred gate bias left no headroom for the tail
--------------------------------------------------------
nfet_01v8_lvt at L = 0.15 um has a threshold near 0.59 V with the source
0.28 V above the substrate, so the core needs about 0.8 V of Vgs at 1.4 mA a
side. With a ground-referred gate bias the tail sits at vbias - 0.84 V, and
0.25 V of tail needs vbias near 1.1 V, which a PMOS source can't give from
1.14 V. The gate bias now follows vdd through an RC filter, which keeps the
tail at vdd minus the core's Vgs. Pushing is not hurt, because the varactor
sections take their bias through their own block capacitors and stay
referred to ground.

Error lines of ngspice went unseen
----------------------------------
The runner's error pattern used \b, which in a Tcl regular expression is a
backspace and not a word boundary, so 'Error: measure ... out of interval'
passed as a clean run. The pattern now uses \y, and checkvalid warnings count
as errors too.

Kicked points too short for the lowest bands
--------------------------------------------
A 14.5 ns point left 4.5 ns after the 10 ns settling time, which holds 21
rising crossings only above 4.67 GHz, so band 5 and below failed at code 8.
The points now run to 15 ns.

Band plan missed the slow corner
--------------------------------
The first bank (18 fF units) put band 0 at 5.00 GHz and band 7 at 4.53 GHz
at tt. At cap high every MIM grows by about 14%, which would move band 0
below 4.84 GHz. The units went to 3.1 um (21 fF a side, about 90 MHz a
step) and C1 and the fixed part of C2 shrank by 10% and 30%, which moved band
0 to 5.31 GHz and band 7 to 4.66 GHz (schematic, tt, code 8, 0.6 V, with a
placeholder buffer load).

Varactor model overflowed at the cold corners
---------------------------------------------
At ss_cold and ff_cold (and at tt with 1.14 V) the operating point of the
whole circuit printed 'out of range for cosh' from the kit's cap_var_lvt
model. The first Newton attempt from zero drives an isolated section node to
thousands of volts, where log(cosh()) overflows; ngspice then recovers by
gmin stepping, but the error line voids the run. Going straight to gmin
stepping (noopiter) was not enough, since a later point at tt hit the same
overflow inside gmin stepping. The configuration now sets noopiter and
gminsteps=0, so every operating point is found by source stepping from zero,
which kept the section nodes near their bias in every run made here.

Ground-referred vbias could not hold 5 mV over supply
-----------------------------------------------------
A cascoded PMOS source into a resistor moved vbias by 9 to 21 mV between
1.14 and 1.26 V, since at 1.14 V only about 0.29 V is left above an 0.85 V
output. This was overtaken by the move to a vdd-referred gate bias above.

Varactor biases settle in 75 to 85 ns with the core attached
------------------------------------------------------------
The three ladder taps each charge six block capacitors through 10 kohm from
a 50 uA ladder, about 0.75 pC in all, so vvar0 to vvar2 reach 1% of their
final value only after 73 to 84 ns (block simulation of the bias block with
the core's feeds modelled, 1 ns supply edge). The oscillation grows while
they settle, and the startup bench measures the time to 90% of the final
amplitude with the whole circuit. Still open: a shorter Rv Cb or a start-up
boost of the ladder current.
