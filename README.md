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
      source_coil (7 nH)     source_coil
           +---------+------------+
                     | tail
                current_dac  (6 + code) x 0.2 mA  cur0..3, vbn
                     |
                    vss

   outp, outn -> lo_buffer -> lop, lon -> divider input
   iref (20 uA) -> bias -> vbias, vbn, vbuf, vvar0..2
```

## Results

Figures from the whole `signoff run signoff/vco.toml` of CI (.ci/run on a
clean clone, 30 minutes on 8 cores). Every figure comes from the schematic:
no block is drawn yet, so the rows that the specification asks on the
extracted core are met on the schematic only (signoff/pending). Each
trimmed bench runs the trim search itself at its own corner and sample.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| band_low, chosen band's lowest frequency | 4840 MHz max | 4768.8 MHz | ss_cold | 4704.3 to 4768.8 | met, schematic |
| band_high, chosen band's highest frequency | 4900 MHz min | 4939.9 MHz | ss_hot | 4939.9 to 5000.7 | met, schematic |
| startup, 90% of final swing after a supply step at 1.14 V | 100 ns max | 27.1 ns | ss_cold | 23.6 to 27.1 | met, schematic |
| swing, tank, trimmed code, ss_hot | 0.6 V min | 0.645 V | ss_hot | | met, schematic |
| swing_mismatch, 8 fixed-seed samples | 0.6 V min | 0.612 V | ss_hot sample 1 | 0.612 to 0.673 | met, schematic |
| pushing, 1.14 to 1.26 V | 200 MHz/V max | 79.8 MHz/V | ss_cold | 46.8 to 79.8 | met, schematic |
| power, code 8, whole macro from the supply | 7 mW max | 5.43 mW | tt | | met, schematic |
| lo_swing, LO at the divider gates | 0.3 V min | 0.446 V | ff_cold | 0.446 to 0.523 | met, schematic |
| lo_lock, tune voltage at 4.87 GHz | 0.4 to 0.8 V | 0.479 V | tt | | met, schematic |
| model, model against transistors | 1% max | | | | not built (pending) |
| phase_noise (stretch), estimate from .noise | -110 dBc/Hz max | -111.6 dBc/Hz | ss_hot | -115.5 to -111.6 | met, schematic, estimate |
| negres_margin_mid, code 8, 0.6 V | 3 min | 3.25 | ss_hot | 3.25 to 5.16 | met, schematic |
| negres_margin_low, code 0, worst tune | 1.5 min | 2.09 | ss_hot | 2.09 to 3.56 | met, schematic |

The power figure is the whole macro from the supply, bias block included,
so it bounds the core plus buffer power from above. The negres margins are
the net negative conductance across the drains (tank coil taken out, every
other load in place, small-signal AC at 4.87 GHz) over the tank coil's own
loss (0.647 mS differential). The phase noise is a Leeson-type estimate: the
noise current across the drains comes from .noise at the operating point,
and ngspice has no periodic noise analysis. The verdict of the run is
SIGNOFF OPEN, with the model row as the open item.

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

On a fresh machine with the tools below in place, `.ci/run` installs what
the flow needs from Debian (tcl, tcllib, make, patch, rsync) and checks that
ngspice, magic, netgen, klayout's Python module and `signoff` are present.
Then:

    make test     # unit tests, layouts, extraction, then signoff run on every configuration in signoff/
    make run      # the LO bench at typical: LO swing and lock voltage

`make layout` builds the drawn blocks in build/layout from their Magic
scripts, `make extracted` extracts them for the whole circuit, and
`make layout-png` draws doc/vco_core_layout.png and doc/band_bank_layout.png.
`make accuracy` runs the step and length check of the frequency points
(doc/accuracy.rst), and `make crossings` runs the crossings of the ranges
outside CI (doc/crossings.rst).

## Tools

- ngspice 45, with the sky130A PDK under $PDK_ROOT
- Magic 8.3 and netgen, which `signoff` drives for DRC, LVS and extraction
- KLayout's Python module ($PYTHON_EXE) for the layout pictures and the tap
  check
- tclsh 8.6 with tcllib (tcltest)
- `signoff`, the sign-off command that judges the benches against the
  specification's limits. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on signoff/pending.

## CPU record

Counted in the CI run above (one ngspice process per batch of points, one
thread each, eight benches at a time). A point is one kicked-tank transient
of 15 ns, or one AC or noise solution in negres and pn.

| Bench | Runs | Points | CPU time | Longest run |
|---|---|---|---|---|
| band | 4 | 160 | 2174 s | 582 s |
| startup | 4 | 132 (plus one 120 ns start-up transient a run) | 2165 s | 582 s |
| swing (with 8 mismatch samples) | 9 | 306 | 3797 s | 428 s |
| pushing | 4 | 144 | 1705 s | 468 s |
| power | 1 | 13 | 151 s | 151 s |
| lo | 4 | 144 | 1755 s | 477 s |
| negres | 4 | 72 | 31 s | 9 s |
| pn | 4 | 4 | 51 s | 14 s |
| whole run | 34 | 975 | 11830 s | 30 min wall |

The budget was 20 points a trim and 900 points a whole sign-off. Both are
missed: a full trim search takes 32 to 36 points, because every band step
measures all eight bands at 0.6 V and the band step runs twice at two
current codes, and the whole run takes 975 points. The wall time (30
minutes) meets the CI aim.
