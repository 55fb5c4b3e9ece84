Tank loss and noise
===================

The start-up margin and the phase noise both hang on what the tank loses
across the drains. The negres bench therefore splits the loss by block, and
the pn bench splits the noise current by device group. This page holds both
tables at ss_hot, the worst corner for loss, once for the design as it was
before the low-loss bank and once for the design as it is now.

How the loss is split
---------------------

The negres bench drives the drains with 1 A of AC at 4.87 GHz, tank coil
removed, tail off, 0.6 V tune. In a copy of the netlist every terminal of
every resistor and subcircuit instance gets a zero-volt source, so each
element's absorbed power is the real part of the sum of V times conj(I)
over its terminals (measure/loss.tcl). Each share is that power over the
port voltage squared, so the shares add to the port's Re(Y) when nothing
is missed. The rest is measured like every other group, not taken as the
difference, and the bench fails if coil plus shares is more than 5% off
coil plus the separately measured passive conductance. Inside the core,
lines on a section's own node (the varactor, its block capacitor and its
feed) count as the varactor sections, and the two resistors from the gates
to vbias as the gate feeds. The coil's own loss is its series resistance
seen across the drains.

Loss at ss_hot
--------------

Both runs are ``signoff sim signoff/vco.toml negres --corner ss_hot`` on the
extracted core and bank, the first on the design before this stage (tank
coil 2.5 nH, old bank, Cc 0.26 pF, 3 kohm section feeds), the second on the
design as built (5 kohm feeds), both design runs.

.. list-table:: Loss across the drains, mS, 4.87 GHz, tail off, 0.6 V
   :header-rows: 1

   * - Block
     - Before, band 0
     - Before, band 7
     - Now, band 0
     - Now, band 7
   * - Tank coil
     - 0.647
     - 0.647
     - 0.719
     - 0.719
   * - Band bank
     - 0.017
     - 0.398
     - 0.011
     - 0.114
   * - Varactor sections with their feeds
     - 0.193
     - 0.193
     - 0.152
     - 0.152
   * - Gate feeds
     - 0.013
     - 0.013
     - 0.016
     - 0.016
   * - Buffer input with the divider load
     - 0.022
     - 0.022
     - 0.010
     - 0.010
   * - Source coils
     - 0.049
     - 0.049
     - 0.048
     - 0.048
   * - The rest
     - 0.000
     - -0.002
     - 0.015
     - 0.014
   * - Total
     - 0.940
     - 1.320
     - 0.971
     - 1.072
   * - Shares over total
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - Loaded Q (coil susceptance over total)
     - 6.88
     - 4.90
     - 7.41
     - 6.71

Before the change the bank at band 7 lost 62% as much as the coil, and the
varactor sections were the next largest part. The bank now loses 0.114 mS
at band 7, the sections 0.152 mS with 5 kohm feeds, and the coil more than
before because it is 2.25 nH at the same Q (doc/failures.rst). The rest is
slightly negative in the first run, where the core pair with the tail off
absorbs a few microsiemens less than nothing. We take that to be the kit
model's non-reciprocal capacitances and have not checked it further.

With these losses the core's gross conductance of 3.32 mS at code 8 gives
negres_margin_mid of 3.10 at ss_hot (band 7) against 2.30 before.

On the macro
~~~~~~~~~~~~

With the blocks drawn into one macro the tank coil is 2.265 nH (doc/failures.rst),
and the tail is turned off by opening the macro's tail pin from the source
coils' common point, which keeps its DC through 1 Gohm. Before the macro
the DAC's mirror gates went to ground instead; on the same netlist that
method read the passive loss at band 0 about 3 uS lower (0.2531 against
0.2562 mS, a design run), because the DAC still leaked about 9 nA into the
sources. The final CI run of the negres bench at ss_hot, on the macro's
extraction:

.. list-table:: Loss across the drains on the macro, mS, 4.87 GHz, tail off, 0.6 V, ss_hot
   :header-rows: 1

   * - Block
     - Band 0
     - Band 7
   * - Tank coil
     - 0.714
     - 0.714
   * - Band bank
     - 0.011
     - 0.114
   * - Varactor sections
     - 0.148
     - 0.148
   * - Gate feeds
     - 0.016
     - 0.016
   * - LO buffer
     - 0.013
     - 0.013
   * - Source coils
     - 0.046
     - 0.046
   * - Rest
     - 0.015
     - 0.014
   * - Total
     - 0.964
     - 1.065
   * - Loaded Q
     - 7.41
     - 6.70

The core's gross conductance of 3.38 mS at code 8 gives negres_margin_mid
of 3.17 at band 7.

Contacts on the bank's RF path
------------------------------

Capacitance-only extraction leaves out contact and via resistance. Each
unit's path runs from outp through the MIM's top contacts, the bottom
plate, via2, via1, mcon and the switch's licons, and the same back to
outn. The cuts were counted from the drawing by layout/contact_count.py,
and are the same for every unit and both sides.

.. list-table:: Cuts a side of one unit, with the kit's figures
   :header-rows: 1

   * - Cut
     - Count
     - Ohm each
     - Ohm a side
   * - licon on the switch's n diffusion
     - 42
     - 185
     - 4.40
   * - mcon
     - 42
     - 9.3
     - 0.22
   * - via1
     - 18
     - 4.5
     - 0.25
   * - via2
     - 56
     - 3.41
     - 0.06
   * - MIM top contact
     - 49
     - 4.5
     - 0.09
   * - Total
     -
     -
     - 5.03

A unit adds 10.06 ohm, twice the 5 ohm that the plan allowed. The licons
are nearly all of it, and with one contact column on each 2.5 um stripe a
25 um switch can't hold more. Added to the extracted bank as series
resistors (a scratch deck of the band_bank_step bench, not part of the
project), they raise the bank's loss at band 7 from 0.114 to 0.128 mS at
ss_hot and from 0.051 to 0.062 mS at tt, Q 25.4 and 45.4. The 0.12 mS
figure is therefore met on the netlist that is signed off but not with the
contacts counted. The item stands in signoff/pending.

Noise shares at ss_hot
----------------------

The pn bench runs .noise across the drains at the trimmed codes, and
ngspice lists each device's part. The bench groups them by instance and
fails if they do not add to 100% within 1%. The first run is
``signoff sim signoff/vco.toml pn --corner ss_hot`` on the design before
this stage, the second the final CI run of the same bench. The loaded Q of
the first run was taken as 1/(omega L) over the loss, about 1% above the
susceptance form used now.

.. list-table:: Share of the noise current across the drains, %
   :header-rows: 1

   * - Group
     - Before (band 1, code 0)
     - Now (band 1, code 0)
   * - Core pair
     - 71.4
     - 72.6
   * - Tank coil
     - 21.7
     - 22.8
   * - Source coils
     - 2.0
     - 2.0
   * - Varactor sections with their feeds
     - 2.2
     - 0.6
   * - Band bank
     - 2.1
     - 0.7
   * - Gate feeds
     - 0.5
     - 0.5
   * - Buffer and the rest
     - 0.1
     - 0.7
   * - Estimate, dBc/Hz at 1 MHz
     - -106.8
     - -108.6
   * - Loaded Q at the trimmed codes
     - 6.59
     - 7.32

The core pair and the tank coil make 95% of the noise in both runs, so the
lower bank loss helps the estimate mainly through the swing and the loaded
Q. Note that the kit's varactor writes its series resistance as a
voltage-dependent expression, which ngspice treats as noiseless. The
varactor share is therefore the feeds' alone, and the estimate is a few
tenths of a dB optimistic.

Phase noise at every corner
---------------------------

The final CI run of the pn bench gives, at the trimmed codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed band, code
     - Loaded Q
     - Estimate at 1 MHz
   * - tt
     - 3, 0
     - 7.74
     - -110.2 dBc/Hz
   * - ss_hot
     - 1, 0
     - 7.32
     - -108.6 dBc/Hz
   * - ss_cold
     - 2, 0
     - 7.61
     - -111.0 dBc/Hz
   * - ff_cold
     - 6, 0
     - 8.33
     - -111.3 dBc/Hz

The stretch row's -110 dBc/Hz is met everywhere but at ss_hot. The CI run
before this stage read -110.3 to -106.8 dBc/Hz.

CPU per point
-------------

Each bench prints its CPU per point (bench_cpu_seconds over sim_points).
In CI the band bench took 7.8 s a point over the four corners, against
7.7 s in the CI run of the design before this stage, so the larger Cc, the
longer section feeds and the redrawn bank cost no CPU worth counting. The
README gives the table for every bench. A point costs less on an idle
machine (6.4 s for the old design at tt, run alone), so only runs under the
same load compare.
