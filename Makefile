# colamp: sampled column amplifier IP (SKY130). Build netlists, run benches, sign off, test.
#   make netlists                      xschem leaf cells -> build/netlist/<cell>.spice
#   make benchlib                      the stability bench's probe copies of the stages -> build/benchlib/
#   make schematics                    generated schematics (bootsw, clkgen) again into build/gen/
#   make sim BENCH=function CORNER=typ one bench at one corner (signoff sim)
#   make signoff                       the whole sign-off run on every configuration in signoff/
#   make test                          the tests of measure/ and of the bench tools (pytest)
#   make plots                         the datasheet's plots, from a function and a staircase run at typ
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BENCH ?= function
CORNER ?= typ
OUT ?= build/signoff/sim

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

GENERATED := build/gen/bootsw.sch build/gen/clkgen.sch build/gen/clkgen.sym

.PHONY: netlists schematics benchlib sim signoff test plots clean
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist -N $*.spice $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

schematics: $(GENERATED)

build/gen/bootsw.sch: xschem/gen/bootsw_sch.py
	@mkdir -p build/gen
	$(PYTHON) xschem/gen/bootsw_sch.py $@

build/gen/clkgen.sch build/gen/clkgen.sym &: xschem/gen/clkgen_sch.py
	@mkdir -p build/gen
	$(PYTHON) xschem/gen/clkgen_sch.py build/gen

benchlib: build/benchlib/loopprobe_stages.spice

build/benchlib/loopprobe_stages.spice: benches/lib/make_loopprobe.py spice/stage1.spice spice/stage2.spice spice/stage3.spice
	$(PYTHON) benches/lib/make_loopprobe.py $@

sim: netlists benchlib
	signoff sim signoff/colamp.toml $(BENCH) --corner $(CORNER) --out $(OUT)

signoff: netlists schematics benchlib
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit $$?; done

test:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	$(PYTHON) -m pytest -q tests

plots: netlists benchlib
	signoff sim signoff/colamp.toml function --corner typ --out build/signoff/plots_fn
	signoff sim signoff/colamp.toml staircase --corner typ --out build/signoff/plots_st
	$(PYTHON) docs/plots.py build/signoff/plots_fn/spec/function/typ build/signoff/plots_st/spec/staircase/typ

clean:
	rm -rf build
