CELLS := ota bias tg_in tg_fb tg_rst tg_out tg_cm clkgen
SUBCELLS := boost_n boost_p cmfb
CONFIG := signoff/comtrah.toml
CORNER ?= tt
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_FIXTURES := bias tg_fb tg_in tg_rst tg_out tg_cm
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
XSCHEM_HOME := $(CURDIR)/build/home
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test unit typed signoff sim design-runs offset-budget held-clock clean layout extracted layout-png cap-split plots results-table model-tone

all: netlists layout extracted
	signoff sim $(CONFIG) settle --corner tt

netlists: $(NETLISTS)

# xschem needs its own folder in HOME and a per-run undo store, or parallel runs exit without a netlist
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SUBCELLS:%=xschem/%.sch)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: build/layout/ota.gds build/layout/hold_fixtures.spice

# kept out of layout, whose planted fault in signoff/ota.toml must build although it no longer matches
extracted: build/layout/ota_merged.spice

build/layout/ota.gds: layout/ota.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# the netlist that the T&H testbenches simulate: Magic's, through signoff's extraction, with parallel fingers
# joined, because one device a finger makes every transient about twice as slow (design notes, Run time)
build/layout/ota_merged.spice: build/layout/ota.gds layout/merge_fingers.py
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice $@

# the undrawn cells of the hold testbench as plain subcircuits, which signoff/ota.toml includes
build/layout/hold_fixtures.spice: $(LAYOUT_FIXTURES:%=build/xschem/%.spice)
	@mkdir -p build/layout
	sed 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/; /^\.end$$/d' $^ > $@

layout-png: doc/ota_layout.png

# wire capacitance of the fold nodes, outputs and inputs, split into device cells and routing
cap-split: layout
	signoff extract signoff/ota.toml ota
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cap_split.tcl > cap_split.log 2>&1
	$(PYTHON) layout/cap_split.py build/extracted/ota.spice build/layout/split_cells.spice build/layout/split_devices.spice \
	  foldp foldn outp outn inp inn

doc/ota_layout.png: build/layout/ota.gds layout/ota_png.py
	$(KLAYOUT_PYTHON) layout/ota_png.py build/layout/ota.gds $@

# datasheet curves from the run folders that the last signoff run of $(CONFIG) left
plots:
	$(PYTHON) doc/plots.py build/signoff/comtrah/spec doc

# results table of the datasheet and of the README from the values.csv of that run
results-table:
	$(PYTHON) doc/results_table.py build/signoff/comtrah/spec

test: unit typed signoff

# schematics and decks typed out by scripts must equal what their scripts write now
typed: build/xschem/ota.spice
	@rm -rf build/typed && mkdir -p build/typed
	$(PYTHON) xschem/clkgen_schematic.py build/typed
	$(PYTHON) benches/ota_op_deck.py build/xschem/ota.spice build/typed/ota_op.sp
	@cmp -s build/typed/clkgen.sch xschem/clkgen.sch || { echo "xschem/clkgen.sch differs from what its script types out"; exit 1; }
	@cmp -s build/typed/ota_op.sp benches/ota_op.sp || { echo "benches/ota_op.sp differs from what its script types out"; exit 1; }
	@echo "typed files match their scripts"

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core first, then the whole track-and-hold on its extracted netlist
signoff: netlists layout extracted
	signoff run signoff/ota.toml
	signoff run $(CONFIG)

sim: netlists layout extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the model against the transistors at any coherent tone of CYCLES in 128 samples
CYCLES ?= 61
model-tone: netlists layout extracted
	@mkdir -p build/model_tone
	signoff sim $(CONFIG) model --corner $(CORNER) --at cycles=$(CYCLES) --out build/model_tone/$(CORNER)_$(CYCLES) \
	  > build/model_tone/$(CORNER)_$(CYCLES).log 2>&1 || { tail -3 build/model_tone/$(CORNER)_$(CYCLES).log; exit 1; }
	$(PYTHON) benches/model_tone.py build/model_tone/$(CORNER)_$(CYCLES)

design-runs: netlists layout extracted
	signoff sim $(CONFIG) ota_op --corner ss_cold --schematic
	signoff sim $(CONFIG) ota_op --corner ff_hot --schematic
	signoff sim $(CONFIG) cm_gap --corner tt --schematic --samples 20
	signoff sim $(CONFIG) clkgen --corner tt
	signoff sim $(CONFIG) switch --corner ss_cold
	$(MAKE) offset-budget

# output offset of ota by device, from the hold fixture of the noise testbench on the schematic
offset-budget: netlists layout extracted
	for corner in tt ss_cold; do \
	  signoff sim $(CONFIG) noise --corner $$corner --schematic --samples 0 --out build/budget/$$corner > /dev/null && \
	  $(PYTHON) benches/offset_budget.py build/budget/$$corner/spec/noise/$$corner || exit 1; \
	done

# the feedthrough testbench with its clock held from the start must refuse to measure
held-clock:
	@rm -rf build/held_clock && mkdir -p build/held_clock
	rsync -a --exclude build --exclude .git ./ build/held_clock/
	cd build/held_clock && patch -s -p1 < tests/faults/feedthrough_held_clock.patch && $(MAKE) -s netlists layout extracted
	-cd build/held_clock && signoff sim $(CONFIG) feedthrough --corner tt > sim.log 2>&1
	@grep -m1 "Error: " build/held_clock/sim.log || { echo "the testbench measured with its clock held from the start"; exit 1; }

# crossings of the supply and temperature ranges, run once outside CI
CROSSING_CONFIG := crossings/comtrah_crossings.toml
CROSSINGS := ss_hot_1v71 ff_hot_1v71 ff_cold_1v89 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := settle offset ota_ac ota_op loop trim startup switch clkgen
# the long sfdr transient only where the headroom is least
CROSSING_EXTRA := ss_hot_1v71/sfdr
CROSSING_LOGS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/logs/$(crossing)/%.log)) \
  $(CROSSING_EXTRA:%=build/crossings/logs/%.log)

.PHONY: crossings crossing-runs

crossings: netlists layout extracted
	rm -rf build/crossings
	$(MAKE) -j2 crossing-runs
	$(PYTHON) crossings/table.py build/crossings "$(CROSSINGS)" "$(CROSSING_BENCHES)" "$(CROSSING_EXTRA)"

crossing-runs: $(CROSSING_LOGS)

# a run that stops with an error is a result, so its exit status goes into the log and make carries on;
# ota_op reads devices by their schematic names, which the extracted netlist does not keep
build/crossings/logs/%.log:
	@mkdir -p $(@D)
	signoff sim $(CROSSING_CONFIG) $(*F) --corner $(*D) $(if $(filter ota_op,$(*F)),--schematic) --samples 0 -j 1 \
	  --out build/crossings/runs/$* > $@.part 2>&1; \
	  echo "exit status $$?" >> $@.part; mv $@.part $@

clean:
	rm -rf build
