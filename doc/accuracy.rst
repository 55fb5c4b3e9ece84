Frequency accuracy of the kicked-tank points
============================================

Every frequency point of the benches starts from a tank kicked with 100 ps
of 1 mA, runs 50 ns at a fixed 7 ps step (trapezoidal integration), and
takes the mean period of the last ten rising zero crossings of
v(outp, outn). The trapezoidal rule turns a tank of frequency f into one of
atan(pi f h)/(pi h) at step h, so the measured frequency is taken back
through tan(), which removes about 0.38% at 7 ps. The swing is half the
peak-to-peak over the same ten periods; with about 29 samples a period it
reads at most 0.6% low.

The point is 50 ns long because of the frequency, not the amplitude. The
amplitude settles to 1% within 2 to 14 ns of the kick, but the oscillation's
rectified charge lifts the varactor wells (vx) and their ladder taps by
about 0.1 V, and they return over about 40 ns. At ss_cold, band 4, code 8,
the frequency in ten-period windows starting at 10, 18, 26, 34 and 42 ns
read 4747.0, 4734.0, 4728.4, 4725.9 and 4724.7 MHz, and 4723.7 MHz from
66 ns on (a 4 ps run on the extracted core made while choosing the length).
A 26 ns point was 0.12% off there.

Check
-----

The accuracy bench (`make accuracy` for tt, or `signoff sim signoff/vco.toml
accuracy --corner C`) runs band 4 at 0.6 V and current codes 0 and 8 three
ways: as the benches do, at half the step, and at twice the length. It also
reports when the amplitude stays within 1% of its final value, in 2 ns
windows. The figures below are from one run at each corner, on the whole
circuit with the core and bank extracted from their layouts.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Amplitude settled
     - Point (7 ps, 50 ns)
     - Half step
     - Double length
     - Step shift
     - Length shift
   * - tt, 0
     - 12 ns
     - 4735.8 MHz
     - 4736.4 MHz
     - 4735.6 MHz
     - 0.011%
     - 0.004%
   * - tt, 8
     - 2 ns
     - 4764.6 MHz
     - 4764.7 MHz
     - 4764.4 MHz
     - 0.001%
     - 0.004%
   * - ss_hot, 0
     - 12 ns
     - 4630.4 MHz
     - 4630.8 MHz
     - 4630.2 MHz
     - 0.008%
     - 0.005%
   * - ss_hot, 8
     - 6 ns
     - 4687.3 MHz
     - 4687.7 MHz
     - 4686.8 MHz
     - 0.009%
     - 0.010%
   * - ss_cold, 0
     - 14 ns
     - 4653.1 MHz
     - 4653.6 MHz
     - 4652.8 MHz
     - 0.011%
     - 0.006%
   * - ss_cold, 8
     - 4 ns
     - 4723.9 MHz
     - 4724.3 MHz
     - 4723.3 MHz
     - 0.009%
     - 0.014%
   * - ff_cold, 0
     - 8 ns
     - 4866.6 MHz
     - 4867.1 MHz
     - 4866.5 MHz
     - 0.011%
     - 0.002%
   * - ff_cold, 8
     - 2 ns
     - 4806.7 MHz
     - 4806.1 MHz
     - 4806.5 MHz
     - 0.013%
     - 0.004%

The amplitude settles slowest at ss_cold and code 0. There, and at every
other corner, halving the step and doubling the length each move the
frequency by less than 0.02% (at most 0.013% and 0.014%). An 8 ps step with
48 ns points moved it by up to 0.014% and 0.018% in the same check, so we
kept the margin of 7 ps.
