CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all rtl run test unit signoff lock clean

all: rtl

rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Whole circuit at one corner on the 0.3 FS input
run: rtl layout
	signoff sim signoff/siclide.toml dc_0p3 --corner $(CORNER) --samples 0

# What CI runs
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# The integrators drawn by Magic scripts, and the first one's picture for the docs
.PHONY: layout png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS := integ1 integ2 comp dac

layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
	    && test -s build/layout/$$cell.gds || { echo "layout of $$cell failed, see build/layout/$$cell.log" >&2; exit 1; }; \
	done

# Generates doc/integ1_layout.png and doc/blocks_layout.png, which are committed
png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/integ1.gds doc/integ1_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/integ2.gds build/layout/comp.gds build/layout/dac.gds doc/blocks_layout.png

# Corner crossings and listed cases, outside CI and recorded in doc/cases.rst
.PHONY: crossings cases

CROSSINGS := ss_cold_typ,ff_hot_low_vdd,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_hot,ff_rc_high_cold,sf_typ,fs_typ
CROSSING_BENCHES := startup stab1 stab2 noise clamp comp dac
SIGNOFF_CORNERS := tt,ss_cold,ss_hot,ff_hot

crossings: rtl layout
	@mkdir -p build/crossings; status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 3 \
	    --out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; done; exit $$status

# The clamp is held in power-down by tying its PD pin to VDD in a copy of the top level.
build/cases/siclide_clamp_pd.spice: spice/siclide.spice
	mkdir -p $(dir $@)
	sed '/^xclamp /s/ PD IBC / VDD IBC /' $< > $@.tmp
	grep -q '^xclamp .* ICLN VDD IBC VDD VSS clamp$$' $@.tmp
	mv $@.tmp $@

# Each case is its output folder under build/cases, then the benches and their settings.
CASES := \
	"wake_rails wake_rails --corner $(SIGNOFF_CORNERS) --at rail=0,1" \
	"overload overload overload_noclamp --corner tt,ss_cold" \
	"overload_hot overload overload_noclamp --corner ss_hot,ff_hot" \
	"step step --corner tt,ss_cold --at span=1.0,0.9" \
	"step_noclamp step_noclamp --corner tt --at span=1.0" \
	"ramp ramp --corner tt,ss_cold,ff_hot" \
	"ramp_bounded ramp_bounded --corner tt,ff_hot" \
	"dc_ss_cold dc_level dc_level_noclamp --corner ss_cold --at vin=0.95,0.97,1.0" \
	"dc_tt dc_level dc_level_noclamp --corner tt --at vin=0.97,1.0" \
	"dc_0p95 dc_level dc_level_noclamp --corner tt,ss_hot,ff_hot --at vin=0.95" \
	"dc_0p9 dc_level --corner ss_cold --at vin=0.9,-0.9" \
	"overload_1p5 overload overload_noclamp --corner tt --at over=1.5" \
	"clamp_wide clamp_wide --corner $(SIGNOFF_CORNERS)" \
	"currents currents --corner tt,ff_hot --at pd=0,1"

cases: SHELL := /bin/bash
crossings: SHELL := /bin/bash
cases: rtl layout build/cases/siclide_clamp_pd.spice
	@status=0; for case in $(CASES); do set -- $$case; folder=$$1; shift; \
	  signoff sim sweeps/cases.toml "$$@" --samples 0 -j 3 --out build/cases/$$folder 2>&1 \
	    | tee build/cases/$$folder.log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; done; exit $$status

# The whole sign-off of signoff/siclide.toml with integ2, the comparator and the DAC extracted as
# well as integ1, outside CI for its run time and recorded in doc/layout.rst. It runs on a copy of
# the committed tree (HEAD) in build/whole_extracted, to which sweeps/extracted.patch gives the
# three blocks' layout keys and takes out the schematic stand-ins for their wiring.
.PHONY: extracted
extracted: SHELL := /bin/bash
extracted:
	rm -rf build/whole_extracted
	mkdir -p build/whole_extracted
	git archive HEAD | tar -x -C build/whole_extracted
	cd build/whole_extracted && patch -p1 --batch --forward < ../../sweeps/extracted.patch
	$(MAKE) -C build/whole_extracted rtl layout
	cd build/whole_extracted && signoff run signoff/siclide.toml 2>&1 | tee ../whole_extracted.log; exit $${PIPESTATUS[0]}

# The offset bench of offset_0fs read against the zero-input record of the whole circuit, outside CI
# for the record's run time and recorded in doc/cases.rst: both at tt, once on the committed circuit
# (integ1 extracted) and once on a copy of HEAD whose integ1 schematic has a 4 mV offset planted at
# its input pair (sweeps/offset_planted.patch), simulated on the schematic.
.PHONY: offset-check
offset-check: SHELL := /bin/bash
offset-check: rtl layout
	rm -rf build/offset_check
	mkdir -p build/offset_check/planted
	git archive HEAD | tar -x -C build/offset_check/planted
	cd build/offset_check/planted && patch -p1 --batch --forward < ../../../sweeps/offset_planted.patch
	$(MAKE) -C build/offset_check/planted rtl layout
	signoff sim sweeps/cases.toml dc_0 offset --corner tt --samples 0 --out build/offset_check/nominal \
	  > build/offset_check/nominal.log 2>&1 & nominal=$$!; \
	cd build/offset_check/planted && signoff sim sweeps/cases.toml dc_0 offset --corner tt --samples 0 \
	  --schematic --out ../planted_run > ../planted.log 2>&1 & planted=$$!; \
	wait $$nominal; a=$$?; wait $$planted; b=$$?; \
	cat build/offset_check/nominal.log build/offset_check/planted.log; test $$a -eq 0 && test $$b -eq 0

# Sequencer's testbench and stock flow by hand, outside signoff
.PHONY: seq_tb seq_flow

seq_tb:
	bash benches/logic/seq_tb.sh

seq_flow:
	bash benches/logic/seq_flow.sh

# Model sweeps, outside CI and recorded in doc/model.rst
.PHONY: sweep-tsc sweep-tsc-tuned sweep-amplitude sweep-corners

sweep-tsc:
	mkdir -p build/sweeps
	python3 tools/modelsweep.py ts_c --out build/sweeps/ts_c.csv -j 4

# The same over the tuned spread of a Ts, with c up to 0.6
sweep-tsc-tuned:
	mkdir -p build/sweeps
	python3 tools/modelsweep.py ts_c --tuned --c 0.4 0.45 0.5 0.55 0.6 --work build/sweeps/tuned --out build/sweeps/ts_c_tuned.csv -j 4

sweep-amplitude:
	mkdir -p build/sweeps
	python3 tools/modelsweep.py amplitude --out build/sweeps/amplitude.csv -j 4

# Each corner's coefficients from a fresh model run, then c moved over them with eight noise seeds
sweep-corners: rtl layout
	rm -rf build/sweeps/model
	signoff sim signoff/siclide.toml model --corner $(SIGNOFF_CORNERS) -j 4 --out build/sweeps/model
	python3 tools/modelsweep.py corners --runs build/sweeps/model/spec/model --out build/sweeps/corners.csv -j 4

# Datasheet plots from the model bench, the amplitude sweep and the wake bench at tt, outside CI.
# Run without -j: the sweep and the benches already use several cores.
.PHONY: plots
PLOTS_DIR ?= build/plots
MODEL_BITS := $(PLOTS_DIR)/model/spec/model/tt/sndr_m6dbfs_db.bits
WAKE_WAVE := $(PLOTS_DIR)/wake/spec/wake/tt/wave.txt

plots: $(PLOTS_DIR)/spectrum.png $(PLOTS_DIR)/amplitude.png $(PLOTS_DIR)/wake.png

$(MODEL_BITS): rtl layout model/siclide.sv model/siclide_tb.sv tools/modelbench.py
	rm -rf $(PLOTS_DIR)/model
	signoff sim signoff/siclide.toml model --corner tt --out $(PLOTS_DIR)/model
	test -s $@

$(PLOTS_DIR)/spectrum.csv: $(MODEL_BITS) tools/sndr.py
	python3 tools/sndr.py $< --fin 1000 --amplitude 0.5012 --skip 2048 --spectrum $@

$(PLOTS_DIR)/amplitude.csv: model/siclide.sv tools/modelsweep.py tools/modelbench.py
	mkdir -p $(dir $@)
	python3 tools/modelsweep.py amplitude -j 2 --work $(PLOTS_DIR)/sweeps --out $@

$(WAKE_WAVE): rtl layout benches/wake.sp $(wildcard spice/*.spice)
	rm -rf $(PLOTS_DIR)/wake
	signoff sim signoff/siclide.toml wake --corner tt --out $(PLOTS_DIR)/wake || { rm -f $@; exit 1; }

$(PLOTS_DIR)/spectrum.png: $(PLOTS_DIR)/spectrum.csv tools/plots.py
	python3 tools/plots.py spectrum $< $@

$(PLOTS_DIR)/amplitude.png: $(PLOTS_DIR)/amplitude.csv tools/plots.py
	python3 tools/plots.py amplitude $< $@

$(PLOTS_DIR)/wake.png: $(WAKE_WAVE) tools/plots.py
	python3 tools/plots.py wake $< $@
