# Peatag build, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := cam_cell sml_reset mml_pre fml sl_drv bl_drv data_latch capture_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/peatag.toml
EXTRA := extra/peatag.toml
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
WORD_LEAVES := cam_cell sml_reset mml_pre fml

.PHONY: all deps netlist layout word_schematic word_loads word_caps tile layout_plot typical word array keeper power crossings plots datasheet test unit signoff clean

all: netlist layout word_schematic

netlist: $(NETLISTS)

# the drawn word row, with its device cells beside it
layout: build/layout/peatag_word.mag

build/layout/peatag_word.mag: layout/peatag_word.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

# the row's schematic for LVS: its leaves and the word, no wire loads
word_schematic: build/peatag_word.spice

build/peatag_word.spice: $(WORD_LEAVES:%=build/xschem/%.spice) spice/peatag_word.spice
	cat $^ > $@

# the word bench's fifteen load words, from the extraction of the drawn row, and the model row
# deck's copy, whose twelve columns outside the one-miss searches give the energy of a miss
MODEL_ENERGY_BITS := 1,2,3,5,6,7,9,10,11,13,14,15
word_loads: build/word_loads.spice build/model_loads.spice

build/extracted/peatag_word.spice: build/layout/peatag_word.mag build/peatag_word.spice signoff/peatag_word.toml
	signoff extract signoff/peatag_word.toml peatag_word

build/word_loads.spice: build/extracted/peatag_word.spice benches/word_loads.py spice/peatag.spice spice/peatag_io.spice
	python3 -m benches.word_loads $< $@

build/model_loads.spice: build/extracted/peatag_word.spice benches/word_loads.py spice/peatag.spice spice/peatag_io.spice
	python3 -m benches.word_loads --energy-bits $(MODEL_ENERGY_BITS) $< $@

# extracted wiring of X, the SMLs, the FML and the MML against the row's budget
word_caps: build/extracted/peatag_word.spice
	python3 scripts/word_caps.py $<

# three rows as stacked in the array, outside CI: DRC, LVS and extraction, then the tile
# bench at ff_hot
TILE := tile/peatag_tile.toml

tile: layout build/peatag_tile.spice
	signoff run $(TILE) --only drc,lvs,pex
	signoff sim $(TILE) tile --corner ff_hot

build/peatag_tile.spice: build/peatag_word.spice tile/peatag_tile.spice
	cat $^ > $@

# the picture for the documents, from the GDS that the sign-off writes from the .mag
layout_plot: layout word_schematic
	signoff extract signoff/peatag_word.toml peatag_word
	$(PYTHON_EXE) scripts/plot_layout.py build/extracted/peatag_word.gds doc/peatag_word_layout.png

# xschem keeps state under HOME, so an empty HOME gets its folder first
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

# main job: the whole macro at one corner
typical: deps netlist layout word_schematic word_loads
	signoff sim $(CONFIG) array --corner $(CORNER) --samples 0

word: netlist layout word_schematic word_loads
	signoff sim $(CONFIG) word --corner $(CORNER) --samples 0

array: typical

# keeper charge in the all-miss searches, every corner; kept out of CI because the probe finds the
# keeper by its connections in the schematic netlist, so the row runs as its schematic here. That
# schematic has no row wiring and misses rows that the drawn row meets, so the sim's verdict is
# not taken; the probe fails on its own when the run left no data.
KEEPER_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
keeper: deps netlist layout word_schematic word_loads
	@for corner in $(KEEPER_CORNERS); do \
	  signoff sim $(CONFIG) word --corner $$corner --samples 0 --schematic > /dev/null; \
	  echo "keeper at $$corner:"; \
	  python3 -m measure.keeper build/signoff/peatag.sim.word/spec/word/$$corner || exit 1; \
	done

# short power bench of the whole macro at tt, outside the sign-off
power: deps netlist layout word_schematic
	signoff sim $(EXTRA) power --corner tt --samples 0

# self-test controller in Icarus: the testbench around the model, the reset test and the injection
# run, with the logs in build/bist
.PHONY: bist
bist:
	python3 -m measure.bist

# timed model: block runs, the model in Icarus and the word on transistors at one corner
.PHONY: model
model: deps netlist layout word_schematic word_loads
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# the crossings that the sign-off corners leave out, outside CI: the word, row and short power
# benches at all five, the array bench at the first two; the logs go to build/crossings
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,ss_passives_fast,ff_passives_slow
crossings: deps netlist layout word_schematic word_loads
	@mkdir -p build/crossings
	signoff sim $(EXTRA) word --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings/word \
	  | tee build/crossings/word.log
	signoff sim extra/peatag_word.toml row --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings/row \
	  | tee build/crossings/row.log
	signoff sim $(EXTRA) power --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings/power \
	  | tee build/crossings/power.log
	signoff sim $(EXTRA) array --corner ss_hot,ff_hot_low --samples 0 -j 2 --out build/crossings/array \
	  | tee build/crossings/array.log

# the README plots, from the tt runs of the two testbenches
plots: typical word
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 scripts/plot_word.py build/signoff/peatag.sim.word/spec/word/$(CORNER)
	python3 scripts/plot_array.py build/signoff/peatag.sim.array/spec/array/$(CORNER)

# stock OpenROAD flow on the self-test controller, routed, with its work folders in build/flow
.PHONY: flow
flow:
	python3 -m flow.run build/flow

# the datasheet's curves, from the folders of the last whole sign-off run (make signoff)
datasheet:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 scripts/plot_datasheet.py build/signoff/peatag doc
	python3 scripts/plot_word.py build/signoff/peatag/spec/word/tt doc/word_waveforms.png
	python3 scripts/plot_timing.py doc/datasheet_timing.png

unit: deps
	python3 -m pytest -q tests

# every configuration whole, with its wall time and the processor time of all its runs, then the
# open list
signoff: netlist layout word_schematic word_loads
	@mkdir -p build
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  /usr/bin/time -f "%e %U %S" -o build/time.txt signoff run $$config || status=$$?; \
	  tail -n 1 build/time.txt | awk -v config=$$config \
	    '{printf "wall time of %s: %d s, %.1f core-minutes\n", config, $$1, ($$2 + $$3) / 60}'; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: netlist unit signoff

clean:
	rm -rf build
