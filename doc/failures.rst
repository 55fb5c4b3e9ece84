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
amplitude with the whole circuit. The ladder current was later raised to
0.5 mA and Rv cut to 3 kohm for the kicked points (below). The settling after
a supply step has not been measured again since, and the startup row is met
(56 ns at ss_cold on the extracted core, startup bench run while designing).

Kicked points still drifted 100 ns after the kick
-------------------------------------------------
Once the tank oscillates, the DC of each source node rises by about 0.16 V.
The block capacitors pass that step onto the varactor wells (vx), which
then return to their tap through Rv and the 25 kohm ladder with a time
constant near 40 ns. A 15 ns point read band 3, code 0 at tt about 30 MHz
(0.6%) above its value at 149 ns. Rv went from 10 to 3 kohm and the ladder
from 50 uA to 0.5 mA, so each tap is stiff. The same point then read
4793.6, 4792.9 and 4792.8 MHz at 20, 30 and 40 ns (schematic, tt, 4 ps
step, runs made while designing), so a 26 ns point sits within about
0.02% of one twice as long (doc/accuracy.rst). The ladder costs about
0.55 mW of the power row.

Trapezoidal integration pulled frequencies 0.12% low at 4 ps
------------------------------------------------------------
The trapezoidal rule turns a lossless tank of frequency f into one of
atan(pi f h)/(pi h) at step h, so a 4 ps point read about 0.12% low against
a 1 ps one. Each point now takes tan() of the measured value back. After that
correction a 4 ps point sat within 0.0024% of a corrected 1 ps point and a
2 ps point within 0.0006% (schematic, tt, band 4, code 8, runs made while
designing).

The trim tests' mock chip could not show a stale window
-------------------------------------------------------
With the chip's own signs (tune voltage up lowers the frequency, and the
code moves it by the nominal 7 MHz a code), a code that passed at the old
window also passed at the new one in every table we tried, because the
search predicts the new window from the nominal code step. The case of a
moved window that fails a code therefore uses a chip whose code step is
3 MHz, away from the nominal, so that the window moves after the code is
chosen (tests/trim.test).

The extracted core moved the band plan 10% down
-----------------------------------------------
With the drawn core and bank in the whole circuit, band 3 at tt, code 8 and
0.6 V fell from 4835 MHz on the schematic to 4352 MHz, and no band reached
4.87 GHz. Taking groups out of the extracted netlist showed where it came
from: the core's parasitic capacitors alone moved it from 4830 to 4421 MHz
(MIM fringes from the drain to the source, about 31 fF a side, each source
net's 32 fF to ground, and 42 fF from each varactor well to ground), and the
drawn bank another 88 MHz. Device for device, the extracted core read within
0.1% of the schematic. The fixed part of C2 went, C1 went from 0.47 to
0.26 pF, each section from 20 to 30 fingers with a 22 um block capacitor, and
the source coils from 10 to 7 nH, which cancels more of the source side and
widens the tuning (runs on edited copies of the extracted netlist, tt: 5145
to 4611 MHz over the bands at 0.6 V, 248 and 194 MHz of tuning on bands 0
and 7, before the core was drawn again).

Extracted fingers made a point 57 times slower
----------------------------------------------
Magic writes each varactor finger and transistor finger as its own
instance, 120 varactors and 32 transistors in the core. A pair of 5 ns
points took 203 s with that netlist and 3.5 s with the parallel fingers
merged into m (tt, one ngspice process each). layout/merge_parallel.tcl merges
instances whose nets, model and sizes are the same, and the whole circuit
takes the drawn blocks from that netlist (make extracted).

A 26 ns point was still 0.12% short at ss_cold
----------------------------------------------
With the extracted core, the oscillation's rectified charge lifts the
varactor wells and their ladder taps by about 0.1 V after the kick, and they
return over about 40 ns. The amplitude had settled within 4 ns, but doubling
a 26 ns point moved its frequency by 0.12% at ss_cold, band 4, code 8. The
points now run 50 ns at a 7 ps step, which costs about the same as 26 ns at
4 ps, and halving or doubling moves them by 0.014% at most
(doc/accuracy.rst).

The trim asked the same window point twice
------------------------------------------
Each time the window moved, the trim measured both ends again, so an end
that had moved by a tenth of a millivolt was measured a second time. The two
readings differed by the points' own scatter (about 0.001%), the band's
curve was then not monotonic, and the trim stopped (pn bench at tt and one
swing mismatch sample at ss_hot, extracted core and bank, runs made while designing). The window move that counts went from 2 to
20 mV, about 4 MHz, and only an end without a point within that move is
measured again.

A tanh model with fixed device capacitances ran 12% high
--------------------------------------------------------
The core's small-signal admittance across the drains, tank coil removed,
resonates at 5.43 GHz where the oscillating circuit runs at 4.84 GHz. The
pair swings from cut-off into deep triode (vds down to 0.04 V), so its
capacitances over a period are far from their operating-point values. The
model's transistor therefore has a current law with a smoothed overdrive,
body effect and saturation, and gate and drain charges fitted to the
extracted core's admittance over 162 bias points. Its frequency sits 0.5 to
0.9% above the transistors' at every corner (model bench).

Driving the bank and buffer at the model's own swing made it worse
-----------------------------------------------------------------
Measured at the real drain swing, the buffer loads the tank with 14.0 fF a
side against 17.9 fF at small signal. Using those values raised the model's
error at tt from 0.69% to 1.04%, because the model still lacks about 3 fF a
side of core capacitance that the small-signal loads happened to cover. The
loads stay small-signal values at 4.87 GHz, and the missing core capacitance
is not yet found.

The low-loss bank put the band plan 290 MHz low
-----------------------------------------------
The bank was re-sized on its schematic (25 um lvt switch and 3.3 um MIM a
unit, plates reverse-biased), where its all-off capacitance rose by about
9 fF across the tank. As drawn and extracted it rose from 28.1 to 53.2 fF
at ss_hot (band_bank_step bench). Most of the difference is wiring that
the schematic does not hold: the ten source and drain stripes of each
switch couple bp to bn by about 4.9 fF a unit, and the gate bars, band bus
and plate straps add about 5 fF a plate. With the 2.5 nH coil, band 0 at
tt, code 8 and 0.6 V fell from 5058 to 4770 MHz, and at ss_hot no band
reached 4.87 GHz (band bench, extracted core and bank). The fixed
capacitance goes with the switch width that the loss needs, so the bank
could not give it back. The plan was re-centred with the tank coil, now
2.25 nH a half at the same Q, which costs about 0.07 mS of coil loss.

More tail current bought little gross conductance
-------------------------------------------------
Taking 0.1 mA from the varactor ladder for 10% more tail current raised the
core's gross conductance at ss_hot, code 8, by only 2% (3.03 to 3.09 mS),
and code 15 gives just 5% more than code 8 for 50% more current (negres
bench, extracted core, schematic bank). The margin was then found in the
gate drive and the loss instead: Cc of 0.46 pF raised the gross conductance
by about 3%, and 5 kohm section feeds cut the sections' loss across the
tank by about 0.02 mS. A smaller C1 was tried for frequency and cost 14% of
the tuning range at ss_hot, so C1 stays at 0.22 pF.

The trim stopped at ff_cold after the current step
--------------------------------------------------
At ff_cold the band moves up by 110 to 140 MHz from code 8 to code 0,
more than two band steps, and the tuning above 0.6 V is only about 47 MHz
at the trimmed code. The search looked at one neighbour at the trimmed
code, or judged the walk by the frequency at 0.6 V, and so kept a band
whose 4.87 GHz point lay near 0.85 V; that band could not reach 4.84 GHz
and the trim stopped (band bench at ff_cold while re-centring). The walk
now goes on while the band locks more than 0.15 V short of 0.6 V on the
side the shift points to, and looks once more after the chosen band's own
tune ends are measured. The trim tests hold both cases with mock chips of
that shape.

Raising the varactor taps moved the window at ss_cold
-----------------------------------------------------
To even out the tuning at ff_cold, the ladder was raised by 0.045 V. At
ss_cold the tuning below 0.6 V fell from 90 to 66 MHz and at ss_hot to
59 MHz, under the 70 MHz that the window needs under mismatch, while
ff_cold still failed where the grid fell badly (band bench, design runs).
The ladder stays where it was.

The start-up envelope fit had too few peaks
-------------------------------------------
The small-signal envelope grows about 2.6 times a cycle, so only four cycle
peaks fall between 3 and 100 mV, the least the fit accepts (startup bench
at tt and ss_cold, design runs). The fit now takes the largest magnitude
of each half cycle, which gives seven or eight points.

10 kohm section feeds made the frequency points read high
---------------------------------------------------------
With the section feeds at 10 kohm the start-up margin gained 0.06, but the
accuracy bench then found that doubling a point's length moved its
frequency by up to 0.157% at ss_cold, code 8 (7.5 MHz), because the
sections' DC returns after the kick with the feed and its 1 pF block
capacitor (accuracy bench at every corner, design runs). The feeds are
5 kohm, which reads 0.056% there and keeps 0.02 mS of the gain; 3 kohm
read 0.030% in the same check. The same trade was met once before, when
the feeds went from 10 to 3 kohm (above).

One side of the model lost its buffer capacitance
-------------------------------------------------
The model's bank and buffer loads were series branches on internal nodes.
In AC, the second of the two buffer branches to ground never reached the
matrix, so the model was unbalanced and a differential probe left 3% of
common mode (model_ac bench at tt and scratch decks on the model alone,
design runs). The loads are now a conductance and a capacitance from each
node with the same admittance at 4.87 GHz, which removed the imbalance and
took the model row from 0.79% high to 0.47% low at tt
(doc/model_bias.rst).

The buffer's capacitance falls under the swing
----------------------------------------------
The buffer was characterised at its operating point only. Under the tank's
1.6 V differential swing its pair is steered most of each cycle and each
input carries about 1.6 fF less, so the model read low by another 0.16%
(buffer alone in a scratch deck, model_ac bench at tt). The model now takes
a swing-dependent charge fitted from a differential sweep of the buffer.

Unmerged fingers doubled the CPU a point
----------------------------------------
The drawn DAC and bias blocks came out of the finger merge with 129 and 97
devices against 42 and 35 in their schematics, because end fingers and
fingers with drain and source swapped differ in their diffusion areas. A
frequency point then took 20 s instead of 10.5 s (band bench at tt, design
run). The merge now writes a swapped finger the other way round and merges
fingers with the mean of each area and perimeter, which is exact for the
junctions, and drops end dummies with every terminal on one net. A point
takes 8.6 s with all five blocks drawn.

The drawn buffer loads the tank by 6 fF a side
----------------------------------------------
The buffer's input wiring added about 5 fF a side, and its input reads
16.9 fF a side extracted against 11.2 fF on the schematic (lo_buffer bench,
tt). With the DAC and bias drawn as well, band_high fell from 4948 to
4921 MHz at ss_cold (band bench, design run), still inside its limit.

Kit resistors come in fixed widths
----------------------------------
The kit's res_high_po generator draws 0.35, 0.69, 1.41, 2.85 and 5.73 um
only, so the buffer loads (2 um) and the bias block's 0.5 um and 10 um
resistors could not be drawn as sized. Each was redrawn at the nearest
generator width with the length that keeps its value, and the schematics
now name the drawn device so that schematic and extraction use the same
model.

Averaged transcapacitances left 1 fF a side in the model
--------------------------------------------------------
The core's fixed capacitances were the measured admittance less the fitted
transistor, each pair averaged into one capacitor. The fitted channel
charge does not share BSIM's transcapacitances, so the residual was not
reciprocal, and the averaging put about 0.5 fF too much across the drains
(a reduction of the core's measured matrix with its source coils and tail,
and the model_ac bench at tt). The model keeps the non-reciprocal part as
a transcapacitance of each pair. The small-signal error fell to 0.11%, and
the large-signal one stayed (doc/model_bias.rst).

The buffer alone missed its swing at the fast and hot crossing
---------------------------------------------------------------
With 1.4 um loads (303 ohm at tt by the kit's model, not the 343 ohm that
the schematic's comment claimed) the buffer alone gave 0.323 V at the
divider gates at ff_hot_low (fast transistors, 125 C, 1.14 V, low
resistors), against the 0.33 V of its row (make crossings). Its own three
corners gave 0.350 V or more, so only the crossing showed it. The loads
were lengthened to 1.55 um (320 ohm), which gives 0.338 V there and
0.367 V at ff_cold; the resistor's end resistance is most of its value, so
10% more length gives only 6% more load. The layout's top tap row moved up
0.075 um with the longer heads.

The first drawing of the macro loaded the tank by 12 fF a side
---------------------------------------------------------------
The assembly's own wiring came to 11.26 fF on outp and 11.94 fF on outn
(views/hier_macro.tcl on the first drawing), against 10 fF a side and a
match within 0.5 fF. The metal5 bars to the coil ports crossed both 5 um
supply rings at the top edge, about 2 fF a side, and the bank's three
code lines (metal3) and two supply lines (metal2) all left to the right
under outn's 2.9 um riser, about 0.3 fF a line. The vss ring is now open
under the bars and vdd's top side is 2 um wide, the risers below the bank
are 1 um wide, the code lines turn onto metal2, and the bank's supplies
leave one each way. The tank nets now carry 8.27 and 8.24 fF (CI run).

The macro's wiring moved the band plan
--------------------------------------
With the drawn wiring in place of the 6 fF estimate the bands fell about
20 MHz. At ff_cold the chosen band then reached down only to 4838.9 MHz,
1 MHz inside band_low, and at ss_hot 4.87 GHz fell midway between bands 0
and 1 (band bench, design runs on the macro's extraction). The tank coil
went from 2.25 to 2.265 nH, which moves every band down another 15 MHz:
ff_cold locks at 0.6 V on band 4, 4823.6 MHz at 1.0 V, and ss_hot locks
on band 0 with 4973 MHz at 0.2 V (design runs, extracted macro).

signoff extract returns our own netlist once a cell has one
-----------------------------------------------------------
With `extracted` set for vco_macro, `signoff extract` writes that file back
instead of Magic's flat extraction, which the hierarchical split needs as
its input. The flat extraction now comes from a configuration of its own,
layout/flat_macro.toml, which names no netlist.

The macro's top edge stood above its pins
-----------------------------------------
The bias block's via array on vdd's top side reached 0.5 um past the top
edge, so the LEF's SIZE box stood 0.5 um above every pin on that edge and
the pin map placed none of them on it. The array is now two rows inside
the 2 um side.

The buffer's return ran round half the ring
-------------------------------------------
With vss brought out at the bottom edge only, by the DAC, the buffer's
1.2 mA and the bias block's returned along the top, the left side and the
bottom of the vss ring, about 3 ohm of 5 um metal4, so the buffer's
ground stood about 6 mV up. A second vss pin on the top edge beside the
buffer takes its return.
