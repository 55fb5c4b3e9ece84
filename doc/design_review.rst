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
     - 2.5 nH a side. Varactor fingers at the shortest length (Q 5 to 8 at
       tt). n = C1/(C1+C2) near 1/2, with the gate drive k near 0.8 from a
       0.15 pF Cc. The negres bench reads the net negative conductance
       across the drains with the tank coil taken out and every other load in
       place, so every loss but the coil's is already subtracted, and holds
       it against the coil's own loss.
     - negres bench at every corner: codes 0, 8 and 15, tune 0.2, 0.6 and
       1.0 V, bands 0 and 7. Rows negres_margin_mid (3 or more at code 8,
       0.6 V) and negres_margin_low (1.5 or more at code 0, the lowest code
       the trim can pick, worst tune). The comparison of the start-up
       envelope with negres is not yet made (second stage).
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
     - The MIM share of the tank is set by the 2.5 nH coil, and the bank
       spans 5.17 to 4.57 GHz at tt, code 8 and 0.6 V (+6.2% to -6.2%,
       schematic, CI run), 5.01 to 4.37 GHz at ss_hot and 5.29 to 4.75 GHz
       at ff_cold. Units are
       3.1 um squares, below the plan's 5 um rule (see item R2-1).
     - band bench at ss_hot, ss_cold and ff_cold on the schematic. The
       extracted bank and the model record that moves the grid by a step:
       not yet (second and third stages).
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
     - Every capacitance is to come from block simulations at the same
       corner.
     - not yet (third stage); the model row is pending.
   * - DR6
     - Planted faults aimed at rows they can't fail.
     - serious
     - The varactor fault is aimed at the band rows and the band1/band2 swap
       at the model row.
     - The trim fault is in place and caught by the trim tests. The circuit
       and layout faults: not yet, listed as pending.
   * - DR7
     - CPU time and frequency accuracy of the trim searches.
     - serious
     - Kicked points of 15 ns, one ngspice process per batch of points,
       partial band tables, bisection of the current code, 1 ps step.
     - Halving the step to 0.5 ps moved a frequency point by 0.006%
       (doc/accuracy.rst). Points and times of each bench are recorded in the
       README: a trim takes 32 to 36 points and the whole run 975, both over
       the budget, in 30 minutes on 8 cores.
   * - DR8
     - Phase-noise estimate with the bare coil Q.
     - minor
     - The pn bench takes the noise current across the drains from .noise of
       the whole circuit and the tank capacitance from the coil, so no Q is
       assumed. It does not print a loaded Q yet.
     - pn bench at every corner (stretch row, an estimate).
   * - R2-1
     - Band steps of 60 MHz can't be made from MIM units of 5 um or more:
       one unit is about 50 fF, about 180 MHz a step.
     - serious
     - Units of 3.1 um (21 fF a side when on, about 16 fF of step with the
       switch's off capacitance). Steps are 72 to 97 MHz at tt (code 8,
       0.6 V), so the chosen band needs up to about 80 MHz on each side of
       its lock point. The chosen bands tune 67 to 155 MHz on each side of
       0.6 V over the corners (schematic, CI run).
     - band bench at every corner (both sides of 0.6 V printed). Mismatch
       of the small units: swing_mismatch at ss_hot draws it; a band row
       under mismatch is not yet run.
