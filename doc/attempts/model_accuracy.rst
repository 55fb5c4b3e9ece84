The model row against the 0.3% design aim
=========================================

The model row's limit is 1%. The design aims at 0.3% or less at every
corner and band code, so that the model can stand in for the transistors in
records and in the radio team's system runs. Stage 4 ended at 0.54 to
0.96%, high at every band.

Each attempt below was run with the model bench and the model_ac bench
(``signoff sim signoff/vco.toml model --corner tt``, ``--corner ss_hot``
and the same for model_ac) on the design as it stood. doc/model_bias.rst
has the tables.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lever and why
     - Worst row figure, tt / ss_hot
   * - 1
     - The loads in shunt form. The small-signal comparison showed the bias
       to be linear, and a differential probe showed the model unbalanced,
       with one side's buffer capacitance missing from the matrix
     - 0.468% / not run (model now low)
   * - 2
     - The buffer's input capacitance under the swing, fitted from a sweep of
       the buffer alone. The large-signal error was 0.3% larger than the
       small-signal one, and the buffer alone showed 1.6 fF a side less under
       a 1.6 V swing
     - 0.306% / 0.319% with the other blocks as schematics; 0.314% / 0.328%
       with every block extracted
   * - 3
     - The core's transcapacitances. Block removal placed the remaining
       linear 1.2 fF a side in the core's own characterisation, and the
       averaging of its non-reciprocal residual into capacitors accounted
       for most of it. The small-signal error fell from 0.19 to 0.11%, but
       the row did not move, so the rest is large-signal in the core
     - 0.319% / 0.326%

The attempts were judged at tt and ss_hot. The final CI run, after the
buffer's loads were lengthened (doc/failures.rst), read the row at every
corner with every block extracted: 0.319% at tt, 0.327% at ss_hot, 0.383%
at ss_cold and 0.312% at ff_cold, always at band 0 and always model low.
Bands 3 to 7 lie under 0.3% at tt, ss_hot and ff_cold, and bands 5 to 7 at
ss_cold. The row stays met at 1%, and the 0.3% aim stands in
signoff/pending with these figures.

What the analysis points to next is the core's channel charge under the
swing: the model's transistor takes a charge fitted over a grid of
operating points, and the swing drives it through cut-off and triode each
cycle. A fit weighted by where the swing spends its time, or a charge taken
from a large-signal characterisation of the core alone, is the lever for a
fourth attempt; it was not run.
