Why the model read high
=======================

The runs on this page were made on the five blocks before they were drawn
into one macro, with the tank's wiring between them estimated at 6 fF a
side. They have not been run again on the macro, except the model_ac
bench at tt, which reads the small-signal error at 0.05 to 0.09% there
(datasheet, "The model against the transistors"); the model row itself is
run on the macro in CI (README).

Until stage 5 the Verilog-A model read 0.66 to 0.96% above the transistors
at 0.6 V tune and current code 8, at every band and corner, and the error
fell from band 0 to band 7. The model_ac bench (benches/model_ac.tcl,
`make model-ac` for tt) tells a missing linear capacitance from a
large-signal effect. It compares the small-signal resonance across the
drains, tail on and tank coil in place, for the model and for the whole
circuit, beside the large-signal frequencies that the model bench compares.
With the tail on, the small-signal resonance lies at 5.2 to 5.8 GHz, well
above the oscillation, so the sweep runs from 4.4 to 6.6 GHz in 2 MHz steps.

Error is the model less the transistors, in percent of the transistors.

The model was unbalanced
------------------------

Before the fix, on the extracted core and bank with the other blocks as
schematics (``signoff sim signoff/vco.toml model_ac --corner tt`` and
``--corner ss_hot``, stage-4 design), the small-signal error was as large as
the large-signal one.

.. list-table::
   :header-rows: 1

   * - Band
     - tt, small signal
     - tt, large signal
     - ss_hot, small signal
     - ss_hot, large signal
   * - 0
     - +0.929%
     - +0.786%
     - +1.035%
     - +0.956%
   * - 3
     - +0.870%
     - +0.750%
     - +0.954%
     - +0.888%
   * - 7
     - +0.787%
     - +0.690%
     - +0.851%
     - +0.799%

So the bias was linear. Driving one tank node of the model at a time gave
18.6 - j85.5 ohm at outp and 20.1 - j89.0 ohm at outn, and a differential
probe left about 3% of common mode, against 0.1% in the transistors. With
every other part of the model zeroed, the buffer's capacitance to ground
alone reproduced it: the outp side had it and the outn side did not, and
swapping the order of the two statements moved the loss to the other side.
The buffer and bank loads were series r and c branches on internal nodes
(bufferp, buffern, bankp and so on). Removing the varactor, gate or bank
branches made the imbalance vanish as well, so the fault lies in how these
internal branches reach the matrix, not in the equations. The same model
written with two loads alone in a small module stayed balanced, which is
why no smaller case is given.

The loads are now written in shunt form, a conductance and a capacitance
from each tank node that give the fitted series branch's admittance at
4.87 GHz exactly (f_test, set by the characterisation), and the internal
load nodes are gone. The common mode under a differential probe is now
5e-17 of the differential voltage.

The buffer under the swing
--------------------------

With the model balanced it read about 0.45% low. The bank is linear under
the swing (its capacitance at 0.8 V peak a side is within 0.1 fF of the
small-signal value at bands 0 and 7). The buffer is not. Its pair switches
over most of each cycle, and its input capacitance a side falls from
11.3 fF at rest to about 8.6 fF once the pair is fully steered, so the
model, which took the buffer at its operating point, carried about 1.6 fF a
side too much under a 1.6 V differential swing. The characterisation now
holds the buffer at 17 differential voltages from 0 to 1.6 V, averages the
two polarities and fits the drop with a flat-topped step (height
c_buffer_swing, half width u_buffer, edge w_buffer). The model puts the
matching charge across the tank. The fit is within 0.05 fF.

The core's transcapacitances
----------------------------

With the buffer handled, the small-signal error was still a constant
1.2 fF a side, model high. Taking blocks out of both netlists at band 3,
tt, in scratch decks that are not part of the project, placed it. The
buffer moves the resonance by 99.1 MHz in the model and 98.3 MHz in the
transistors. Without the bank the resonance reads 6453.3 MHz in the model
and 6465.6 MHz in the transistors, so the error stays where it was. With
the tank coil, bank and buffer all removed, the rest across the drains
(core, source coils, tail and top-level wires) reads 94.17 fF in the model
against 93.49 fF in the transistors at 4.87 GHz.

The characterisation takes the core's fixed capacitances from its measured
admittance matrix less the fitted transistor's own part. That residual is
not reciprocal, because the fitted channel charge does not share BSIM's
transcapacitances (drain to gate 17.4 fF against gate to drain 15.8 fF,
source to drain 271.1 fF against drain to source 268.5 fF, at tt). Each
pair was averaged into one capacitor. Reducing the measured matrix with
the source coils and tail, once as measured and once with the averaged
pairs, gives 90.21 and 90.68 fF across the drains, so the averaging alone
accounts for 0.47 of the 0.68 fF. The model now keeps the non-reciprocal
part as a transcapacitance of each pair (t_gd, t_gs, t_ds).

Where the model stands
----------------------

With the loads in shunt form, the buffer's swing, the transcapacitances and
every block extracted. The small-signal columns are from
``signoff sim signoff/vco.toml model_ac --corner tt`` (``make model-ac``),
and the large-signal ones from the model bench of the final CI run, at
every corner. The model bench prints the size of the error; the model is
low at every band and corner.

.. list-table::
   :header-rows: 1

   * - Band
     - tt resonance, model / transistors
     - tt, small signal
     - tt, large signal
     - ss_hot, large signal
     - ss_cold, large signal
     - ff_cold, large signal
   * - 0
     - 5730.9 / 5737.1 MHz
     - -0.107%
     - -0.319%
     - -0.327%
     - -0.383%
     - -0.312%
   * - 1
     - 5657.0 / 5662.0 MHz
     - -0.089%
     - -0.295%
     - -0.303%
     - -0.353%
     - -0.293%
   * - 2
     - 5579.4 / 5584.5 MHz
     - -0.093%
     - -0.299%
     - -0.296%
     - -0.343%
     - -0.295%
   * - 3
     - 5510.9 / 5515.2 MHz
     - -0.079%
     - -0.267%
     - -0.272%
     - -0.315%
     - -0.285%
   * - 4
     - 5436.6 / 5441.3 MHz
     - -0.086%
     - -0.263%
     - -0.265%
     - -0.309%
     - -0.283%
   * - 5
     - 5372.0 / 5376.0 MHz
     - -0.074%
     - -0.246%
     - -0.238%
     - -0.284%
     - -0.269%
   * - 6
     - 5305.2 / 5308.9 MHz
     - -0.070%
     - -0.234%
     - -0.223%
     - -0.264%
     - -0.262%
   * - 7
     - 5244.9 / 5248.1 MHz
     - -0.061%
     - -0.214%
     - -0.202%
     - -0.242%
     - -0.249%

The small-signal error fell from 0.14 to 0.19% to 0.06 to 0.11%, but the
large-signal one did not move, so what is left is large-signal and lies in
the core. The model's transistor carries a fitted channel charge (1.36 fF
rms over the fit's grid) that the swing drives through cut-off and triode
every cycle, and it reads 0.2 to 0.38% low over the bands and corners. The attempts are
in doc/attempts/model_accuracy.rst, and the 0.3% aim stands in
signoff/pending.
