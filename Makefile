# DOBEX build: netlists from the schematics, tests, main job
CELLS := bias core int2 comp clkgen
PARTS := ota1 ota2
SPICE := $(CELLS:%=build/spice/%.spice) $(PARTS:%=build/spice/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout png test tone logic flow model-speed clean

all: netlists

netlists: $(SPICE)

build/spice/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $*.spice $<
	@! grep -q "IS MISSING" $@ || (echo "$@: missing symbol" >&2; rm -f $@; exit 1)

build/spice/core.spice: cells/ota1.sch
build/spice/int2.spice: cells/ota2.sch

layout: build/layout/core.gds

# Magic writes rppd without EXTBlock, so the layer is added afterwards
build/layout/core.gds: layout/core.tcl scripts/extblock.py
	rm -rf build/layout
	$(MAGIC) layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log >&2; exit 1)
	@test -s $@ || (tail -20 build/layout.log >&2; echo "$@ was not written" >&2; exit 1)
	$(KLAYOUT_PYTHON) scripts/extblock.py $@

png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

test: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run signoff/dobex.toml

tone: netlists
	signoff sim signoff/dobex.toml tone --corner tt

logic:
	$(PYTHON) scripts/logic_bench.py

flow:
	flow/run.sh

# one model run of 65,536 clocks, tone and noise on
model-speed:
	$(PYTHON) scripts/model.py speed --params tests/cases/model_params.txt --clocks 65536

clean:
	rm -rf build
