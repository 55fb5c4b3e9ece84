# Hybrid balanced LC VCO, 4.87 GHz, SKY130

vco_macro is a 4.87 GHz LC VCO hard macro on sky130A for the LO of a
2.4 GHz radio, 226.9 by 281.2 um (0.064 mm2) without its coils. Its buffer
drives a divide-by-two outside the macro. It runs from a 1.2 V LDO (1.14 to
1.26 V) over -40 to 125 C, with a 3-bit band code and a 4-bit current code
that a tester trims for each chip. The tank coil and the two source coils
sit outside the macro on its top and bottom edges; the kit has no inductor,
so they are lumped models here (Q = 10).

An integrator takes four views: the GDS with its pins (make layout writes
build/layout/vco_macro.gds), the LEF abstract (build/lef/vco_macro.lef,
written by Magic from the same run), the SPICE netlist (cells/vco_macro.spice,
and our extraction build/extracted/vco_macro.hier.spice) with the xschem
symbol cells/vco_macro.sym, and the Verilog-A model of the tank
(model/vco_tank.va). The pin map is in the datasheet.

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
          tank_coil (2 x 2.265 nH, centre tap at vdd, Q = 10)       outside
           |                      |
+========= outp ================= outn =========== top edge ==============+
|          |                      |                lop, lon, vdd, vss     |
|  outp ---+---- band_bank -------+--- outn        band0..2 (right edge)  |
|          |                      |                                       |
|          +------ vco_core ------+                vtune (right edge)     |
|          |   M1, M2 (lvt), C1,  |                                       |
|          |   C2 + varactors, Cc |                bias <- iref 20 uA     |
|        srcp                   srcn               (left edge)            |
|          |                      |   current_dac (6 + code) x 0.22 mA    |
|          |                      |        |      cur0..3 (bottom edge)   |
+========= srcp ================= srcn === tail ======= bottom edge =======+
           |                      |        |
      source_coil (7 nH)     source_coil   |                        outside
           +----------+-----------+--------+

   outp, outn -> lo_buffer -> lop, lon -> divider input
   bias -> vbias, vbn, vbuf, vvar0..2
```

Inside the macro the core sits on the vertical axis with the band bank
against its drains and the buffer above the bank, tapping the tank
symmetrically; the DAC is under the tail and the bias block lies on its side
to the left. vdd and vss run as rings, vss open under the tank's ports
(doc/vco_macro_layout.png).

## Results

The datasheet (doc/datasheet.rst) is written for the radio's designers: pins
and the macro's pin map, operating conditions, the trim procedure, results
with their runs, the macro's wiring, and plots. doc/records.rst holds the
long records on the Verilog-A model, and doc/loss.rst the tank's loss and
noise split by block.

Figures from `signoff run` of CI (.ci/run on a clean clone). The whole
circuit (signoff/vco.toml) is the drawn macro, extracted with capacitance
only: each of its five blocks as extracted with its fingers merged, and the
macro's top with the assembly's own wiring (make extracted), so signoff
judges every row on the extracted layout. The tank and source coils are
lumped models outside the macro, as the kit has no inductor. Each trimmed
bench runs the trim search itself at its own corner and sample. The Source
column says what each figure comes from.

| Row | Limit | Worst | Where | Range over corners | Status | Source |
|---|---|---|---|---|---|---|
| band_low, chosen band's lowest frequency | 4840 MHz max | 4823.6 MHz | ff_cold | 4755.5 to 4823.6 | met | extracted macro |
| band_high, chosen band's highest frequency | 4900 MHz min | 4949.0 MHz | ss_cold | 4949.0 to 4987.4 | met | extracted macro |
| startup, 90% of the settled swing after a supply step at 1.14 V, with iref already flowing | 100 ns max | 59.1 ns | ss_cold | 40.8 to 59.1 | met | extracted macro |
| swing, tank, trimmed code, ss_hot | 0.6 V min | 0.777 V | ss_hot | | met | extracted macro |
| swing_mismatch, 8 fixed-seed samples | 0.6 V min | 0.688 V | ss_hot sample 4 | 0.688 to 0.831 | met | extracted macro |
| pushing, 1.14 to 1.26 V | 200 MHz/V max | 87.4 MHz/V | ss_cold | 40.5 to 87.4 | met | extracted macro |
| power, code 8, whole macro from the supply | 7 mW max | 6.24 mW | tt | | met | extracted macro |
| lo_swing, LO at the divider gates | 0.3 V min | 0.438 V | ff_cold | 0.438 to 0.483 | met | extracted macro |
| lo_lock, tune voltage at 4.87 GHz | 0.4 to 0.8 V | 0.544 V | tt | | met | extracted macro |
| model, Verilog-A model against transistors, every band code at 0.6 V | 1% max | 0.371% | ss_cold | 0.303 to 0.371 | met (model low; aim 0.3% pending) | model against extracted macro |
| phase_noise (stretch), estimate from .noise | -110 dBc/Hz max | -108.8 dBc/Hz | ss_hot | -111.4 to -108.8 | missed at ss_hot, stretch | extracted macro, estimate |
| negres_margin_mid, code 8, 0.6 V | 3 min | 3.17 | ss_hot | 3.17 to 5.00 | met | extracted macro |
| negres_margin_low, code 0, worst tune | 1.5 min | 2.42 | ss_hot | 2.42 to 3.49 | met | extracted macro |
| startup_growth_ratio, envelope growth over negres | 0.67 to 1.5 | 0.961 | tt | 0.961 to 1.007 | met | extracted macro |
| macro_lo (vco_macro alone), LO at the divider gates, band 3, code 0, 0.6 V | 0.3 V min | 0.432 V | ss_hot | 0.432 to 0.457 | met | extracted macro |
| gross_negres (vco_core alone), code-8 tail | 2.8 mS min | 3.28 mS | ss_hot | 3.28 to 3.98 | met | extracted core |
| binary_step (band_bank alone), bits 1 and 2 over 2 and 4 times bit 0 | 0.95 to 1.15 | 1.032 | ss_hot | 1.032 to 1.045 | met | extracted bank |
| step_error (current_dac alone), largest step error over codes 0 to 15, 10 samples a corner | 0.5 step max | 0.071 | ff_cold sample 1 | 0.020 to 0.071 | met | extracted DAC |
| lo_buffer_swing (lo_buffer alone), 0.6 V peak input at 4.87 GHz | 0.33 V min | 0.338 V | ff_hot_low | 0.338 to 0.411 | met | extracted buffer |
| dac_reference (bias alone), vbn leg from 20 uA | 95 to 125 uA | 112.6 uA | ss_hot | 111.3 to 112.6 | met | extracted bias block |

The first eleven rows are the specification's, the rest the project's
own. The whole-circuit rows (the first fourteen) run on signoff/vco.toml at
tt, ss_hot, ss_cold and ff_cold where the specification gives no corner.
The macro's own row and each block's row run on their own configurations
(signoff/vco_macro.toml, signoff/BLOCK.toml) at tt, ss_hot and ff_cold, the
buffer's also at ff_hot_low, the crossing where it first missed
(doc/crossings.rst). macro_lo holds the macro, with its coils, to the
divider's 0.3 V at the codes the trim picks at tt; it runs without a trim
search, one kicked point a corner. The power figure is the whole macro from
the supply, bias block included, so it bounds the core plus buffer power
from above. The negres margins are the gross negative conductance across
the drains over the total tank loss (tank coil taken out, every other load
in place, small-signal AC at 4.87 GHz, the passive loss read with the
macro's tail pin opened from the source coils). The loss split by block is
in doc/loss.rst. In the same CI run the bank alone loses 0.114 mS at band 7
and ss_hot, and the loaded Q across the drains is 6.70 at ss_hot, band 7,
and 7.41 or more at the bands the trim picks. The start-up row takes the
settled swing from the kicked-tank point at the trimmed codes; the startup
bench also prints when the tail current reaches 90% of its final value
after the supply step (43.3 to 53.0 ns), which is most of the start-up
time. startup_growth_ratio compares the small-signal envelope after a 1 mV
kick with (gross - loss)/(2 C) from negres. The phase noise is a
Leeson-type estimate: the noise current across the drains comes from
.noise at the operating point, and ngspice has no periodic noise analysis.
The model row's figure is the size of the error; the model reads low at
every band and corner (doc/model_bias.rst). A varactor section's simulated
mismatch is that of a single finger, about 5.5 times too large, because its
30 fingers are one instance with m.

The macro (signoff/vco_macro.toml) passes LVS, the LEF check and its row,
and catches its planted slip (the lop label on lon's line) in LVS. Its
assembly adds 8.27 fF to outp and 8.24 fF to outn beyond the blocks' own
wiring, against 10 fF a side and a match within 0.5 fF (datasheet, Macro
wiring). The verdicts are SIGNOFF PASS for vco, band_bank, current_dac,
lo_buffer and bias, and SIGNOFF OPEN for vco_core and vco_macro (Magic's
licon.16 on the kit's varactor, a tool item). The contacts on the bank's
RF path, which capacitance-only extraction leaves out, stand in
signoff/pending. The drawn blocks and the macro are shown in
doc/BLOCK_layout.png and doc/vco_macro_layout.png.

## Blocks

| Block | File | Ports | Drawn | Own configuration |
|---|---|---|---|---|
| vco | cells/vco.spice | vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon | never: the macro and its three lumped coils, for the benches | signoff/vco.toml |
| vco_macro | cells/vco_macro.spice | vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon outp outn srcp srcn tail | layout/vco_macro.tcl, from the five block layouts | signoff/vco_macro.toml |
| vco_core | cells/vco_core.spice | outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 vss | layout/vco_core.tcl | signoff/vco_core.toml |
| band_bank | cells/band_bank.spice | outp outn band0 band1 band2 vdd vss | layout/band_bank.tcl | signoff/band_bank.toml |
| current_dac | cells/current_dac.spice | tail vbn cur0 cur1 cur2 cur3 vdd vss | layout/current_dac.tcl | signoff/current_dac.toml |
| lo_buffer | cells/lo_buffer.spice | inp inn lop lon vbuf vdd vss | layout/lo_buffer.tcl | signoff/lo_buffer.toml |
| bias | cells/bias.spice | iref vbias vbn vbuf vvar0 vvar1 vvar2 vdd vss | layout/bias.tcl | signoff/bias.toml |
| tank_coil | cells/tank_coil.spice | outp outn vdd | lumped model, no kit inductor | |
| source_coil | cells/source_coil.spice | a b | lumped model, no kit inductor | |

Band code up adds capacitance and lowers the frequency. Tune voltage up
lowers the frequency too, because the varactor gates sit on vtune and their
wells on the section nodes. The trim procedure (trim/procedure.tcl, fed by the search in trim/search.tcl) and the
negative-resistance measurement (measure/negres.tcl), the loss split
(measure/loss.tcl) and the envelope fit (measure/envelope.tcl) are product
code with their own unit tests.

## Use

On a fresh machine with the tools below in place, `.ci/run` installs what
the flow needs from Debian (tcl, tcllib, make, patch, rsync) and checks that
ngspice, magic, netgen, openvaf, xschem, klayout's Python module and
`signoff` are present. Then:

    make test     # unit tests, layouts, extraction, then signoff run on every configuration in signoff/
    make run      # the LO bench at typical: LO swing and lock voltage

`make layout` builds the five drawn blocks in build/layout from their Magic
scripts (layout/BLOCK.tcl) and then the macro with its LEF
(layout/vco_macro.tcl, build/lef/vco_macro.lef). `make extracted` extracts
each block with its fingers merged, and the macro hierarchically: Magic's
flat extraction (layout/flat_macro.toml) less the blocks' own gives the
top's wiring (views/hier_macro.tcl, which prints it net by net). `make
pin-map` writes the datasheet's pin map from the LEF (views/pin_map.tcl,
doc/vco_macro_pins.rst, which signoff checks against a fresh one), and
`make layout-png` draws doc/BLOCK_layout.png for each block and the macro.
`make model` compiles the Verilog-A model (model/vco_tank.va) with OpenVAF.
`make accuracy` runs the step and length check of the frequency points
(doc/accuracy.rst), `make model-ac` the model's small-signal comparison
(doc/model_bias.rst), `make crossings` runs the crossings of the ranges
(doc/crossings.rst), `make records` the long records on the model
(doc/records.rst), and `make plots` the datasheet's plots, which installs
gnuplot-nox when it is missing. These five run outside CI, and so does
`make licon16-case`, the smallest case of the licon.16 tool row in
signoff/pending: one finger of the kit's varactor alone, where Magic's full
rules flag licon.16 and the KLayout deck does not.

## Tools

- ngspice 45, with the sky130A PDK under $PDK_ROOT
- Magic 8.3 and netgen, which `signoff` drives for DRC, LVS and extraction
- OpenVAF, which compiles the Verilog-A model for ngspice (OSDI)
- KLayout's Python module ($PYTHON_EXE) for the layout pictures and the tap
  check
- tclsh 8.6 with tcllib (tcltest)
- xschem, which netlists the macro's symbol in its unit test
- `signoff`, the sign-off command that judges the benches against the
  specification's limits. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on signoff/pending.

## CPU record

From the final CI run (.ci/run on a clean clone, empty HOME). Each bench
prints its own CPU seconds (bench_cpu_seconds, its own and its ngspice
runs' user and system time from the kernel) and its CPU per point. A point
is one kicked-tank transient of 50 ns at 7 ps, one 80 ns supply-step or
5 ns kick transient in startup, or one AC or noise solution in negres and
pn; the model bench counts its transistor points only. A trim search took
11 to 16 points (every trimmed bench, four corners and the swing row's
samples). The last column is the CI run of the previous stage, with the
five blocks joined in a netlist.

| Bench | Runs | Points | CPU | Longest run | CPU a point | Previous stage |
|---|---|---|---|---|---|---|
| band | 4 | 71 | 707 s | 205 s | 10.0 s | 6.9 s |
| startup | 4 | 73 | 737 s | 230 s | 10.1 s | 6.9 s |
| swing (with 8 mismatch samples) | 9 | 124 | 1149 s | 154 s | 9.3 s | 6.4 s |
| pushing | 4 | 63 | 616 s | 202 s | 9.8 s | 6.1 s |
| power | 1 | 7 | 78 s | 78 s | 11.2 s | 6.4 s |
| lo | 4 | 55 | 573 s | 180 s | 10.4 s | 6.1 s |
| negres | 4 | 104 | 66 s | 18 s | 0.6 s | 0.4 s |
| pn | 4 | 61 | 517 s | 153 s | 8.5 s | 5.0 s |
| model | 4 | 32 | 414 s | 111 s | 12.9 s | 7.2 s |
| fault varactor_to_vss (negres, every corner) | 4 | 104 | 60 s | 16 s | 0.6 s | 0.3 s |
| fault band_swap (model, every corner) | 4 | 32 | 347 s | 101 s | 10.8 s | 6.1 s |
| benches and faults | 46 | 726 | 5265 s | | | |

The whole of .ci/run (Debian check, unit tests, layouts with the macro and
its LEF, extraction, the model's compilation, the seven configurations with
their faults) took 5,606 s of user and system CPU (5,525 s user, 81 s
system) and 17.2 minutes of wall time on 8 cores, within the
architecture's budget of 6,000 s. On a 2-core machine that is about
50 minutes, inside the 120-minute limit. The macro's own configuration
(drc, lvs, pex, lef, its row and its fault) took about 70 s of wall time
(its reports' check times).

The CPU of one design moves by about a fifth between runs on this machine.
The two CI runs before the final one, on the same layouts and netlists,
gave the same 726 points and the same figures in 4,948 s and 6,004 s
(8.4 and 11.3 s a point on the band bench, against 10.0 s here); the
6,004 s run was 4 s over the budget. After it only documents changed; the
4,948 s run came before the bias and macro scripts were rewritten into
fewer lines, with identical GDS and extraction. The same point deck (band 3, code 8, 0.6 V,
tt) ran in 17 to 21 s with the previous stage's netlist and with the
macro's, and the previous stage's power bench took 9.3 s a point where its
own CI run took 6.4 s, so the netlist costs what it did. The first CI run
of this stage, before the trim started its current step at the DAC's
floor and predicted the bands from the macro's plan, took 6,854 s for 840
points. Those two changes saved about 4 points a trim and took the run to
726 points; every row figure stayed the same but the swing rows' last
digit (0.776 to 0.777 V, 0.830 to 0.831 V).
