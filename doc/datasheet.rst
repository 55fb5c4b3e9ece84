4.87 GHz LC VCO macro
=====================

The macro is the 4.87 GHz local oscillator of the 2.4 GHz radio, a hard
macro on sky130A. Its LO buffer drives the divide-by-two that sits outside
the macro, at the divider's input gates. The core is a hybrid balanced VCO:
two common-gate Colpitts halves whose sources return through coils to a
common tail, with each gate cross-coupled to the opposite drain through a
MIM capacitor. The tune voltage moves a MOS varactor merged into one
feedback capacitor of each half. A 3-bit band code switches MIM capacitance
onto the tank and a 4-bit current code sets the tail current. Both codes are
trimmed for each chip on the tester, and the radio then locks the frequency
with the tune voltage.

Pins
----

.. list-table::
   :header-rows: 1

   * - Name
     - Direction
     - Description
     - Level
   * - vdd
     - supply
     - Supply from the radio's LDO
     - 1.2 V nominal
   * - vss
     - ground
     - Ground
     - 0 V
   * - iref
     - input
     - Reference current, sunk by the bias block
     - 20 uA into the pin
   * - vtune
     - input
     - Tune voltage. Raising it lowers the frequency.
     - 0.2 to 1.0 V
   * - band0, band1, band2
     - input
     - Band code, band0 is the LSB. Each code step up adds tank capacitance and lowers the frequency.
     - 0 V or vdd
   * - cur0, cur1, cur2, cur3
     - input
     - Current code, cur0 is the LSB. The tail current is (6 + code) x 0.22 mA.
       At ff_cold, code 15 takes the core pair to 2.02 to 2.17 V between
       gate and source and 2.00 to 2.16 V from drain to gate, above the
       1.95 V that the kit allows its 1.8 V devices, so the top codes are
       not for fast, cold parts (benches/vco_macro_lo.sp at ff_cold with the
       current code at 15: band 3 at 0.6 V and band 0 at 0.2 and 1.0 V, one
       kicked point each, extracted layout).
     - 0 V or vdd
   * - lop, lon
     - output
     - Differential LO to the divider's input gates
     - see lo_swing under Results
   * - outp, outn
     - inout
     - Tank coil ports: the coil goes across them, its centre tap to vdd
     - 2 x 2.265 nH, Q = 10 as designed
   * - srcp, srcn, tail
     - inout
     - Source coil ports: one coil from srcp and one from srcn to a common
       point, which goes back into tail
     - 7 nH each, Q = 10 as designed

Macro
-----

vco_macro is one drawn top level, 226.895 by 281.235 um (63,811 um2), with
every pin on metal at its edge. The tank coil's ports are on the top edge
and the source coils' ports and tail on the bottom edge, so each coil sits
against the edge it connects to. An integrator takes these views:

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Layout with pins
     - build/layout/vco_macro.gds
     - `make layout` (layout/vco_macro.tcl reads the five block layouts)
   * - LEF abstract
     - build/lef/vco_macro.lef
     - Magic, in the same run (pins and one obstruction a layer)
   * - SPICE netlist
     - cells/vco_macro.spice, and our extraction
       build/extracted/vco_macro.hier.spice
     - by hand; `make extracted`
   * - Schematic symbol
     - cells/vco_macro.sym
     - by hand, for xschem
   * - Model
     - model/vco_tank.va
     - by hand, for OpenVAF; its parameters come from block simulations
       (make model)

The pins, as the LEF places them (x and y from the lower-left corner; vss
comes out on the bottom edge by the DAC and on the top edge by the
buffer):

.. include:: vco_macro_pins.rst

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply (vdd)
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 125 C
   * - Reference current (iref)
     - 20 uA
   * - Tune voltage (vtune)
     - 0.2 to 1.0 V

Every figure in this document is taken with the radio's drive and load
around the macro. The supply comes through 1 ohm with a 1 ns edge, iref from
a 20 uA source with 1 Mohm and 0.5 pF at the pin, already flowing when the
supply steps, vtune through 1 kohm with 10 pF at the pin, and each code pin
through 1 kohm. Each of lop and lon drives one nfet_01v8 gate (W = 4 um in
2 fingers, L = 0.15 um) with its drain and source at 0.3 V, plus 20 fF of
wire.

The corners are the following. At the slow corners the resistors and
capacitors are at their high extreme, and at the fast corner at their low
one.

=======  =======  ======  ===========  ===========
Corner   Process  Supply  Temperature  Passives
=======  =======  ======  ===========  ===========
tt       tt       1.2 V   27 C         typical
ss_hot   ss       1.14 V  125 C        high
ss_cold  ss       1.14 V  -40 C        high
ff_cold  ff       1.26 V  -40 C        low
=======  =======  ======  ===========  ===========

Operation
---------

In the curves run of `make plots` (tt, 1.2 V, 27 C, current code 8, the
macro's extraction) the eight bands step down by 50.3 MHz each on average
at 0.6 V tune, from 4942.3 MHz for band 0 to 4590.1 MHz for band 7. Each
band tunes over 207 (band 7) to 240 MHz (band 0) between 0.2 and 1.0 V,
and bands 0 to 3 all reach 4.87 GHz. At the trimmed current code the bands
sit higher, by about 25 MHz at tt, so the trim picks band 0 at ss_hot,
band 1 at ss_cold, band 2 at tt and band 4 at ff_cold (CI vco). The trim
picks the band whose 4.87 GHz point lies nearest 0.6 V, which leaves the
loop tune range on both sides of lock.

The current code sets the swing. The trim takes the lowest code whose tank
swing reaches 0.6 V at both ends of the trimmed band's 4.84 to 4.90 GHz
window, so the macro draws no more current than the swing needs. The code
moves the bands too, by up to about a band step: on the macro at tt, band 3
and 0.6 V the frequency reads 4803 MHz at code 0, 4811 MHz at code 4,
4787 MHz at code 8 and 4742 MHz at code 15 (one kicked point a code,
benches/vco_macro_lo.sp with the code pins changed, extracted layout). The
frequency first rises with the code, as the larger swing lowers the
varactors' mean capacitance, and then falls as the core's own capacitance
grows with its current. So the band is chosen again at the trimmed code
(see the example under Trim procedure).

After a supply step, with iref already flowing, the macro starts without
help. The bias block has its own start-up circuits, and the tank reaches
90% of its final swing within the startup row's limit (Results).

Trim procedure
--------------

The tester's procedure is the Tcl package vco_trim (trim/procedure.tcl, with the bench search in trim/search.tcl). It asks
the tester for frequency and swing at the points it needs and returns the
codes to program. It runs these steps:

1. Band at current code 8. The two bands that the nominal band plan puts
   around 4.87 GHz are measured at 0.6 V and walked a band at a time until
   they bracket 4.87 GHz. Both are then measured at 0.2 and 1.0 V, and the
   band whose 4.87 GHz point (linear between measured points) lies nearest
   0.6 V is chosen. A tie goes to the lower band code.
2. Current. On the chosen band each code is tried at its own window, the
   tune voltages for 4.84 and 4.90 GHz as estimated for that code, and the
   lower of the two swings counts. Code 0, the DAC's floor, is tried first,
   since the trim lands there at every corner and mismatch sample; where it
   fails, code 1 and then bisection follow. The lowest code that reaches
   0.6 V is taken.
3. Band again at the trimmed code. The chosen band is measured at 0.6 V to
   find how far the code moved it, and so is the neighbour that the move
   brings toward 4.87 GHz (band code one lower when the frequency fell).
   While a band still locks more than 0.15 V short of 0.6 V on that side,
   the next one out is measured too, since at ff_cold the move can exceed
   two band steps. A band's tune ends are measured only once its estimated
   curve makes it the choice.
4. Current again, only if step 3 changed the band.
5. Window check. The window is found again at the final codes and, where it
   moved by more than 20 mV, its swings are measured again. A code that
   fails there hands on to the code above.

Calling it
~~~~~~~~~~

The tester passes a command prefix that measures a batch of points at one
current code:

.. code-block:: tcl

   lappend auto_path /path/to/trim
   package require vco_trim

   # one batch of points at one current code
   proc measure {current points} {
       set result {}
       foreach point $points {
           lassign $point band vtune
           program_codes $band $current
           set_tune $vtune
           lappend result [list [read_frequency] [read_swing]]
       }
       return $result
   }

   if {[catch {::trim::search measure} trim]} {
       reject_chip $trim
   } else {
       burn_codes [dict get $trim band] [dict get $trim current]
   }

Here program_codes, set_tune, read_frequency, read_swing, reject_chip and
burn_codes stand for the tester's own commands. The callback is called as
``{*}$measureCmd current points``, so the prefix may carry arguments of its
own. Its contract is:

- current is a current code, 0 to 15.
- points is a list of ``{band vtune}`` pairs, band 0 to 7 and vtune in volts,
  set to the nearest 0.1 mV. A point already measured is never asked again.
- It returns one ``{frequency swing}`` pair a point, in the order asked, the
  frequency in Hz and the swing as the tank's differential peak in volts.
  Each must be a finite number, the frequency positive and the swing not
  negative.
- An error raised by the callback ends the search.

``::trim::search`` returns a dict:

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - band
     - Band code to program
   * - current
     - Current code to program
   * - vlow
     - Tune voltage of 4.84 GHz at the trimmed codes
   * - vhigh
     - Tune voltage of 4.90 GHz at the trimmed codes
   * - points
     - Number of points measured
   * - calls
     - Number of callback calls
   * - steps
     - One line of text a step, for the tester's log
   * - measured
     - Every point as ``{current band vtune frequency swing}``, in the order measured

Because the frequency falls with the tune voltage, vlow is the higher of the
two voltages. A chip that can't be trimmed raises an error whose message
starts with ``trim:`` and says why. The usual reasons are that no band
reaches 4.87 GHz inside its measured tune range, that the trimmed band's
window leaves 0.2 to 1.0 V, that no current code reaches 0.6 V, or that the
callback failed or returned something garbled. Measured data that are not
monotonic (frequency against tune voltage or band code) are refused too.

Three other calls can be useful on the tester. ``::trim::band_search
measureCmd current`` runs step 1 alone at one current code.
``::trim::tune_for table band frequency`` gives the tune voltage of a
frequency from a table of ``band -> {{vtune frequency} ...}``.
``::trim::setting name`` reads a constant of the procedure (target,
window_low, window_high, centre, swing and so on).

A search takes 9 to 18 points on the mock chips of the unit tests
(tests/trim.test, `make unit`). On the macro it took 13 points in the
lo_wave and startup_wave runs of `make plots` at tt; the points a bench
took in CI are in the README's CPU record.

As an example, these are the steps of the lo_wave run (tt, 1.2 V, the
macro's extraction). At code 8 band 1 locks at 0.665 V, nearer 0.6 V than
band 2 (0.477 V). Code 0 already gives 0.902 V of swing. At code 0 band 1
has moved up by 27.1 MHz, which puts its lock at 0.765 V and band 2's at
0.541 V, so band 2 replaces band 1, and the current is tried again on
band 2:

.. code-block:: text

   band at current 8: predicted bands 1 2, bracketing bands 1 2 over 0.2 to 1.0 V, band 1 locks at 0.665 V (band 2 at 0.477 V), window 0.774 to 0.561 V, 6 points
   current on band 1: codes 0 at 0.574 to 0.381 V pass, code 0 (0.902 V), 2 points
   band at current 0: band 1 moved +27.1 MHz, band 2 locks at 0.541 V (band 1 at 0.765 V), band 2 replaces band 1, 3 points
   current on band 2: codes 0 at 0.667 to 0.432 V pass, code 0 (0.881 V), 2 points
   window of band 2: 0.667 to 0.432 V, code 0 kept (0.881 V), 0 points

The chip is programmed with band 2 and current code 0, and the loop locks
between 0.432 V (4.90 GHz) and 0.667 V (4.84 GHz), at 0.544 V for
4.87 GHz (lo_lock in CI vco at tt).

Results
-------

The figures come from these runs:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
     - Netlist
   * - CI vco
     - ``signoff run signoff/vco.toml`` in CI, at every corner
     - Whole circuit: the drawn macro, extracted with capacitance only (each
       block as extracted, the macro's top with the assembly's wiring); the
       tank and source coils are lumped models outside the macro.
   * - CI vco_macro
     - ``signoff run signoff/vco_macro.toml`` in CI, at tt, ss_hot and
       ff_cold
     - The macro alone, extracted, with its lumped coils and the divider's
       load in the bench
   * - CI vco_core, CI band_bank, CI current_dac, CI lo_buffer, CI bias
     - ``signoff run signoff/BLOCK.toml`` in CI, at tt, ss_hot and ff_cold
       (the buffer also at ff_hot_low: fast transistors, 125 C, 1.14 V,
       resistors and capacitors low)
     - The block alone, extracted, with its drive and load in the bench
   * - make plots
     - ``signoff sim`` of the curves, startup_wave and lo_wave benches at tt
     - Whole circuit, as in CI vco
   * - make model-ac
     - the model_ac bench at tt (doc/model_bias.rst)
     - Whole circuit as in CI vco, and the model
   * - make records
     - the records bench on the Verilog-A model at every corner and over
       temperature (doc/records.rst)
     - The model, its parameters from block simulations
   * - make crossings
     - each block's shortest bench at the crossings of the ranges
       (doc/crossings.rst)
     - Each block alone, extracted, and the whole circuit as in CI vco

Every trimmed figure comes from a trim search run by the bench itself at its
own corner and sample. Frequencies come from kicked-tank transients of 50 ns
at a fixed 7 ps step, corrected for the trapezoidal rule's warp, as
described in "Frequency accuracy of the kicked-tank points"
(doc/accuracy.rst). Every row below was judged on extracted layout; the
Source column says which.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Range over corners
     - Status
     - Run
     - Source
   * - band_low, chosen band's lowest frequency over 0.2 to 1.0 V
     - 4840 MHz max
     - 4823.6 MHz
     - ff_cold
     - 4755.5 to 4823.6 MHz
     - met
     - CI vco
     - extracted layout
   * - band_high, chosen band's highest frequency over 0.2 to 1.0 V
     - 4900 MHz min
     - 4949.0 MHz
     - ss_cold
     - 4949.0 to 4987.4 MHz
     - met
     - CI vco
     - extracted layout
   * - startup, 90% of the settled swing after a supply step at 1.14 V, with iref already flowing
     - 100 ns max
     - 59.1 ns
     - ss_cold
     - 40.8 to 59.1 ns
     - met
     - CI vco
     - extracted layout
   * - swing, tank differential peak, trimmed code
     - 0.6 V min
     - 0.777 V
     - ss_hot
     - ss_hot only
     - met
     - CI vco
     - extracted layout
   * - swing_mismatch, as swing with 8 fixed-seed mismatch samples
     - 0.6 V min
     - 0.688 V
     - ss_hot, sample 4
     - 0.688 to 0.831 V
     - met
     - CI vco
     - extracted layout
   * - pushing, 1.14 to 1.26 V at fixed codes and 0.6 V tune
     - 200 MHz/V max
     - 87.4 MHz/V
     - ss_cold
     - 40.5 to 87.4 MHz/V
     - met
     - CI vco
     - extracted layout
   * - power, current code 8, whole macro from the supply
     - 7 mW max
     - 6.24 mW
     - tt
     - tt only
     - met
     - CI vco
     - extracted layout
   * - lo_swing, LO differential peak at the divider gates
     - 0.3 V min
     - 0.438 V
     - ff_cold
     - 0.438 to 0.483 V
     - met
     - CI vco
     - extracted layout
   * - lo_lock, tune voltage that puts the trimmed LO at 4.87 GHz
     - 0.4 to 0.8 V
     - 0.544 V
     - tt
     - tt only
     - met
     - CI vco
     - extracted layout
   * - model, Verilog-A model frequency against the transistors, every band code at 0.6 V
     - 1% max
     - 0.371%
     - ss_cold
     - 0.303 to 0.371%, model low
     - met; the 0.3% aim is pending
     - CI vco
     - model against extracted layout
   * - phase_noise (stretch), at 1 MHz offset
     - -110 dBc/Hz max
     - -108.8 dBc/Hz
     - ss_hot
     - -111.4 to -108.8 dBc/Hz
     - missed at ss_hot, estimate
     - CI vco
     - extracted layout
   * - negres_margin_mid, start-up margin at code 8 and 0.6 V
     - 3 min
     - 3.17
     - ss_hot
     - 3.17 to 5.00
     - met
     - CI vco
     - extracted layout
   * - negres_margin_low, start-up margin at code 0 and worst tune
     - 1.5 min
     - 2.42
     - ss_hot
     - 2.42 to 3.49
     - met
     - CI vco
     - extracted layout
   * - startup_growth_ratio, envelope growth after a 1 mV kick over (gross - loss)/(2 C)
     - 0.67 to 1.5
     - 0.961
     - tt
     - 0.961 to 1.007
     - met
     - CI vco
     - extracted layout
   * - macro_lo, the macro alone with its coils, LO at the divider gates at band 3, code 0 and 0.6 V
     - 0.3 V min
     - 0.432 V
     - ss_hot
     - 0.432 to 0.457 V
     - met
     - CI vco_macro
     - extracted macro
   * - gross_negres, core alone with the code-8 tail
     - 2.8 mS min
     - 3.28 mS
     - ss_hot
     - 3.28 to 3.98 mS
     - met
     - CI vco_core
     - extracted core
   * - binary_step, band bank alone
     - 0.95 to 1.15
     - 1.032
     - ss_hot
     - 1.032 to 1.045
     - met
     - CI band_bank
     - extracted bank
   * - step_error, current DAC alone, largest step error over codes 0 to 15 at a 0.3 V tail, 10 mismatch samples a corner
     - 0.5 step max
     - 0.071 step
     - ff_cold, sample 1
     - 0.020 to 0.071 step
     - met
     - CI current_dac
     - extracted DAC
   * - lo_buffer_swing, buffer alone, output at the divider gates for 0.6 V peak input at 4.87 GHz
     - 0.33 V min
     - 0.338 V
     - ff_hot_low
     - 0.338 to 0.411 V
     - met
     - CI lo_buffer
     - extracted buffer
   * - dac_reference, bias block alone, vbn leg from 20 uA
     - 95 to 125 uA
     - 112.6 uA
     - ss_hot
     - 111.3 to 112.6 uA
     - met
     - CI bias
     - extracted bias block

The first eleven rows are the specification's; the others are the
project's own. macro_lo holds the macro to the divider's need at the codes
the trim picks at tt, without a trim search. Note that the power figure includes the bias block, so it
bounds the core plus buffer power from above. The start-up margins are the
gross negative conductance across the drains over the total tank loss,
from small-signal AC at 4.87 GHz with the tank coil taken out and every
other load in place (the loss read with the macro's tail pin opened from
the source coils). In the same CI run the band bank alone loses 0.114 mS
at band 7 and ss_hot and 0.051 mS at tt, and the loaded Q across the
drains is 6.70 at ss_hot, band 7, and 7.41 or more at the bands the trim
picks (band 0 at ss_hot, 1 at ss_cold, 2 at tt and 4 at ff_cold). The
loss of each block is in doc/loss.rst. Start-up is mostly the bias and the
tail settling after the supply step: the tail current reaches 90% of its
final value 43.3 to 53.0 ns after the step (startup bench, CI vco), while
the envelope grows
e-fold in about 0.2 to 0.3 ns. The phase noise is a Leeson-type estimate:
the noise current across the drains comes from .noise at the operating
point, because ngspice has no periodic noise analysis. It is a stretch row
and gates nothing. The mismatch samples overstate a varactor section's
mismatch by about 5.5 times, because a section's 30 fingers are one
instance with m and so share one draw.

The block rows hold each block to its job in the whole circuit. The DAC's
step error stays under half a step so that every code adds current, as the
trim's search for the lowest code that gives 0.6 V assumes. The buffer's
0.33 V is 10% over lo_swing, for what its bench leaves ideal. The bias
block's 95 to 125 uA keeps the code-8 tail inside the power row and leaves
the current trim room for the core's spread.

Macro wiring
------------

The assembly's own wiring is the macro's flat extraction less the five
blocks' own extractions, net by net (views/hier_macro.tcl in `make
extracted`, capacitance only, CI run). The tank nets are held to 10 fF a
side beyond the blocks' own wiring, equal within 0.5 fF, because each
10 fF a side moves every band down about one band step.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Of it, into the blocks' inner nodes (fF)
     - Budget
   * - outp
     - 8.27
     - 0.96
     - 10 fF or less, equal a side within 0.5 fF
   * - outn
     - 8.24
     - 0.86
     - (0.03 fF apart)
   * - srcp
     - 15.34
     - 0.32
     - equal a side
   * - srcn
     - 15.17
     - 0.24
     - (0.18 fF apart, from vbias's crossing under srcp)
   * - tail
     - 8.55
     - 0
     -
   * - vtune
     - 3.89
     - 0
     -
   * - vbias, vbn, vbuf
     - 20.28, 13.40, 25.27
     - 1.88, 0.80, 0.06
     - kept off the tank nets
   * - vvar0, vvar1, vvar2
     - 10.96, 13.44, 12.93
     - 0.92, 0.63, 0.91
     -
   * - band0, band1, band2
     - 10.29, 12.81, 9.84
     - 0.01, 0.01, 0.31
     -
   * - cur0 to cur3
     - 3.36 to 3.73
     - 0
     -
   * - lop, lon
     - 2.76, 2.67
     - 0
     -

The capacitance from a top net into a block's inner nodes can't be written
in a hierarchical netlist, so our extraction puts it to vss. The tank nets
cross nothing but their own bank bars, the buffer under their metal5 bars
and vdd's 2 um top side; the bank's code lines pass under the 1 um risers
below the bank on metal2.

The supply rings are metal4, 5 um wide, with vdd's top side 2 um wide
where the tank's bars cross it. Extraction is capacitance only, so the
drops are worked by hand from the kit's sheet resistances (metal3 and
metal4 0.047 ohm a square, via2 and via3 3.41 ohm and via1 4.5 ohm a cut)
for each block's path to its nearest supply pin, at the currents of code
15 at tt (6.6 mA in all) and scaled to 8 mA:

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance
     - Current, code 15
     - Drop
     - Drop at 8 mA in all
   * - DAC (tail) to the bottom vss pin
     - 0.40 ohm
     - 4.62 mA
     - 1.8 mV
     - 2.2 mV
   * - buffer to the top vss pin
     - 2.1 ohm
     - 1.2 mA
     - 2.5 mV
     - 3.0 mV
   * - bias block to the vss pins
     - 1.8 ohm
     - 0.75 mA
     - 1.4 mV
     - 1.6 mV
   * - top vdd pin to the buffer
     - 1.6 ohm
     - 1.2 mA
     - 1.9 mV
     - 2.3 mV
   * - top vdd pin to the bias block
     - 3.5 ohm
     - 0.75 mA
     - 2.6 mV
     - 3.2 mV

Every drop stays under the 10 mV budget. The tail current itself comes in
through the tank coil's centre tap outside the macro, not through vdd.

The model against the transistors
---------------------------------

The model reads low at every band and corner, by 0.19 to 0.37%, and worst
at band 0. The model_ac bench compares the small-signal resonance across
the drains, tail on, for the model and the whole circuit: at tt the two
agree to 0.05 to 0.09% over the bands, against 0.21 to 0.32% for the
large-signal frequencies of the model bench. What is left is therefore a
large-signal effect, the core's fitted channel charge under the swing, and
not a missing capacitance. doc/model_bias.rst gives the tables and how the
model's earlier bias (0.66 to 0.96% high) was found and removed.

.. list-table::
   :header-rows: 1

   * - Band
     - tt resonance, model / transistors
     - tt, small signal
     - tt, large signal
     - ss_cold, large signal
   * - 0
     - 5679.9 / 5685.2 MHz
     - -0.093%
     - -0.317%
     - -0.371%
   * - 3
     - 5464.1 / 5467.7 MHz
     - -0.066%
     - -0.262%
     - -0.303%
   * - 7
     - 5203.0 / 5205.6 MHz
     - -0.050%
     - -0.206%
     - -0.230%

The small-signal columns come from ``make model-ac`` and the large-signal
ones from the model bench of CI vco, both on the macro's extraction.

Plots
-----

.. figure:: tuning_tt.png

   Frequency against tune voltage for every band at current code 8, tt,
   1.2 V, 27 C, from the curves run of `make plots` (the macro's
   extraction). The grey band is the 4.84 to 4.90 GHz window and the dashed
   line 4.87 GHz.

.. figure:: startup_tt.png

   Tank voltage after a supply step to 1.14 V at the trimmed codes (band 2,
   current code 0), tt, 27 C, with seeded noise across the tank sized from
   .noise. Each period's lowest and highest value is drawn, so the carrier
   itself is not resolved. From the startup_wave run of `make plots` (the
   macro's extraction): 90% of the settled swing of 0.896 V at 48.6 ns. The
   settled swing is that of the kicked-tank point at the same codes, which
   starts from the settled operating point. Most of the time is the bias
   and the tail settling after the supply step, since the envelope itself
   grows e-fold in about 0.2 ns.

.. figure:: lo_tt.png

   Tank and LO at the trimmed codes (band 2, current code 0), 0.6 V tune,
   tt, 1.2 V, 27 C, over the last five periods of a 50 ns kicked-tank point.
   From the lo_wave run of `make plots` (the macro's extraction): the LO
   reads 0.460 V differential peak at the divider gates and the tank
   0.908 V, at 4853.7 MHz.

Layout
------

Each block is drawn by a short Magic Tcl script on the kit's device
generators (layout/BLOCK.tcl) and passes DRC and LVS in its own
configuration (vco_core's DRC apart, a tool item below). The macro's script
places the five block layouts by their own bounding boxes and pin
positions and wires them with straight segments. The macro passes DRC (the
same tool item apart), LVS and the LEF check in signoff/vco_macro.toml,
and goes into the whole circuit from its capacitance-only extraction. The
pictures come from `make layout-png`.

.. figure:: vco_macro_layout.png

   vco_macro: the core in the middle on the axis, the band bank above it
   against its drains, the buffer above the bank under the tank's metal5
   bars to the coil ports, the DAC under the core and the bias block on
   its side to the left, inside the vdd (outer) and vss rings.

.. figure:: vco_core_layout.png

   vco_core: two mirrored Colpitts halves about the axis, the pair in an
   ABBA row, with the feedback and cross-coupling MIM capacitors and the
   varactor sections.

.. figure:: band_bank_layout.png

   band_bank: the outp half on the left and its mirror image (outn) on the
   right, the MIM units of the three binary-weighted bits with their lvt
   switches across the axis.

.. figure:: current_dac_layout.png

   current_dac: 21 mirror cells in a common-centroid array of three rows of
   seven, point-symmetric about the centre cell so that every bit's
   centroid is the array's centre, with dummies at the row ends and each
   cell's switch above it.

.. figure:: lo_buffer_layout.png

   lo_buffer: the input pair interleaved (ABBA) about the axis, the two
   load resistors side by side above it, symmetric about the axis, and the
   tail mirror below.

.. figure:: bias_layout.png

   bias: the PMOS cascode mirror on top, the NMOS legs and start-up below,
   each reference device beside its copies in the same orientation.

Pending items
-------------

These items are still open:

- The model row reads 0.371% at ss_cold (0.303 to 0.371% over the
  corners, always at band 0 and with the model low) against the design aim
  of 0.3%. Its limit of 1% is met. Three attempts are recorded in
  doc/attempts/model_accuracy.rst.
- The contacts and vias on each band bank unit's RF path add 10.06 ohm by
  the kit's contact figures, twice the aim of 5 ohm, because a 25 um
  switch holds only 42 licons a side. Counted in, the bank alone would lose
  0.128 mS at band 7 and ss_hot instead of 0.114 mS (doc/loss.rst). The
  signed-off figures come from capacitance-only extraction and leave them
  out.
- The stretch row phase_noise misses -110 dBc/Hz at ss_hot (-108.8 dBc/Hz,
  a Leeson-type estimate at the trimmed codes, CI vco) and meets it at the
  other corners. It gates nothing.
- Halving a frequency point's step moves it by up to 0.025% and doubling
  its length by up to 0.057%, against an aim of 0.02% (doc/accuracy.rst).
- Magic's DRC rule licon.16 flags every finger of the kit's varactor in
  vco_core, and the same 180 fingers in vco_macro, as an uncontacted tap.
  This is a tool item: the KLayout deck passes, and the project's own tap
  check (`make taps`) finds every tap of vco_core and vco_macro contacted.

The operating point comes next: the power and each block's current at the
trimmed codes, and what one trim at 27 C holds over temperature.
