# WAIRA receiver lane

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, and when many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >/dev/null
	@test -s $@

.PHONY: deps test signoff check lane model clean
# apt packages are installed by .ci/run before make runs; python packages here
deps:
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pip install -q -r requirements.txt

test: netlists
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; SIGNOFF OPEN exits 0, FAIL and ERROR do not
signoff: netlists
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

check: deps netlists test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
