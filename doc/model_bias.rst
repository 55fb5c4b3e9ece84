Why the model read high
=======================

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

Where the model stands
----------------------

With the loads in shunt form, the buffer's swing and every block extracted
(``signoff sim signoff/vco.toml model_ac --corner tt``; the model row from
``signoff sim signoff/vco.toml model --corner tt`` and ``--corner ss_hot``):

.. list-table::
   :header-rows: 1

   * - Band
     - tt resonance, model / transistors
     - tt, small signal
     - tt, model row
     - ss_hot, model row
   * - 0
     - 5726.9 / 5737.5 MHz
     - -0.186%
     - -0.314%
     - -0.328%
   * - 1
     - 5653.0 / 5662.5 MHz
     - -0.168%
     - -0.293%
     - -0.304%
   * - 2
     - 5575.3 / 5584.9 MHz
     - -0.172%
     - -0.288%
     - -0.298%
   * - 3
     - 5506.9 / 5515.6 MHz
     - -0.158%
     - -0.265%
     - -0.274%
   * - 4
     - 5432.7 / 5441.7 MHz
     - -0.165%
     - -0.263%
     - -0.267%
   * - 5
     - 5368.2 / 5376.4 MHz
     - -0.153%
     - -0.243%
     - -0.243%
   * - 6
     - 5301.3 / 5309.2 MHz
     - -0.149%
     - -0.229%
     - -0.228%
   * - 7
     - 5241.1 / 5248.5 MHz
     - -0.140%
     - -0.211%
     - -0.206%

The model now reads low, by 0.21 to 0.33% in the row, against 0.66 to
0.96% high before. About half of it is linear, a constant 1.2 fF a side.
Taking blocks out of both netlists at band 3, tt, in scratch decks that are
not part of the project, places it. The buffer moves the resonance by
99.1 MHz in the model and 98.3 MHz in the transistors. Without the bank
the resonance reads 6453.3 MHz in the model and 6465.6 MHz in the
transistors, so the error stays where it was. With the tank coil, bank and buffer
all removed, the rest across the drains (core, source coils, tail and top
level wires) reads 94.17 fF in the model against 93.49 fF in the
transistors at 4.87 GHz. So the linear excess is in the core's own
characterisation, which should be exact at the operating point by
construction. It has not been found. The other half grows with the swing
and falls from band 0 to band 7. The attempts are in
doc/attempts/model_accuracy.rst.
