Frequency accuracy of the kicked-tank points
============================================

The runs on this page were made on the five blocks before they were drawn
into one macro, with the tank's wiring between them estimated at 6 fF a
side and a 2.25 nH tank coil. They have not been run again on the macro,
whose points keep the same step and length.

Every frequency point of the benches starts from a tank kicked with 100 ps
of 1 mA, runs 50 ns at a fixed 7 ps step (trapezoidal integration), and
takes the mean period of the last ten rising zero crossings of
v(outp, outn). The trapezoidal rule turns a tank of frequency f into one of
atan(pi f h)/(pi h) at step h, so the measured frequency is taken back
through tan(), which removes about 0.38% at 7 ps. The swing is half the
peak-to-peak over the same ten periods; with about 29 samples a period it
reads at most 0.6% low.

The point is 50 ns long because of the frequency, not the amplitude. The
amplitude settles to 1% within 2 to 10 ns of the kick (table below), but the oscillation's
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
circuit with every block extracted from its layout.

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
     - 6 ns
     - 4780.9 MHz
     - 4781.4 MHz
     - 4779.4 MHz
     - 0.010%
     - 0.032%
   * - tt, 8
     - 2 ns
     - 4772.8 MHz
     - 4772.7 MHz
     - 4771.4 MHz
     - 0.003%
     - 0.029%
   * - ss_hot, 0
     - 10 ns
     - 4657.8 MHz
     - 4658.1 MHz
     - 4656.2 MHz
     - 0.007%
     - 0.034%
   * - ss_hot, 8
     - 8 ns
     - 4691.3 MHz
     - 4691.4 MHz
     - 4689.3 MHz
     - 0.002%
     - 0.041%
   * - ss_cold, 0
     - 8 ns
     - 4691.1 MHz
     - 4691.5 MHz
     - 4689.0 MHz
     - 0.009%
     - 0.044%
   * - ss_cold, 8
     - 4 ns
     - 4729.8 MHz
     - 4729.8 MHz
     - 4727.1 MHz
     - 0.001%
     - 0.057%
   * - ff_cold, 0
     - 4 ns
     - 4912.4 MHz
     - 4912.7 MHz
     - 4911.7 MHz
     - 0.007%
     - 0.013%
   * - ff_cold, 8
     - 2 ns
     - 4818.7 MHz
     - 4817.5 MHz
     - 4818.0 MHz
     - 0.025%
     - 0.015%

The figures above are from one run at each corner with every block
extracted from its layout (``signoff sim signoff/vco.toml accuracy --corner
C``, design runs on the design of the final CI run). The amplitude settles
slowest at ss_hot and code 0. Halving the step moves a frequency by at most
0.025% (ff_cold, code 8) and doubling the length by at most 0.057%
(ss_cold, code 8), so the 50 ns points read up to 2.7 MHz high against
fully settled ones, the same as with only the core and bank drawn (0.024%
and 0.056%). The design before the low-loss bank held both under 0.02% (0.013% and
0.014%). Part of the change is the section feeds: with 3 kohm feeds the
same check read 0.030% and 0.024% at ss_cold and ff_cold, and with
10 kohm feeds 0.157%, because the sections' DC returns with the feed's
time constant after the kick. The 5 kohm feeds keep 0.03 mS of the tank's
loss off and stay within about 3 MHz, a tenth of the band window's
margin in CI. The aim of 0.02% is missed and stands in signoff/pending.
