# colamp: netlists, benches, sign-off, tests and plots
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BENCH ?= function
CORNER ?= typ
OUT ?= build/signoff/sim

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: netlists benchlib sim signoff test plots clean
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist -N $*.spice $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

benchlib: build/benchlib/loopprobe_stages.spice build/benchlib/colamp_schematic.spice

build/benchlib/loopprobe_stages.spice: benches/lib/make_loopprobe.py spice/stage1.spice spice/stage2.spice spice/stage3.spice
	$(PYTHON) benches/lib/make_loopprobe.py $@

build/benchlib/colamp_schematic.spice: benches/lib/make_schematic_top.py spice/stage1.spice spice/colamp.spice
	$(PYTHON) benches/lib/make_schematic_top.py $@

sim: netlists benchlib
	signoff sim signoff/colamp.toml $(BENCH) --corner $(CORNER) --out $(OUT)

signoff: netlists benchlib layout
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit $$?; done

test:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	$(PYTHON) -m pytest -q tests

plots: netlists benchlib
	signoff sim signoff/colamp.toml function --corner typ --out build/signoff/plots_fn
	signoff sim signoff/colamp.toml staircase --corner typ --out build/signoff/plots_st
	signoff sim signoff/colamp.toml settling --corner typ --out build/signoff/plots_se
	signoff sim signoff/colamp.toml model --corner typ --out build/signoff/plots_mo
	$(PYTHON) doc/plots.py build/signoff/plots_fn/spec/function/typ build/signoff/plots_st/spec/staircase/typ build/signoff/plots_se/spec/settling/typ build/signoff/plots_mo/spec/model/typ

# short benches at the crossings into doc/crossings.md, outside CI (BENCHES="clkgen reader" for some)
.PHONY: crossings
crossings: netlists benchlib
	$(PYTHON) benches/crossings.py $(BENCHES)

# the results tables of README.md and doc/datasheet.md from the last `make signoff`
.PHONY: results
results:
	$(PYTHON) doc/results.py

# the error-and-noise model's bench at one corner (make model CORNER=slow)
.PHONY: model
model: netlists
	signoff sim signoff/colamp.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# each op-amp device's regime and the open-loop gain at slow and fast (opamp bench, outside CI)
.PHONY: regime
regime: netlists
	for c in slow fast; do signoff sim signoff/colamp.toml opamp --corner $$c --out build/signoff/regime_$$c || exit 1; \
	  grep -h '^m[a-z0-9]*:' build/signoff/regime_$$c/spec/opamp/$$c/run.log; done

# stage 1 drawn in batch Magic into build/layout/stage1.gds
.PHONY: layout
layout: build/layout/stage1.gds

build/layout/stage1.gds: layout/stage1.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/stage1.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/magic.log)"; exit 1; }

clean:
	rm -rf build
