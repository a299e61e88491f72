# saichop build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := saichop_sc1 saichop_ota1
SCHEMATIC_PICTURES := saichop_ota1
PYTHON_EXE ?= python3
CELLS := saichop_frontend saichop_ota1 saichop_ota2 saichop_sc1 saichop_sc2 \
         saichop_comparator saichop_clockgen saichop_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/saichop.toml
BENCH ?= dc_transfer
CORNER ?= typ

LOGIC_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)
DECIMATOR := rtl/saichop_decimator.sv
MODEL := model/saichop_model.sv

CROSSINGS := slow_hot fast_cold fast_hot_low fast_wcs_passives slow_bcs_passives
CROSSING_BENCHES := ron_sweep startup clock_order stage1_step loops
# the whole modulator and OTA1's gain where the input pair has least headroom: 1.08 V and 110 C
HOT_LOW_CROSSINGS := fast_hot_low slow_hot

.PHONY: all netlists layout plots datasheet-plots sim signoff test crossings model-sweep clean decimator_bench decimator_reset \
        decimator_flow

all: netlists layout

netlists: $(NETLISTS)

# netlist one leaf cell
# xschem exits 0 even when a kit symbol is missing, so its marker string fails the build.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then echo "$@: missing symbols"; rm -f $@; exit 1; fi

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/extracted/%_merged.spice)

# a drawn cell's schematic without its wire loads, for LVS and the benches on its extraction
# The cparasitic loads stand in for wiring that the layout draws, and LVS refuses them as ideal elements.
# The schematic keeps them for the runs that simulate it.
build/xschem/drawn/%.spice: build/xschem/%.spice
	@mkdir -p build/xschem/drawn
	grep -v ' cparasitic ' $< > $@

# draw one cell from its Magic script
# Magic exits 0 when a script stops on an error, so the cell's size line in the log must be there.
build/layout/%.gds: layout/%.tcl layout/saichop_draw.tcl
	@mkdir -p build/layout
	cd build/layout && echo 'source $(abspath $<); gds write $*.gds; quit -noprompt' | \
	    magic -dnull -noconsole -rcfile $(MAGICRC) > $*.log 2>&1
	@grep -q '^$*: ' build/layout/$*.log || { echo "$@: the script did not finish, see build/layout/$*.log"; rm -f $@; exit 1; }

# extract one drawn cell and merge its fingers
# Magic gives every finger as its own device, which doubles the transistor count that the modulator
# benches evaluate. The merged netlist has the same nets, devices and capacitances, and its devices take
# their schematic names where nets and length single one out, so the benches' operating-point probes
# reach them. The analog configuration extracts, because it signs the cells off on Magic's netlist as it
# stands.
build/extracted/%_merged.spice: build/layout/%.gds build/xschem/%.spice scripts/merge_fingers.py
	signoff extract signoff/saichop_stage1.toml $* > build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@ build/xschem/$*.spice

build/extracted/saichop_ota1_merged.spice: build/xschem/drawn/saichop_ota1.spice

# pictures of the drawn cells and schematics for the documents, committed with these rules as their generator
plots: $(LAYOUTS:%=doc/%_layout.png) $(SCHEMATIC_PICTURES:%=doc/%_schematic.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# export one schematic page as SVG, which xschem writes without a display
build/xschem/%.svg: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -x -q --rcfile $(XSCHEMRC) --svg --plotfile $@ $< > build/xschem/$*.svg.log 2>&1
	@test -s $@ || { echo "$@: xschem wrote no picture"; exit 1; }

doc/%_schematic.png: build/xschem/%.svg scripts/schematic_png.py
	$(PYTHON_EXE) scripts/schematic_png.py $< $@

# plots of the datasheet, committed with this rule as their generator: the model's -6 dBFS spectrum and SNDR
# against amplitude from make model-sweep, and stage 1's step at typ with both cells extracted
datasheet-plots: model-sweep
	signoff sim signoff/saichop_stage1.toml stage1_step --corner typ --out build/plots/stage1_step \
	    > build/model_sweep/stage1_step.log 2>&1 || { tail -n 5 build/model_sweep/stage1_step.log; exit 1; }
	python3 scripts/datasheet_plots.py --out doc \
	    --step build/plots/stage1_step/spec/stage1_step/typ/step.txt \
	    --step-caption "stage 1 step at typ, saichop_sc1 and saichop_ota1 extracted (make datasheet-plots)" \
	    --spectrum build/model_sweep/spectrum_m6dbfs.txt \
	    --spectrum-caption "model, -6 dBFS at 15 kHz, typ parameters, Hann window (make datasheet-plots)" \
	    --sweep build/model_sweep/sndr_vs_amplitude.txt \
	    --sweep-caption "model SNDR at 15 kHz, typ parameters, 65536 samples (make datasheet-plots)"

# one bench at one corner
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layout
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests

# run benches $(2) at crossings $(1), and print their rows and figures
define crossing_runs
	@for corner in $(1); do for bench in $(2); do \
	    echo "crossing $$corner: $$bench"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	        > build/crossings/$$bench-$$corner.log 2>&1 || echo "crossing $$corner: $$bench failed"; \
	    grep -E "^(row |$$bench |dc_transfer: x)" build/crossings/$$bench-$$corner.log || true; \
	done; done
endef

# each block's shortest bench at the crossings of the ranges, outside CI
# A failing bench is reported and the sweep goes on, so every crossing gets its figures.
crossings: netlists layout
	@mkdir -p build/crossings
	$(call crossing_runs,$(CROSSINGS),$(CROSSING_BENCHES))
	@echo "crossing slow_hot: pole, 5 samples"
	@signoff sim benches/crossings.toml pole --corner slow_hot --samples 5 --out build/crossings/pole-slow_hot \
	    > build/crossings/pole-slow_hot.log 2>&1 || echo "crossing slow_hot: pole failed"
	@grep -E '^(row |pole )' build/crossings/pole-slow_hot.log || true
	$(call crossing_runs,$(HOT_LOW_CROSSINGS),dc_transfer ota1_gain)

# decimator testbench around the model, and its reset test, in Icarus
decimator_bench:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/decimator_bench.vvp -s decimator_bench \
	    $(DECIMATOR) $(MODEL) benches/sinc3_reference.sv benches/decimator_bench.sv
	vvp -n $(LOGIC_DIR)/decimator_bench.vvp

decimator_reset:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/decimator_reset.vvp -s decimator_reset $(DECIMATOR) benches/decimator_reset.sv
	vvp -n $(LOGIC_DIR)/decimator_reset.vvp

# decimator through the stock OpenROAD flow, timed at slow and fast
decimator_flow:
	bash flow/run.sh

# SNDR of the model against amplitude and tone frequency, outside CI
# The model bench extracts the parameters at the corner first, and the sweep runs on its parameter file.
# signoff sim exits 1 when a row misses, so the sweep goes on, and fails itself when no parameter file
# was written.
model-sweep: netlists layout
	@mkdir -p build/model_sweep
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_sweep/bench > build/model_sweep/bench.log 2>&1 || \
	    echo "model bench: a row missed or the bench stopped, see build/model_sweep/bench.log"
	@grep -E '^(row |model $(CORNER):)' build/model_sweep/bench.log || true
	python3 scripts/model_sweep.py build/model_sweep/bench/spec/model/$(CORNER)/model/model_params.txt \
	    --folder build/model_sweep --record doc/model_sweep.csv --command "make model-sweep CORNER=$(CORNER)"

clean:
	rm -rf build
