Frequency accuracy of the kicked-tank points
============================================

Every frequency point of the benches starts from a kicked tank, settles for
10 ns and takes the mean period of 20 rising zero crossings of v(outp, outn)
with a 1 ps maximum step (trapezoidal integration). The step was checked by
running one point again at half the step.

.. list-table::
   :header-rows: 1

   * - Point
     - 1 ps step
     - 0.5 ps step
     - Shift
   * - tt, band 4, current code 8, 0.6 V tune
     - 4797.8 MHz
     - 4798.1 MHz
     - 0.0058%

The shift is well inside the 0.02% that the frequency figures need, so the
benches keep the 1 ps step. The figures come from the schematic, from
`make accuracy` (the accuracy bench of signoff/vco.toml at tt). A 2 ps step
moved an earlier version of the same point by 0.023%, which is why the step
was not made coarser.
