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
          tank_coil (2 x 2.25 nH, centre tap at vdd, Q = 10)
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
                current_dac  (6 + code) x 0.22 mA  cur0..3, vbn
                     |
                    vss

   outp, outn -> lo_buffer -> lop, lon -> divider input
   iref (20 uA) -> bias -> vbias, vbn, vbuf, vvar0..2
```

## Results

The datasheet (doc/datasheet.rst) is written for the radio's designers: pins,
operating conditions, the trim procedure, results with their runs, and
plots. doc/records.rst holds the long records on the Verilog-A model, and
doc/loss.rst the tank's loss and noise split by block.

Figures from `signoff run` of CI (.ci/run on a clean clone). In the whole
circuit (signoff/vco.toml) all five blocks (vco_core, band_bank,
current_dac, lo_buffer and bias) are their layouts, extracted with
capacitance only, so signoff judges every row on the extracted layout. The
tank and source coils are lumped models outside the drawn macro, as the kit
has no inductor. Each trimmed bench runs the trim search itself at its own
corner and sample. The Source column says what each figure comes from.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| band_low, chosen band's lowest frequency | 4840 MHz max | 4799.6 MHz | ff_cold | 4751.7 to 4799.6 | met, extracted core and bank |
| band_high, chosen band's highest frequency | 4900 MHz min | 4948.1 MHz | ss_cold | 4948.1 to 4981.3 | met, extracted core and bank |
| startup, 90% of the settled swing after a supply step at 1.14 V | 100 ns max | 53.0 ns | ss_cold | 37.6 to 53.0 | met, extracted core and bank |
| swing, tank, trimmed code, ss_hot | 0.6 V min | 0.748 V | ss_hot | | met, extracted core and bank |
| swing_mismatch, 8 fixed-seed samples | 0.6 V min | 0.716 V | ss_hot sample 1 | 0.716 to 0.780 | met, extracted core and bank |
| pushing, 1.14 to 1.26 V | 200 MHz/V max | 90.1 MHz/V | ss_cold | 38.8 to 90.1 | met, extracted core and bank |
| power, code 8, whole macro from the supply | 7 mW max | 6.21 mW | tt | | met, extracted core and bank |
| lo_swing, LO at the divider gates | 0.3 V min | 0.448 V | ff_cold | 0.448 to 0.511 | met, extracted core and bank |
| lo_lock, tune voltage at 4.87 GHz | 0.4 to 0.8 V | 0.592 V | tt | | met, extracted core and bank |
| model, Verilog-A model against transistors, every band code at 0.6 V | 1% max | 0.956% | ss_hot | 0.661 to 0.956 | met, model against extracted core and bank |
| phase_noise (stretch), estimate from .noise | -110 dBc/Hz max | -108.6 dBc/Hz | ss_hot | -111.3 to -108.6 | missed at ss_hot, stretch, estimate |
| negres_margin_mid, code 8, 0.6 V | 3 min | 3.10 | ss_hot | 3.10 to 4.90 | met, extracted core and bank |
| negres_margin_low, code 0, worst tune | 1.5 min | 2.37 | ss_hot | 2.37 to 3.40 | met, extracted core and bank |
| startup_growth_ratio, envelope growth over negres | 0.67 to 1.5 | 0.965 | ss_hot | 0.965 to 0.987 | met, extracted core and bank |
| gross_negres (vco_core alone), code-8 tail | 2.8 mS min | 3.28 mS | ss_hot | 3.28 to 3.98 | met, extracted core |
| binary_step (band_bank alone), bits 1 and 2 over 2 and 4 times bit 0 | 0.95 to 1.15 | 1.032 | ss_hot | 1.032 to 1.045 | met, extracted bank |

The power figure is the whole macro from the supply, bias block included,
so it bounds the core plus buffer power from above. The negres margins are
the gross negative conductance across the drains over the total tank loss
(tank coil taken out, every other load in place, small-signal AC at
4.87 GHz, the passive loss read with the tail current off). The loss split
by block is in doc/loss.rst. In the same runs the bank alone loses
0.114 mS at band 7 and ss_hot (Q 28.6), and the loaded Q across the drains
is 6.71 at ss_hot, band 7, and 7.3 or more at the bands the trim picks. The
start-up row takes the settled swing from the kicked-tank point at the
trimmed codes, and startup_growth_ratio compares the small-signal envelope
after a 1 mV kick with (gross - loss)/(2 C) from negres. The phase noise is
a Leeson-type estimate: the noise current across the drains comes from
.noise at the operating point, and ngspice has no periodic noise analysis.
A varactor section's simulated mismatch is that of a single finger, about
5.5 times too large, because its 30 fingers are one instance with m.
The verdicts are SIGNOFF PASS for vco and band_bank, and SIGNOFF OPEN for
vco_core (Magic's licon.16 on the kit's varactor, a tool item). The
contacts on the bank's RF path, which capacitance-only extraction leaves
out, stand in signoff/pending. The drawn blocks are shown in
doc/vco_core_layout.png and doc/band_bank_layout.png.

## Blocks

| Block | File | Ports | Drawn | Own configuration |
|---|---|---|---|---|
| vco | cells/vco.spice | vdd vss iref vtune band0 band1 band2 cur0 cur1 cur2 cur3 lop lon | no (top level); the drawn blocks join in its netlist until the top-level assembly | signoff/vco.toml |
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
ngspice, magic, netgen, klayout's Python module and `signoff` are present.
Then:

    make test     # unit tests, layouts, extraction, then signoff run on every configuration in signoff/
    make run      # the LO bench at typical: LO swing and lock voltage

`make layout` builds the five drawn blocks in build/layout from their Magic
scripts (layout/BLOCK.tcl), `make extracted` extracts them for the whole
circuit, and `make layout-png` draws doc/BLOCK_layout.png for each.
`make model` compiles the Verilog-A model (model/vco_tank.va) with OpenVAF.
`make accuracy` runs the step and length check of the frequency points
(doc/accuracy.rst), `make model-ac` the model's small-signal comparison
(doc/model_bias.rst), `make crossings` runs the crossings of the ranges
(doc/crossings.rst), `make records` the long records on the model
(doc/records.rst), and `make plots` the datasheet's plots, which installs
gnuplot-nox when it is missing. These five run outside CI.

## Tools

- ngspice 45, with the sky130A PDK under $PDK_ROOT
- Magic 8.3 and netgen, which `signoff` drives for DRC, LVS and extraction
- OpenVAF, which compiles the Verilog-A model for ngspice (OSDI)
- KLayout's Python module ($PYTHON_EXE) for the layout pictures and the tap
  check
- tclsh 8.6 with tcllib (tcltest)
- `signoff`, the sign-off command that judges the benches against the
  specification's limits. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on signoff/pending.

## CPU record

From the final CI run (.ci/run on a clean clone). Each bench prints its own
CPU seconds (bench_cpu_seconds, its own and its ngspice runs' user and system
time from the kernel) and its CPU per point. A point is one kicked-tank
transient of 50 ns at 7 ps, one 80 ns supply-step or 5 ns kick transient in
startup, or one AC or noise solution in negres and pn; the model bench
counts its transistor points only. A trim search took 14 to 19 points (band
bench, four corners). The column before the redraw is the CI run of the
previous stage, with the old bank and core.

| Bench | Runs | Points | CPU | Longest run | CPU a point | Before the redraw |
|---|---|---|---|---|---|---|
| band | 4 | 85 | 895 s | 228 s | 10.5 s | 7.7 s |
| startup | 4 | 84 | 885 s | 240 s | 10.5 s | 9.2 s |
| swing (with 8 mismatch samples) | 9 | 160 | 1511 s | 190 s | 9.4 s | 7.7 s |
| pushing | 4 | 74 | 696 s | 215 s | 9.4 s | 8.1 s |
| power | 1 | 8 | 79 s | 79 s | 9.8 s | 8.1 s |
| lo | 4 | 66 | 634 s | 198 s | 9.6 s | 8.1 s |
| negres | 4 | 104 | 69 s | 18 s | 0.7 s | 0.5 s |
| pn | 4 | 73 | 628 s | 178 s | 8.6 s | 7.3 s |
| model | 4 | 32 | 410 s | 110 s | 12.8 s | 10.1 s |
| fault varactor_to_vss (negres, every corner) | 4 | 104 | 76 s | 20 s | 0.7 s | |
| fault band_swap (model, every corner) | 4 | 32 | 433 s | 112 s | 13.5 s | 10.1 s |
| benches and faults | 46 | 822 | 6316 s | | | |

The whole of .ci/run (Debian check, unit tests, layouts, extraction, the
model's compilation, the three configurations with their faults) took
6,407 s of user and system CPU and 18.2 minutes of wall time on 8 cores.
On a 2-core machine that is about 54 minutes, inside the 120-minute limit,
but 7% over the 6,000 s budget of the architecture. The last three CI runs
of this design, with the same 822 points and the same figures to every
printed digit, took 5,235 s (with 10 kohm section feeds), 5,932 s and
6,407 s: the CPU a point of every bench rose by the same share from run to
run, so the spread is the machine's speed and not the design. The budget
is therefore not met with any margin, and it stands in signoff/pending.
The varactor fault now reruns the cheap negres row instead of the lo bench.
