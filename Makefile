# tundra-rx build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := tia_core tia_replica bias_tree test_dac comparator gain_loop
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac loop noise dc dac power selftest recovery op model logic dcwide eyewide settlewide startwide psrr gainloop window idle
CORNERS := tt_027C_1v80 ss_n40C_1v62 ss_125C_1v62 ff_n40C_1v98 ff_125C_1v98

.PHONY: extracted wide-figures all netlists stimuli cosim model logic flow fault-model datasheet-plots layout layout-picture check-tools sim test unit signoff headroom pending crossings clean

all: sim

# check the tools
check-tools:
	@for tool in xschem ngspice verilator iverilog magic signoff $(PYTHON); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "missing PDK: $(XSCHEMRC) not found (set PDK_ROOT)" >&2; exit 1; }

# netlist the leaf cells
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | check-tools
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no subcircuit" >&2; exit 1; }

# draw every drawn block
# Each script in layout/ but the shared procedures and the amplifier draws one block in its own
# Magic run. Magic runs every time, because it takes seconds and a stale GDS
# would hide a broken script.
LAYOUTS := $(filter-out draw amplifier,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: | check-tools
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "drawing $$cell"; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1 || { tail -n 20 build/layout/$$cell.log >&2; exit 1; }; \
	  test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log >&2; echo "magic wrote no build/layout/$$cell.gds" >&2; exit 1; }; \
	  grep "^$$cell:" build/layout/$$cell.log; \
	done

# extract every drawn block and merge its parallel fingers
# signoff extract writes Magic's extraction of each block (one line a finger,
# with the wiring capacitance) to build/extracted; merge_fingers.py puts the
# fingers of each transistor on one line in build/merged, which the
# configurations in signoff/ name as each block's extraction. ngspice then
# evaluates 225 transistor lines for the whole receiver in place of 1,169
# fingers.
extracted: netlists layout
	@rm -rf build/extracted build/merged && mkdir -p build/merged
	@signoff extract layout/extraction.toml --to build/extracted >build/extracted.log 2>&1 || { cat build/extracted.log >&2; exit 1; }
	@for cell in $(CELLS); do \
	  test -s build/extracted/$$cell.spice || { cat build/extracted.log >&2; echo "no extraction of $$cell" >&2; exit 1; }; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# draw the committed picture of the layout
layout-picture: layout
	@$${PYTHON_EXE:-python3} scripts/layout_png.py

# write the PRBS7 light of the wide-range eye bench
stimuli: build/stimuli/prbs7_light.spice

build/stimuli/prbs7_light.spice: scripts/prbs7_light.py benches/measure.py
	@mkdir -p build/stimuli
	@$(PYTHON) scripts/prbs7_light.py --bits 1800 $@

# build the sequencer library for d_cosim
cosim: build/cosim/selftest_cosim.so

build/cosim/selftest_cosim.so: rtl/selftest_seq.sv rtl/selftest_cosim.sv scripts/build_cosim.sh
	@scripts/build_cosim.sh build/cosim

# build the real-number model's runs
model: build/model/obj/model_bench

build/model/obj/model_bench: model/tundra_rx_model.sv model/model_bench.sv | check-tools
	@mkdir -p build/model
	@echo "verilating the model bench"
	@verilator --binary --timing -O2 -Wall --top-module model_bench -Mdir build/model/obj -o model_bench \
	  model/tundra_rx_model.sv model/model_bench.sv >build/model/verilator.log 2>&1 || { tail -n 20 build/model/verilator.log >&2; exit 1; }

# build the sequencer bench on the model
# The sequencer has no timeunit of its own, so Verilator is given one.
logic: build/logic/obj/selftest_bench

build/logic/obj/selftest_bench: rtl/selftest_seq.sv model/tundra_rx_model.sv benches/logic/selftest_bench.sv | check-tools
	@mkdir -p build/logic
	@echo "verilating the sequencer bench"
	@verilator --binary --timing -O2 -Wall -j 2 --timescale 1ns/1ps --top-module selftest_bench -Mdir build/logic/obj -o selftest_bench \
	  rtl/selftest_seq.sv model/tundra_rx_model.sv benches/logic/selftest_bench.sv >build/logic/verilator.log 2>&1 || { tail -n 20 build/logic/verilator.log >&2; exit 1; }

# run every bench at typical and print the rows
sim: netlists stimuli cosim model logic layout extracted
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; signoff sim signoff/tundra.toml $$bench --corner tt_027C_1v80 || exit 1; \
	done
	@echo "== results at tt_027C_1v80, schematic"
	@head -n 2 build/signoff/tundra.sim.ac/spec/table.md
	@for bench in $(BENCHES); do \
	  if [ -f build/signoff/tundra.sim.$$bench/spec/table.md ]; then tail -n +3 build/signoff/tundra.sim.$$bench/spec/table.md; fi; \
	done

# run what CI runs
# The headroom and wide-range figures run beside signoff run, each bench in
# its own run folder, on the sources already built (-o keeps make from
# drawing the layout again under signoff run), and fill the cores that the
# last benches of signoff run leave idle. Each log is printed when all three
# have ended, and any failure fails the target.
test: netlists stimuli cosim model logic layout extracted unit
	@$(MAKE) --no-print-directory -o netlists -o stimuli -o layout -o extracted headroom >build/headroom.log 2>&1 & headroom=$$!; \
	$(MAKE) --no-print-directory -o netlists -o stimuli -o layout -o extracted wide-figures >build/wide-figures.log 2>&1 & wide=$$!; \
	$(MAKE) --no-print-directory signoff; signoff_status=$$?; \
	wait $$headroom; headroom_status=$$?; wait $$wide; wide_status=$$?; \
	cat build/headroom.log build/wide-figures.log; \
	[ $$headroom_status -eq 0 ] || echo "headroom failed" >&2; \
	[ $$wide_status -eq 0 ] || echo "wide-figures failed" >&2; \
	[ $$signoff_status -eq 0 ] && [ $$headroom_status -eq 0 ] && [ $$wide_status -eq 0 ]
	@$(MAKE) --no-print-directory datasheet-plots pending

unit:
	@echo "== measurement tests"
	@$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# The receiver's configuration runs beside the block configurations, which
# run one after another: each fills the cores that the other's long last runs
# leave idle. Its log is printed when it ends, and any failure fails the target.
signoff:
	@mkdir -p build
	@signoff run signoff/tundra.toml >build/signoff-tundra.log 2>&1 & tundra=$$!; \
	status=0; for config in $(filter-out signoff/tundra.toml,$(CONFIGS)); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	wait $$tundra || status=1; \
	echo "== signoff run signoff/tundra.toml"; cat build/signoff-tundra.log; \
	exit $$status

# check the operating-point margins at every corner
# No locked row reads these margins, so signoff run leaves the bench out. Every
# stacked device must keep the stack budget of 50 mV above V_dsat. The bench
# finds one finger of each device of the extracted core by its terminals.
headroom: netlists layout extracted
	@for corner in $(CORNERS); do \
	  echo "== operating point at $$corner"; \
	  output=$$(signoff sim signoff/tundra.toml op --corner $$corner --samples 0) || { echo "$$output" >&2; exit 1; }; \
	  report=$$(echo "$$output" | grep '^op ') || { echo "$$output" >&2; echo "no report of the op bench" >&2; exit 1; }; \
	  echo "$$report"; \
	  echo "$$report" | awk '{ if (match($$0, /worst_margin_mv=-?[0-9.]+/)) { value = substr($$0, RSTART + 16, RLENGTH - 16) + 0; if (value >= 50) exit 0; print "headroom below 50 mV: " value " mV"; exit 1 } print "no worst_margin_mv in the report"; exit 1 }' || exit 1; \
	done

# print the wide-range figures that no row reads
# Supply rejection, the gain loop's own loop and the window's thresholds are
# datasheet figures, so signoff run leaves their benches out. The three loops
# run side by side, each in its own run folder.
wide-figures: netlists stimuli layout extracted
	@pids=; for bench in psrr gainloop window; do \
	  ( for corner in $(CORNERS); do \
	      output=$$(signoff sim signoff/tundra.toml $$bench --corner $$corner --samples 0 2>&1) || { echo "$$output"; echo "$$bench failed at $$corner"; exit 1; }; \
	      echo "$$output" | grep "^$$bench " || { echo "$$output"; echo "$$bench printed no figures at $$corner"; exit 1; }; \
	    done ) >build/$$bench.figures 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for bench in psrr gainloop window; do echo "== $$bench"; cat build/$$bench.figures; done; \
	exit $$failed

# run the benches at the crossings of the supply, temperature and process ranges
crossings: netlists cosim layout extracted
	@$(PYTHON) scripts/crossings.py

# run the sequencer's OpenROAD flow and time it at the slow and fast corners
flow:
	@$(PYTHON) flow/run_flow.py

# show the R_L fault's effect on the model
# The fault is applied to a copy of the tracked sources, and the model bench
# runs there at tt_027C_1v80, so that its bandwidth can be read against the
# clean design's.
fault-model:
	@rm -rf build/fault-model && mkdir -p build/fault-model
	@git ls-files | tar cf - -T - | tar xf - -C build/fault-model
	@cd build/fault-model && patch -s -p1 <tests/faults/rl_half_length.patch && $(MAKE) -s netlists layout extracted model
	@echo "== model bench with R_L at half length"
	@cd build/fault-model && signoff sim signoff/tundra.toml model --corner tt_027C_1v80 --samples 0 | head -n 1

# draw the datasheet plots from the last signoff run
datasheet-plots:
	@echo "== datasheet plots"
	@$(PYTHON) scripts/datasheet_plots.py

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
