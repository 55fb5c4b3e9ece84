Why the model reads high
========================

The Verilog-A model reads 0.66 to 0.96% above the transistors at 0.6 V tune
and current code 8 in CI, at every band and corner, and the error falls from
band 0 to band 7. That is the pattern of a fixed capacitance missing from
the model. The model_ac bench (benches/model_ac.tcl, `make model-ac` for
tt) tells a missing linear capacitance from a large-signal effect by
comparing the small-signal resonance across the drains, tail on and tank
coil in place, for the model and for the whole circuit, beside the
large-signal frequencies that the model bench compares.

Small signal against large signal
---------------------------------

Error is the model less the transistors. The runs are
``signoff sim signoff/vco.toml model_ac --corner tt`` and
``--corner ss_hot``, on the extracted core and bank (design runs, about
110 s of CPU a corner). With the tail on, the small-signal resonance lies
at 5.3 to 5.8 GHz, well above the oscillation, so the sweep runs from 4.4
to 6.6 GHz in 2 MHz steps.

.. list-table::
   :header-rows: 1

   * - Band
     - tt resonance, model / transistors
     - tt, small signal
     - tt, large signal
     - ss_hot, small signal
     - ss_hot, large signal
   * - 0
     - 5825.2 / 5771.6 MHz
     - 0.929%
     - 0.786%
     - 1.035%
     - 0.956%
   * - 1
     - 5747.6 / 5695.3 MHz
     - 0.917%
     - 0.780%
     - 1.015%
     - 0.940%
   * - 2
     - 5666.2 / 5616.6 MHz
     - 0.883%
     - 0.753%
     - 0.973%
     - 0.904%
   * - 3
     - 5594.4 / 5546.2 MHz
     - 0.870%
     - 0.750%
     - 0.954%
     - 0.888%
   * - 4
     - 5516.8 / 5471.2 MHz
     - 0.834%
     - 0.720%
     - 0.913%
     - 0.853%
   * - 5
     - 5449.3 / 5405.0 MHz
     - 0.821%
     - 0.713%
     - 0.895%
     - 0.837%
   * - 6
     - 5379.6 / 5336.8 MHz
     - 0.801%
     - 0.705%
     - 0.870%
     - 0.817%
   * - 7
     - 5316.8 / 5275.3 MHz
     - 0.787%
     - 0.690%
     - 0.851%
     - 0.799%

The small-signal error is already as large as the large-signal one, and a
little larger, so the bias is linear and not an effect of the swing. Taken
through the coil, it is a constant 6.3 fF a side at tt and 7.9 fF at
ss_hot, at every band.

Where it is missing
-------------------

At 4.87 GHz, band 3, tt, the capacitance across the drains was split by
taking blocks out one at a time from both netlists (scratch decks, not part
of the project). The bank (67.0 fF) and the top-level wires (3.0 fF) agree.
The buffer reads 4.0 fF in the model against 5.7 fF in the transistors,
and the rest (core, DAC, source coils, bias) 88.4 against 90.5 fF.

The buffer's parameters reproduce its own block simulation exactly, yet
inside the model they deliver less. The model turns out not to be balanced:
driving outp alone gives 18.6 - j85.5 ohm and outn alone 20.1 - j89.0 ohm,
and with the probe across the drains its common-mode voltage is about 4% of
the differential one, against 0.1% in the transistors. A capacitance to
ground therefore counts in part only, and the split above is not reliable
for the model's side. Zeroing one model parameter at a time (c_c,
c_channel, c_block, l_source, c_tail and others) does not remove the
imbalance. The next step is to find it in model/vco_tank.va; neither the
model nor its characterisation has been changed yet, and the model row
still reads up to 0.956% against its 1% limit.
