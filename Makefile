# Hybrid balanced LC VCO, SKY130
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON_EXE ?= python3

.PHONY: all check unit taps test signoff run accuracy clean

all: check model

# configurations and locked limits read cleanly
check:
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

unit:
	tclsh tests/trim.test
	tclsh tests/negres.test
	tclsh tests/envelope.test
	tclsh tests/loss.test
	tclsh tests/spice.test
	tclsh tests/spice_reader.test
	tclsh tests/rst.test
	tclsh tests/merge.test
	tclsh tests/bench.test
	tclsh tests/hier.test
	tclsh tests/symbol.test
	tclsh tests/pin_map.test
	$(PYTHON_EXE) tests/tap_contacts_test.py

# Stands in for Magic's licon.16, which flags every varactor finger of the kit's
# generator as an uncontacted tap (signoff/pending)
taps: layout
	$(PYTHON_EXE) tests/tap_contacts.py build/layout/vco_core.gds:vco_core build/layout/band_bank.gds:band_bank \
	  build/layout/vco_macro.gds:vco_macro

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: check unit taps signoff

# the LO bench at typical
run: extracted model
	signoff sim signoff/vco.toml lo --corner tt

# step and length check of the frequency points at typical
accuracy: extracted model
	signoff sim signoff/vco.toml accuracy --corner tt

# small-signal resonance of the model against the transistors at typical
.PHONY: model-ac
model-ac: extracted model
	signoff sim signoff/vco.toml model_ac --corner tt

# drawn blocks, from their Magic scripts
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCKS := vco_core band_bank current_dac lo_buffer bias

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/vco_macro.gds

# Magic leaves a failing script with status 0, so the GDS itself is checked.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@ || { grep -i error build/layout/$*.log; exit 1; }

build/layout/vco_core.gds: layout/varactor_section.tcl

# The macro reads the five block GDS files into one session. Two files that
# carry different kit cells under one name would leave one drawing for both,
# which Magic reports as 'already existed'. Its LEF comes from the same run.
build/layout/vco_macro.gds: layout/vco_macro.tcl layout/varactor_section.tcl $(BLOCKS:%=build/layout/%.gds)
	mkdir -p build/layout build/lef
	rm -f $@ build/lef/vco_macro.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/vco_macro.log 2>&1
	! grep -i 'already existed' build/layout/vco_macro.log
	test -s $@ || { grep -i error build/layout/vco_macro.log; exit 1; }
	test -s build/lef/vco_macro.lef

# Capacitance-only extraction of the drawn blocks for the whole circuit, with
# parallel fingers merged into m
EXTRACTED := $(BLOCKS:%=build/extracted/%.merged.spice) build/extracted/vco_macro.hier.spice
.PHONY: extracted
extracted: $(EXTRACTED)

# The macro hierarchical: each block as extracted on its own with its fingers
# merged, and the macro's top holding the assembly's wiring, found from
# Magic's flat extraction of the whole macro (layout/hier_macro.tcl)
build/extracted/vco_macro.hier.spice: build/layout/vco_macro.gds layout/hier_macro.tcl cells/vco_macro.spice \
  $(BLOCKS:%=build/extracted/%.merged.spice)
	signoff extract layout/flat_macro.toml vco_macro
	tclsh layout/hier_macro.tcl build/extracted/vco_macro.spice cells/vco_macro.spice build/extracted > $@.tmp
	mv $@.tmp $@

build/extracted/%.merged.spice: build/layout/%.gds layout/merge_parallel.tcl
	signoff extract signoff/$*.toml $*
	tclsh layout/merge_parallel.tcl build/extracted/$*.spice > $@.tmp
	mv $@.tmp $@

signoff: layout extracted model

# Verilog-A model of the tank, for the model bench
.PHONY: model
model: build/model/vco_tank.osdi

build/model/vco_tank.osdi: model/vco_tank.va
	mkdir -p build/model
	openvaf $< -o $@

layout-png: layout
	for block in $(BLOCKS) vco_macro; do $(PYTHON_EXE) layout/png.py $$block || exit 1; done

# Crossings of the ranges, outside CI. Each block's shortest bench runs once at
# each crossing, two runs at a time, and the band bench under mismatch last
# on both cores. doc/crossings.rst is written from the run folders.
.PHONY: crossings crossing-runs
CROSSING_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),vco_core.vco_core_negres.$(corner) \
	band_bank.band_bank_step.$(corner) current_dac.current_dac_step.$(corner) \
	lo_buffer.lo_buffer_swing.$(corner) bias.bias_reference.$(corner) \
	vco.negres.$(corner) vco.power.$(corner) vco.lo.$(corner)) \
	vco.bias_ramp.ss_cold vco.bias_ramp.ff_hot_low
CROSSING_SAMPLES ?= 0
# the DAC's step error is nil without mismatch, so its row asks for samples
CROSSING_SAMPLES_current_dac := 10
crossing_samples = $(or $(CROSSING_SAMPLES_$(call crossing_part,1)),$(CROSSING_SAMPLES))
CROSSING_CORES ?= 1
crossing_part = $(word $(1),$(subst ., ,$*))

crossings: extracted model $(EXTRACTED)
	rm -rf build/crossings
	$(MAKE) -j 2 crossing-runs
	$(MAKE) build/crossings/vco.band.ss_cold/status CROSSING_SAMPLES=8 CROSSING_CORES=2
	tclsh crossings/report.tcl build/crossings doc/crossings.rst $(CROSSING_RUNS) vco.band.ss_cold

crossing-runs: $(CROSSING_RUNS:%=build/crossings/%/status)

# A run that fails or misses a row still writes its status, so that every
# other run goes on and the report can list it.
build/crossings/%/status:
	mkdir -p $(@D)
	echo $(crossing_samples) > $(@D)/samples
	/usr/bin/time -f '%e %U %S' -o $(@D)/time \
	  signoff sim crossings/$(call crossing_part,1).toml $(call crossing_part,2) \
	  --corner $(call crossing_part,3) --samples $(crossing_samples) -j $(CROSSING_CORES) \
	  --out $(@D)/sim > $(@D)/sim.log 2>&1; echo $$? > $@

# Datasheet plots at tt from the data benches on the whole circuit, outside CI
.PHONY: plots plot-tools
PLOTS := doc/tuning_tt.png doc/startup_tt.png doc/lo_tt.png
PLOT_SOURCES := benches/vco_bench.tcl trim/procedure.tcl trim/search.tcl lib/spice.tcl $(wildcard cells/*.spice) $(EXTRACTED) build/model/vco_tank.osdi
PLOT_AT_startup_wave := --at vdd=1.14
PLOT_CASE_startup_wave := tt_vdd_1.14
plot_dir = build/plots/$(1)/spec/$(1)/$(or $(PLOT_CASE_$(1)),tt)

plots: layout-png $(PLOTS)
	@for png in $(PLOTS) $(BLOCKS:%=doc/%_layout.png) doc/vco_macro_layout.png; do \
	  size=$$(stat -c %s $$png) || exit 1; \
	  echo "$$png: $$((size / 1024)) kB"; \
	  test $$size -lt 153600 || { echo "$$png is over 150 kB"; exit 1; }; \
	done

plot-tools:
	command -v gnuplot > /dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }

# signoff sim empties the folder first, so the stamp is written after it
build/plots/%/done: benches/%.tcl $(PLOT_SOURCES)
	signoff sim signoff/vco.toml $* --corner tt $(PLOT_AT_$*) -j 1 --out $(@D)
	touch $@

doc/tuning_tt.png: plots/tuning.gp build/plots/curves/done | plot-tools
	gnuplot -e "data='$(call plot_dir,curves)/curves.dat'; output='$@'" plots/tuning.gp

doc/startup_tt.png: plots/startup.gp build/plots/startup_wave/done | plot-tools
	gnuplot -e "data='$(call plot_dir,startup_wave)/startup.dat'; marks='$(call plot_dir,startup_wave)/startup_marks.dat'; output='$@'" plots/startup.gp

doc/lo_tt.png: plots/lo.gp build/plots/lo_wave/done | plot-tools
	gnuplot -e "data='$(call plot_dir,lo_wave)/lo.dat'; output='$@'" plots/lo.gp

clean:
	rm -rf build spec

# Records on the Verilog-A model, outside CI. Each run extracts the model at
# its corner, or at tt and another temperature for the hold, and sweeps every
# band over the tune range, three runs at a time. doc/records.rst is written
# from the run folders and compared with the transistor curves of make plots.
.PHONY: records record-runs
RECORD_CORNERS := tt ss_hot ss_cold ff_cold
RECORD_TEMPS := -40 0 85 125
RECORD_RUNS := $(RECORD_CORNERS) $(RECORD_TEMPS:%=tt_at_%)
RECORD_TRANSISTORS := $(call plot_dir,curves)/curves.dat
record_part = $(word $(1),$(subst _at_, ,$*))

records: $(EXTRACTED) build/model/vco_tank.osdi build/plots/curves/done
	rm -rf build/records
	$(MAKE) -j 3 record-runs
	tclsh records/report.tcl build/records doc/records.rst $(RECORD_TRANSISTORS) $(RECORD_RUNS)

record-runs: $(RECORD_RUNS:%=build/records/%/status)

# A failed run still writes its status, so the others go on and the report
# lists it.
build/records/%/status:
	mkdir -p $(@D)
	/usr/bin/time -f '%e %U %S' -o $(@D)/time \
	  signoff sim records/vco.toml records --corner $(call record_part,1) \
	  $(if $(call record_part,2),--at temp=$(call record_part,2)) -j 1 \
	  --out $(@D)/sim > $(@D)/sim.log 2>&1; echo $$? > $@
