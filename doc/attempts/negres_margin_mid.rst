negres_margin_mid at ss_hot and ss_cold
=======================================

The row holds the gross negative conductance across the drains over the
total tank loss, at current code 8 and 0.6 V tune, to 3 or more. With the
ratio of the design review's start-up margin item (gross over total, the
passive loss read with the tail current off), the core as built reads 2.11
at ss_hot and 2.96 at ss_cold, both at band 7, where the bank's switches add
about 0.35 mS to the 0.29 mS of band 0 and the coil's 0.65 mS. Band 0 reads
2.89 at ss_hot. tt reads 3.00 and ff_cold 3.86.

The gross conductance of one half goes as gm(1 - n)(k + n), with n the
capacitive divider C1/(C1 + C2) and k the gate drive through Cc. It can be
raised with gm (a wider pair at the same tail current), with k (a larger
Cc) or with a smaller n, and the loss can be cut with wider bank switches.
Every one of these adds capacitance at the drain or takes tuning from the
varactor, whose share of the tank goes as n squared.

Attempts
--------

Each attempt was a copy of the schematic with the sizes below, run with the
negres bench (`signoff sim signoff/vco.toml negres --corner ss_hot`) and with
a six-point frequency probe at code 8 (bands 0 and 7 at 0.2, 0.6 and 1.0 V,
tt), a scratch bench that is not part of the project. All figures are from
the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Margin, ss_hot (band 7)
     - Band 0 / band 7 at 0.6 V, tt
     - Tuning 0.2 to 1.0 V, band 0 / band 7, tt
   * - as built
     - pair 32 um, Cc 0.15 pF, C1 0.53 pF, C2 0.35 pF
     - 2.11
     - 5107 / 4522 MHz
     - 277 / 206 MHz
   * - 1
     - pair 48 um
     - 2.48
     - not run
     - not run
   * - 2
     - pair 48 um, Cc 0.31 pF, bank switches 12 um
     - 3.25
     - 4796 / 4372 MHz
     - 230 / 182 MHz
   * - 3
     - pair 48 um, Cc 0.31 pF, C1 0.36 pF, C2 0.41 pF
     - 3.28 (ss_cold 4.37, ff_cold 5.35)
     - 5174 / 4599 MHz
     - 175 / 135 MHz

Attempt 2 meets the row but moves the whole band plan down by 6%, so
4.87 GHz falls above band 0 at tt. Moving it back needs smaller fixed
capacitors on the drain side, which was not tried. Attempt 3 moves n down to about
0.38 and centres the plan again, but the varactor's share falls with n
squared. The band bench at tt then stops in the trim: at code 0, band 4 reaches
4899.3 MHz at 0.2 V, short of 4900 MHz, and band 3 does not reach 4840 MHz
at 1.0 V, so no band holds the window (bench log of the band bench at tt,
attempt 3). Two more points between attempts 2 and 3 gave 3.14 (C1 0.34 pF,
C2 0.35 pF, switches as built, tuning 196 / 150 MHz) and 3.35 (the same with
C2 0.43 pF, tuning 164 / 127 MHz).

On the extracted core
---------------------

Once the core was drawn, its parasitics moved the band plan 10% down, and
the core was re-proportioned to bring it back (doc/failures.rst). The first
drawn version (pair 32 um, Cc 0.15 pF, C1 0.26 pF, no fixed C2, 30-finger
sections, 7 nH source coils) read 1.72 at ss_hot and 1.27 for
negres_margin_low. Edited copies of its extracted netlist, run the same way,
gave:

.. list-table::
   :header-rows: 1

   * - Change to the drawn core
     - Margin, ss_hot (band 7)
     - Low-code margin, ss_hot
     - Band 0 / band 7 at 0.6 V, tt
     - Tuning, band 0 / band 7, tt
   * - pair 48 um, Cc 0.26 pF
     - 2.25
     - 1.62
     - 5052 / 4565 MHz
     - 308 / 243 MHz
   * - the same, C1 0.22 pF
     - 2.32
     - 1.69
     - 5140 / 4639 MHz
     - 286 / 230 MHz
   * - the same, C1 0.18 pF, fixed C2 0.07 pF
     - 2.67
     - 1.96
     - 5161 / 4659 MHz
     - 215 / 180 MHz
   * - the same, C1 0.15 pF, fixed C2 0.12 pF
     - 2.88
     - 2.12
     - 5224 / 4703 MHz
     - 167 / 144 MHz

The second line was drawn, since it keeps the most tuning for the band
window at the corners and under mismatch. As drawn and extracted it reads
2.30 at ss_hot and 1.68 for the low code (negres bench, extracted core).
Each step towards 3 took about 30 MHz of tuning a band for 0.2 of margin.

Result
------

Within the present tank (2 x 2.5 nH at Q = 10, three varactor sections a
side and the 3-bit bank), the margin of 3 at band 7 and the band window at
every corner could not be had together. The row stays in signoff/pending
with the figure of the drawn core (2.30 at ss_hot). Band 7 is worst because
the bank's switches add about 0.35 mS there. Wider switches took that down
(attempt 2) at the cost of band range, and they are the next thing to try
together with the present core.

With the low-loss bank
----------------------

The loss table of the negres bench (doc/loss.rst) showed the bank at band 7
losing 0.40 mS at ss_hot, 62% of the coil, and the varactor sections 0.19
mS. The bank was redesigned (lvt switches of 25 um a unit, plates
reverse-biased when off) and redrawn, and the band plan re-centred with a
2.25 nH tank coil. The runs below are the negres bench at ss_hot on the
extracted core and bank, made while designing. Figures marked "edited" come
from copies of the extracted core netlist with the named sizes changed,
before they were drawn.

.. list-table::
   :header-rows: 1

   * - Step
     - Margin, ss_hot (band 7)
     - Gross at code 8
   * - new bank extracted, 2.5 nH, Cc 0.35 pF (edited), 10% more tail
     - 3.12
     - 3.23 mS
   * - the same with the 2.2 nH coil that re-centres the plan
     - 2.87
     - 3.23 mS
   * - Cc 0.46 pF, 10 kohm feeds, smaller buffer pair (edited)
     - 3.06
     - 3.31 mS
   * - as drawn with 10 kohm feeds, 2.25 nH coil
     - 3.13
     - 3.32 mS
   * - as drawn with 5 kohm feeds, which keep the frequency points settled
     - 3.10
     - 3.32 mS

The row is met at every corner, so it has left signoff/pending. The CI
figures are in the README.
