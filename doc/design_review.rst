Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Every finding below was worked as a concrete
case. The table keeps the failing case, its severity, the fix and the run
that covers it. "Not yet" names the stage that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Start-up margin counted against the coil alone. With 1.5 nH a side,
       varactor Q near 2 and the other loads, the lowest trimmed codes had a
       margin near 1.
     - serious
     - 2.5 nH a side, then 2.25 nH (item R4-8), now 2.265 nH (item R5-1). Varactor fingers at the
       shortest length (Q 5 to 8 at tt). A 48 um pair, C1 of 0.22 pF
       against the sections, so n is small, and the gate drive k near 0.88
       from a 0.46 pF Cc (0.26 pF until item R4-2). The negres bench
       reads the gross negative conductance across the drains over the
       total tank loss (item R3-3).
     - negres bench at every corner: codes 0, 8 and 15, tune 0.2, 0.6 and
       1.0 V, bands 0 and 7. Rows negres_margin_mid (3 or more at code 8,
       0.6 V) and negres_margin_low (1.5 or more at code 0, the lowest code
       the trim can pick, worst tune), both met at every corner since the
       low-loss bank (item R4-2). The start-up envelope is compared with
       negres by the startup bench (item R4-9).
   * - DR2
     - Tuning curve lopsided about 0.6 V at the process corners, because the
       varactor's C-V moves by about 0.11 V at ss and ff.
     - serious
     - Three varactor sections a side, each coupled to the source through a
       MIM block capacitor and biased from its own tap (vvar0 to vvar2,
       0.25 V apart), so the sum of their curves is near linear over 0.2 to
       1.0 V.
     - band bench at every corner prints both sides of 0.6 V on the chosen
       band and its neighbours at 0.2 and 1.0 V. Model tuning curves: not
       yet (third stage).
   * - DR3
     - Band coverage short at cap high and cap low, since MIM edge and area
       both move.
     - serious
     - The MIM share of the tank is set by the coil (2.5 nH then, 2.265 nH now). With the core
       and bank extracted, the bank spans 5.06 to 4.58 GHz at tt, code 8 and
       0.6 V, 5.08 to 4.51 GHz at ss_cold and 5.06 to 4.65 GHz at ff_cold,
       and band 0 reaches 5.19 GHz at 0.2 V at ss_cold and band 7 4.57 GHz
       at 1.0 V at ff_cold (runs made while re-centring the extracted
       core). Units are 3.1 um squares, below the plan's 5 um rule (see item
       R2-1).
     - band bench at every corner on the extracted core. The model record
       that moves the grid by a step: not yet (third stage).
   * - DR4
     - Band chosen at code 8 while the chip runs at the trimmed code, and
       swing judged at 0.6 V only.
     - serious
     - The trim runs band, current, band again at the trimmed code, and
       current again once if the band changed. Swing is taken at the two
       tune voltages of 4.84 and 4.90 GHz on the chosen band, and the lower
       counts.
     - trim tests (lopsided and code-dependent tables); swing bench at
       ss_hot at both window voltages; every trimmed bench runs the whole
       sequence.
   * - DR5
     - Model parameters leave out the fixed capacitors and device
       capacitances.
     - serious
     - The model bench takes every parameter from block simulations at the
       same corner: the bias block, the coils, the current DAC, the extracted
       core without coils (admittance matrix, drain current grid and charge
       fit), the bank per code and the buffer with its load. Nothing comes
       from the whole circuit. Stage 5 found the model's 0.66 to 0.96% high
       reading to be linear (small-signal resonance against the whole
       circuit) and removed it: the loads in shunt form, the buffer's
       capacitance under the swing, and the core's transcapacitances
       (doc/model_bias.rst).
     - model row at every corner: 0.303 to 0.371% in the final CI run on
       the macro, model low, so the row is met and so is the review's aim of 0.5%; the
       design's 0.3% aim stands in signoff/pending after three recorded
       attempts. The band-swap fault (item DR6).
   * - DR6
     - Planted faults aimed at rows they can't fail.
     - serious
     - The varactor fault is aimed at the band rows and the band1/band2 swap
       at the model row.
     - The trim fault is caught by the trim tests, the varactor fault by
       negres_margin_mid (item R3-6), the Cc fault by lvs of vco_core and the band
       swap by the model row. At tt the swap read 1.90% on band 2, 1.88%,
       2.42% and 2.35% on bands 3 to 5, and left bands 0, 1, 6 and 7 at
       their clean error (the fault's model run on a patched copy, final CI
       run); it is caught at every corner, at 2.02 to 2.92%.
   * - DR7
     - CPU time and frequency accuracy of the trim searches.
     - serious
     - Kicked points of 50 ns at a 7 ps step with the trapezoidal warp taken
       out, one ngspice process per batch of points, and the reduced search
       of item R3-1.
     - doc/accuracy.rst (step and length at every corner); the README's CPU
       table from the CI run.
   * - DR8
     - Phase-noise estimate with the bare coil Q.
     - minor
     - The pn bench takes the noise current across the drains from .noise of
       the whole circuit and the tank capacitance from the coil, so no Q is
       assumed. It prints the loaded Q from the passive loss with the tail
       off.
     - pn bench at every corner (stretch row, an estimate).
   * - R2-1
     - Band steps of 60 MHz can't be made from MIM units of 5 um or more:
       one unit is about 50 fF, about 180 MHz a step.
     - serious
     - Units of 3.1 um (21 fF a side when on, about 16 fF of step with the
       switch's off capacitance). With the low-loss bank and every block
       extracted the steps are 51.4 MHz at tt (code 8, 0.6 V, curves run of
       make plots), and the chosen band reaches 47.0 to 119.6 MHz on each side
       of its lock point (band bench, final CI run).
     - band bench at every corner (both sides of 0.6 V printed). Mismatch
       of the small units: swing_mismatch at ss_hot draws it, and the
       crossings run the band bench under 8 fixed-seed samples at ss_cold
       (doc/crossings.rst).
   * - R3-1
     - A run cost 11,830 s of CPU on the schematic alone, about 100 minutes
       on a 2-core machine before the drawn core, the model and the fault
       reruns. A trim took 32 to 36 points.
     - serious
     - A reduced trim search (one point gives frequency and swing, the
       band step measures the predicted band and its neighbour), 12 to 19
       points a trim. Points of 50 ns at a 7 ps step with the trapezoidal
       warp taken out. The extracted fingers are merged back into m before
       simulation. On the macro the current step starts at the DAC's floor:
       11 to 16 points a trim. The last three CI runs of .ci/run took
       4,948 s, 6,004 s and, in the final one, 5,606 s of CPU on the same
       design and points (the machine's spread), against a budget of
       6,000 s.
     - The README's CPU table from the CI run. doc/accuracy.rst: step and
       length check at the corner that settles slowest (accuracy bench).
   * - R3-2
     - The pn estimate was taken at band 3 and code 8, where the chip never
       runs, and read 4 dB better than at the trimmed codes.
     - serious
     - The pn bench trims first, estimates at the trimmed codes, and prints
       the loaded Q and the codes beside the estimate.
     - pn bench at every corner (stretch row, printed as it falls).
   * - R3-3
     - The margin rows held net conductance over the coil's loss, not the
       gross conductance over the total loss of DR1.
     - serious
     - The negres bench reads the passive loss with the tail off (the DAC's
       mirror gates on vss) and prints gross over total. With that ratio the
       core missed 3 at code 8 at ss_hot and ss_cold. A wider pair, a larger
       Cc and a smaller C1 raised it, but not to 3 without losing the band
       window (doc/attempts), so negres_margin_mid stays pending.
     - negres bench at every corner, rows negres_margin_mid and
       negres_margin_low.
   * - R3-4
     - The trim accepted a current code from swings taken at a window that
       had since moved. The mock chip had both signs wrong.
     - serious
     - At the trimmed code the trim measures the chosen band and its
       neighbour on the side of the shift, the tune ends only if the choice
       changes, and the window swings again whenever the window moves (an
       end that moved less than 20 mV keeps its swing).
       The mock chip falls with tune voltage and rises about 7 MHz a code.
     - trim tests, with a case where the shift crosses a tie and one where
       the moved window fails a code that passed before.
   * - R3-5
     - A section written with the model's vm can't pass LVS, since netgen
       adds the widths of the drawn fingers.
     - serious
     - Each section is the kit's cap_var_lvt with m (now 30), which LVS
       reads as that many fingers, in one model evaluation. Its simulated
       mismatch is a single finger's, because the copies share one draw.
     - lvs of signoff/vco_core.toml.
   * - R3-6
     - Tying one section's tune pin to vss leaves the band rows met, so the
       planted varactor fault was not caught.
     - serious
     - The fault puts the varactor's gate on vss inside the section cell
       (schematic and drawing alike, so the layout still matches), which
       stops all six sections. It was aimed at lo_lock, and now at
       negres_margin_mid (item R4-4).
     - Fault varactor_to_vss of signoff/vco.toml. The lo bench on a
       patched copy now stops with "no band locks inside 0.2 to 1.0 V"
       (item R4-4), so the fault is aimed at negres_margin_mid, which reads
       2.91 at ss_hot with it against 3.10 without (negres bench on a
       patched copy, at each corner).
   * - R3-7
     - Cc had its top plate on the drain, against the layout plan.
     - minor
     - Cc's gate is its first pin (top plate) in the schematic and drawing.
     - lvs of signoff/vco_core.toml.
   * - R4-1
     - A 'tool:' row said that the drawn blocks could only go in through the
       unchecked netlist key.
     - serious
     - vco_core and band_bank go into the whole circuit through their layout
       and extracted keys (the merged extraction), which signoff checks
       against the schematic and Magic's capacitance before it simulates.
       The row is gone.
     - Every bench of signoff/vco.toml in the CI run.
   * - R4-2
     - negres_margin_mid read 2.30 at ss_hot, held back by a bank of Q 7 at
       band 7 whose switch none of the attempts had changed.
     - serious
     - The low-loss bank (item R4-8), Cc of 0.46 pF and 5 kohm section
       feeds, with the loss split by block (doc/loss.rst). The margin at
       ss_hot, band 7, is 3.17 on the macro (3.10 before the 2.265 nH coil)
       and the bank alone 0.114 mS.
     - negres bench at every corner, with its loss table; band_bank_step
       prints the bank's loss and Q at band 7 (0.114 mS and Q 28.6 at
       ss_hot in CI).
   * - R4-3
     - The startup bench took the final swing while the envelope still
       rose, so t90 read a few ns early.
     - minor
     - The final swing is the swing of the kicked-tank point at the trimmed
       codes and 0.6 V, which starts from the settled operating point and
       runs 50 ns; the trim has usually measured it already, so it costs
       nothing. The bench prints the supply-step run's own swing at its end
       and the ratio of the two.
     - startup bench at every corner (final_swing_v, end_over_final).
   * - R4-4
     - The varactor fault's lo run printed a lock voltage of -20,542 V.
     - minor
     - The lo bench fails with the message that no band locks inside 0.2
       to 1.0 V, and prints no figure, when the trim rejects the chip or
       the lock lies outside the range. A bench that stops is no catch for
       a fault, so the varactor fault now aims at negres_margin_mid.
     - Fault varactor_to_vss of signoff/vco.toml (its lo run on a patched
       copy stopped with that message).
   * - R4-5
     - The model's number reader took 1a for 1 F.
     - minor
     - ::spice::number in lib/spice.tcl reads every SPICE scale, a to t and
       mil, and fails on anything else.
     - tests/spice.test, with unknown suffixes and garbled values.
   * - R4-6
     - The R3-1 row gave points of 26 ns at 4 ps.
     - minor
     - The row says what is built (50 ns at 7 ps).
     - This table.
   * - R4-7
     - The stage-4 loss budget did not add up to the margin it promised.
     - serious
     - The margin was taken from the measured table: bank 0.114 mS, coil
       0.719 mS (2.25 nH), sections 0.152 mS, and the gross conductance
       raised to 3.32 mS at code 8 by Cc rather than by tail current, which
       bought 2% for 10%.
     - negres bench at every corner; power bench at tt (6.2 mW).
   * - R4-8
     - Reverse bias does not make a wider switch free; the larger bank moves
       every band down.
     - serious
     - lvt switches of 25 um a unit, plates at vdd through the complement
       when off. As extracted the all-off capacitance rose from 28 to 53 fF
       at ss_hot, twice the plan, which put band 0 290 MHz low. The plan was
       re-centred with the tank coil (2.25 nH a half) and the trim's search
       walks further where the code shift and the lopsided tuning at ff_cold
       call for it (doc/failures.rst).
     - band bench at every corner; the crossings' band run at ss_cold under
       8 samples (doc/crossings.rst).
   * - R4-9
     - The envelope check can't be read from the supply step.
     - serious
     - A 5 ns transient at 7 ps from the settled operating point at the
       trimmed codes, kicked by about 1 mV, with the growth rate fitted to
       the half-cycle peaks between 3 and 100 mV (measure/envelope.tcl),
       against (gross - loss)/(2 C) from negres at the same codes.
     - startup bench at every corner, with the ratio held to 0.67 to 1.5 by
       the project's row startup_growth_ratio (a [[goal]] bounds only the
       run's row and cell figures, so it could not take a bench figure).
       0.961 to 1.007 in the final CI run, on the macro. The
       bench also prints when the tail current reaches 90% of its final
       value after the supply step: 43.3 to 53.0 ns, against a start-up of
       40.8 to 59.1 ns, so the start-up row is the bias and tail settling.
   * - R4-10
     - Capacitance-only extraction hides the switch's contacts.
     - serious
     - Every source and drain stripe contacted over its width, via arrays
       at each level. The count gives 10.06 ohm a unit, over the 5 ohm aim,
       and 0.128 mS for the bank at ss_hot with them (doc/loss.rst).
     - layout/contact_count.py on the drawing; pending row
       band_bank_contacts.
   * - R4-11
     - No CPU room for the larger bank, and a redundant pull-down network.
     - minor
     - Resistors to the complement alone (three inverters in the bank).
       Every bench prints its CPU per point.
     - The README's CPU table from the CI run; doc/loss.rst gives the CPU
       per point before and after.
   * - R5-1
     - The IP was not yet one macro. The tank nets between the blocks were
       an estimate of 6 fF a side, while 10 fF a side more moves every band
       down one band step, and the slow corners picked band 1.
     - serious
     - vco_macro drawn by layout/vco_macro.tcl from the five block layouts,
       with the coil ports on its edges, a LEF from Magic, an xschem symbol
       and a pin map. The tank nets carry 8.27 and 8.24 fF of the
       assembly's own wiring (budget 10 fF, 0.03 fF apart; make extracted
       in the CI run). With the real
       wiring 4.87 GHz fell between two bands at ss_hot and at the top of
       its band at ff_cold, so the tank coil went from 2.25 to 2.265 nH.
     - signoff/vco_macro.toml (drc, lvs, pex, lef, the macro_lo row and the
       macro_pin_label fault); every whole-circuit row on the macro's
       extraction at every corner (signoff/vco.toml).
   * - R5-2
     - The chip never runs where the power row measures it: the trim picks
       current code 0, where the buffer, varactor ladder and bias take
       about 60% of the 3.96 mW.
     - serious
     - Not yet (stage 7): power and block currents from the lo bench's
       trimmed run at every corner, a smaller ladder and buffer current.
     - Not yet.
   * - R5-3
     - Device voltages are not checked. At code 15 and ff_cold the core
       pair reaches 1.98 V VGS and 1.97 V VDG, over the kit's 1.95 V.
     - serious
     - Not yet (stage 7): a device_voltage row at the trimmed codes and the
       highest safe code a corner in the datasheet.
     - Not yet. The datasheet's current-code row warns against code 15 at
       ff_cold: 2.02 to 2.17 V VGS on the extracted macro (three kicked
       points, benches/vco_macro_lo.sp at code 15).
   * - R5-4
     - The datasheet had the current code's effect on frequency backwards.
     - minor
     - The sentence now says what the runs show. The review's run read
       4841 MHz at code 0 and 4826 MHz at code 8 at tt on band 3; on the
       macro, with its wiring and the 2.265 nH coil, the same point reads
       4803 MHz at code 0 and 4787 MHz at code 8 (one kicked point a code).
     - doc/datasheet.rst, Trim.
   * - R5-5
     - With the macro as the only cell and a flat extraction, the model's
       block decks, the loss split, the noise shares and the bias_ramp deck
       lose their blocks, and band_swap edits a line that no longer exists.
     - serious
     - The macro's own extraction is hierarchical (views/hier_macro.tcl):
       each block's merged extraction, and the macro's top with the
       assembly's wiring, found as Magic's flat extraction of the macro less
       the blocks' own. Wiring into a block's inner nodes goes to vss (about
       1 fF on each tank net). The model takes its wire capacitances from
       the macro's top. band_swap patches cells/vco_macro.spice and
       layout/vco_macro.tcl together and is built by make extracted.
     - The model row at every corner and band_swap on it; the loss groups
       add up to the port's own conductance in the negres bench;
       tests/hier.test.
   * - R5-6
     - "Tail off" stopped turning the tail off once the DAC moved into the
       macro, and nothing failed: the passive loss at ss_hot would have
       read about -2.2 mS.
     - serious
     - The passive runs open the macro's tail pin from the source coils'
       common point, which keeps its DC through 1 Gohm, and raise an error
       when the edit finds no Xmacro line, no tail port or a tail that
       reaches no coil.
     - negres and startup at every corner; tests/bench.test.
   * - R5-7
     - A second mode's current code moves the band.
     - serious
     - Deferred with the low-noise mode: it is the same trim run again with
       its own swing target, band included, capped by the device-voltage
       row.
     - Not yet.
   * - R5-8
     - Trimming once at 27 C can hide what the per-corner trims of CI show.
     - serious
     - Not yet (stage 7): a record that trims each process at 27 C and runs
       the same codes hot and cold at both supply ends.
     - Not yet.
   * - R5-9
     - Stages 6 and 7 together overrun the CPU budget.
     - serious
     - The macro's configuration runs one kicked point a corner. Stage 7
       takes its power, currents and device voltages from the lo bench's
       own trimmed run.
     - The README's CPU record from the CI run.
