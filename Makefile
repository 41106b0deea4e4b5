# Peatag build, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := cam_cell sml_reset mml_pre fml sl_drv bl_drv data_latch capture_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/peatag.toml
CORNER ?= tt

.PHONY: all deps netlist typical word array power plots test unit signoff clean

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

# short power bench of the whole macro at tt, outside the sign-off, with its options
POWER := build/power
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
power: deps netlist
	@mkdir -p $(POWER)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(POWER)/
	ln -sfn $(CURDIR)/spice $(POWER)/spice
	{ sed -n 1p benches/power.sp; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib mos_tt"; \
	  echo ".lib $(MODELS)/cornerCAP.lib cap_typ"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_typ"; \
	  echo ".option $$(sed -n 's/^options = "\(.*\)"/\1/p' $(CONFIG))"; \
	  echo ".temp 27"; \
	  echo ".param vdd=1.2"; \
	  echo ".include $(STDCELLS)"; \
	  for leaf in $(LEAVES); do echo ".include $(CURDIR)/build/xschem/$$leaf.spice"; done; \
	  sed 1d benches/power.sp; } > $(POWER)/run.sp
	cd $(POWER) && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	python3 -m measure.power $(POWER)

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
