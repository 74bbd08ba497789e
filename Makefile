# WAIRA receiver lane

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
RUNS := build/run
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.DEFAULT_GOAL := lane

.PHONY: netlists
netlists: $(NETLISTS)

# the drawn vco: the kit PCell gives the Nx=2 npn, Magic writes the GDS, then EXTBlock goes over its rppd bodies
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/vco.gds build/layout/vco.latchup.txt

build/layout/vco.gds: layout/vco.tcl layout/extblock.py layout/npn.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/npn.py $(dir $@)npn13G2_x2.gds 2
	cd $(dir $@) && rm -f *.mag vco.gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/vco.tcl) > magic.log 2>&1
	@test -s $@
	$(PYTHON) layout/extblock.py $@

# doc/img/vco_layout.png from the drawn vco, in the kit's layer colours
.PHONY: layout-picture
layout-picture: build/layout/vco.gds
	$(PYTHON) layout/picture.py $< doc/img/vco_layout.png

# latch-up rule LU.b part by part, which the kit's deck takes shape by shape; a finding stops the build
build/layout/vco.latchup.txt: build/layout/vco.gds layout/latchup.py
	$(PYTHON) layout/latchup.py $< | tee $@.tmp && mv $@.tmp $@

# xschem exits 1 without a netlist where HOME has no .xschem, and when many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >/dev/null
	@test -s $@

.PHONY: deps test signoff check lane model clean lint logic
# apt packages are installed by .ci/run before make runs; python packages here
deps:
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pip install -q -r requirements.txt

test: netlists
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; SIGNOFF OPEN exits 0, FAIL and ERROR do not. The configurations
# run side by side: the last one prints as it goes, the others into build/signoff_NAME.log, printed after it
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@mkdir -p build; configs="$(SIGNOFF_CONFIGS)"; last=$${configs##* }; \
	run_one() { \
	  echo "== signoff run $$1, started $$(date -u '+%F %T UTC')"; \
	  status=0; signoff run $$1 || status=$$?; \
	  echo "== signoff run $$1, ended $$(date -u '+%F %T UTC')"; \
	  echo "== CPU and wall seconds of each bench and corner"; \
	  grep -H -E "^(cpu_s|wall_s) = " build/signoff/$$(basename $$1 .toml)/spec/*/*/command.log || echo "no bench printed its times"; \
	  return $$status; \
	}; \
	for config in $$configs; do \
	  [ $$config = $$last ] && continue; name=build/signoff_$$(basename $$config .toml); \
	  rm -f $$name.status; ( run_one $$config > $$name.log 2>&1; echo $$? > $$name.status ) & \
	done; \
	failed=0; run_one $$last || failed=1; wait; \
	for config in $$configs; do \
	  [ $$config = $$last ] && continue; name=build/signoff_$$(basename $$config .toml); \
	  cat $$name.log; [ "$$(cat $$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	exit $$failed

check: deps netlists layout lint test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# training trace of the model at tt with the RTL in Icarus, for the datasheet
.PHONY: training-plot
training-plot:
	$(PYTHON) -m waira.plots --curves waira/data/curves_tt.json --out $(RUNS)/training --png doc/img/training_tt.png

# the datasheet's figures table from the last signoff run in build/signoff (RUN names that run)
RUN ?= signoff run of $(shell git rev-parse --short HEAD 2>/dev/null)
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py --run "$(RUN)" --out doc/datasheet_figures.rst \
	  signoff/waira.toml=build/signoff/waira/spec/values.csv signoff/vco.toml=build/signoff/vco/spec/values.csv

clean:
	rm -rf build

# main job: the transistor lane at typical, its figures and its eye
lane: netlists
	mkdir -p build
	$(PYTHON) -m waira.bench lane --corner tt --out $(RUNS)/lane.tt --plot doc/img/eye_tt.png | tee build/lane_tt.txt

model: netlists layout
	$(PYTHON) -m waira.bench model --corner $(or $(CORNER),tt) --out $(RUNS)/model.$(or $(CORNER),tt)

# the full 1:64 demultiplexer at one corner (CORNER=slow and so on), 20 to 36 CPU minutes
demux: netlists
	mkdir -p build
	$(PYTHON) -m waira.bench demux --corner $(or $(CORNER),tt) --out $(RUNS)/demux.$(or $(CORNER),tt) \
	  | tee build/demux_$(or $(CORNER),tt).txt

# the lane running free with the data idle from its operating point, slow nodes in 1 ns windows (CORNER=slow and so on)
.PHONY: idle
idle: netlists
	mkdir -p build
	$(PYTHON) tools/idle_run.py --corner $(or $(CORNER),tt) --out $(RUNS)/idle.$(or $(CORNER),tt) | tee build/idle_$(or $(CORNER),tt).txt

# design review R4: transmitter stepped from the computed start, and vf 5 mV high
r4: netlists
	mkdir -p build
	for shift in 0 0.25 0.5; do \
	  $(PYTHON) -m waira.bench lane --corner tt --tx-shift-ui $$shift --out $(RUNS)/r4.tx$$shift > build/r4_tx$$shift.txt & \
	done; \
	$(PYTHON) -m waira.bench lane --corner tt --vf-offset 0.005 --out $(RUNS)/r4.vf5mv > build/r4_vf5mv.txt; wait
	grep -H -E "^(errors|first_clean_ui|eye_width_ui|eye_height_mv|phase_drift_ui) " build/r4_*.txt

# the logic RTL: Verilator lint and a Yosys read and synthesis, both clean
RTL := $(sort $(wildcard rtl/*.sv))
RTL_TOP := waira_logic

lint:
	@mkdir -p build/logic
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL)
	yosys -q -l build/logic/yosys.log -p "read_slang $(RTL) --top $(RTL_TOP); hierarchy -check -top $(RTL_TOP); \
	  proc; check -assert; synth -top $(RTL_TOP); check -assert"
	@! grep -E "^Warning:" build/logic/yosys.log

# the logic bench: cocotb cases around the acquisition model and the reset test, in Icarus
logic:
	mkdir -p build
	$(PYTHON) -m waira.logic_bench --out build/logic | tee build/logic.txt

# the logic through the kit's stock OpenROAD flow (also a signoff bench), and a picture of the routed block
.PHONY: flow flow-image
flow:
	mkdir -p build
	$(PYTHON) -m waira.flow --out build/flow | tee build/flow.txt

flow-image:
	klayout -zz -r flow/image.py -rd gds=build/flow/results/ihp-sg13g2/waira_logic/base/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd png=doc/img/flow_final.png
