# saichop build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := saichop_frontend saichop_ota1 saichop_ota2 saichop_sc1 saichop_sc2 \
         saichop_comparator saichop_clockgen saichop_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/saichop.toml
BENCH ?= dc_transfer
CORNER ?= typ

.PHONY: all netlists sim signoff test clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf cell
# xschem exits 0 even when a kit symbol is missing, so its marker string fails the build.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then echo "$@: missing symbols"; rm -f $@; exit 1; fi

# one bench at one corner
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
