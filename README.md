# Hybrid balanced LC VCO, 4.87 GHz, SKY130

A 4.87 GHz LC VCO hard macro on sky130A for the LO of a 2.4 GHz radio. The
buffer drives a divide-by-two outside the macro. It runs from a 1.2 V LDO
(1.14 to 1.26 V) over -40 to 125 C, with a 3-bit band code and a 4-bit
current code that a tester trims for each chip.

The core is a hybrid balanced VCO: two common-gate Colpitts halves whose
sources return through inductor current sources to a common tail, with each
gate cross-coupled to the opposite drain through a MIM capacitor. The tuning
varactor is merged into the source-side feedback capacitor (C2) of each half,
as three MIM-coupled sections biased 0.25 V apart. The idea and the
negative-resistance analysis come from "Hybrid Balanced VCO Suitable for
Sub-1V Supply Voltage Operation" (M.-Y. Jeon and K.-T. Kim, Section II).

```
                 vdd
                  |
          tank_coil (2 x 2.5 nH, centre tap at vdd, Q = 10)
           |                      |
   outp ---+---- band_bank -------+--- outn      band0..2
           |                      |
           +------ vco_core ------+               vtune, vbias, vvar0..2
           |   M1, M2 (lvt), C1,  |
           |   C2 + varactors, Cc |
         srcp                   srcn
           |                      |
      source_coil (10 nH)    source_coil
           +---------+------------+
                     | tail
                current_dac  (6 + code) x 0.2 mA  cur0..3, vbn
                     |
                    vss

   outp, outn -> lo_buffer -> lop, lon -> divider input
   iref (20 uA) -> bias -> vbias, vbn, vbuf, vvar0..2
```

## Results

RESULTS_TABLE

## Blocks

| Block | File | Ports |
|---|---|---|
| vco | cells/vco.spice | vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon |
| vco_core | cells/vco_core.spice | outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss |
| band_bank | cells/band_bank.spice | outp outn band0 band1 band2 vdd vss |
| current_dac | cells/current_dac.spice | tail vbn cur0 cur1 cur2 cur3 vdd vss |
| lo_buffer | cells/lo_buffer.spice | inp inn lop lon vbuf vdd vss |
| bias | cells/bias.spice | iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd vss |
| tank_coil | cells/tank_coil.spice | outp outn vdd |
| source_coil | cells/source_coil.spice | a b |

Band code up adds capacitance and lowers the frequency. Tune voltage up
lowers the frequency too, because the varactor gates sit on vtune and their
wells on the section nodes. The trim procedure (trim/trim.tcl) and the
negative-resistance measurement (measure/negres.tcl) are product code with
their own unit tests.

## Use

    make test     # unit tests, then signoff run on every configuration in signoff/
    make run      # the LO bench at typical: LO swing and lock voltage

`make accuracy` runs the step check of a frequency point (doc/accuracy.rst).

## Tools

- ngspice 45, with the sky130A PDK under $PDK_ROOT
- tclsh 8.6 with tcllib (tcltest)
- `signoff`, the sign-off command that judges the benches against the
  specification's limits. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on signoff/pending.

.ci/run installs tcl and tcllib from Debian when they are missing, prints
signoff/pending and calls `make test`.

## CPU record

CPU_TABLE
