# DOBEX build: netlists from the schematics, tests, main job
CELLS := bias core int2 comp clkgen
PARTS := ota1 ota2
SPICE := $(CELLS:%=build/spice/%.spice) $(PARTS:%=build/spice/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3

.PHONY: all netlists test tone clean

all: netlists

netlists: $(SPICE)

build/spice/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $*.spice $<
	@! grep -q "IS MISSING" $@ || (echo "$@: missing symbol" >&2; rm -f $@; exit 1)

build/spice/core.spice: cells/ota1.sch
build/spice/int2.spice: cells/ota2.sch

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dobex.toml

tone: netlists
	signoff sim signoff/dobex.toml tone --corner tt

clean:
	rm -rf build
