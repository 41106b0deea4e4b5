# Peatag build, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := cam_cell sml_reset mml_pre fml sl_drv bl_drv data_latch capture_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/peatag.toml
CORNER ?= tt

.PHONY: all deps netlist typical word array plots test unit signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem keeps state under HOME, so an empty HOME gets its folder first
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

# main job: the whole macro at one corner
typical: deps netlist
	signoff sim $(CONFIG) array --corner $(CORNER) --samples 0

word: netlist
	signoff sim $(CONFIG) word --corner $(CORNER) --samples 0

array: typical

# the README plots, from the tt runs of the two testbenches
plots: typical word
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 scripts/plot_word.py build/signoff/peatag.sim.word/spec/word/$(CORNER)
	python3 scripts/plot_array.py build/signoff/peatag.sim.array/spec/array/$(CORNER)

unit: deps
	python3 -m pytest -q tests

# every configuration whole, with its wall time, then the open list
signoff: netlist
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=$$?; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: netlist unit signoff

clean:
	rm -rf build
