# Gayqo make targets

CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/gayqo.toml
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all loop carry plot mode osc layout model model-params budget datasheet crossings logic unit test clean

all: test

# Transistor loop started near lock
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Fine code steps across the DAC's carries at bank 3, where ss locks (make carry CORNER=ss)
carry:
	signoff sim $(CONFIG) carry --corner $(CORNER)

# Lock transient plot from the last make loop run (needs matplotlib)
plot:
	$(PYTHON) benches/plot_lock.py build/signoff/gayqo.sim.loop/spec/loop/$(CORNER) doc/lock_transient_$(CORNER).png

# Tanks started in the other quadrature mode
mode:
	signoff sim $(CONFIG) mode --corner $(CORNER)

# Bank table, fine law and DNL of the oscillator at tt and TEMP
osc:
	signoff sim $(CONFIG) osc --corner tt --at temp=$(TEMP)

# Logic and measurement tests
RTL := $(sort $(wildcard rtl/*.sv))

logic: build/logic/bb_filter_tb.vvp
	vvp -n $<
	$(PYTHON) benches/blocks.py logic

build/logic/bb_filter_tb.vvp: $(RTL) tests/bb_filter_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $(RTL) tests/bb_filter_tb.sv

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL); synth -top gayqo_ctrl; tee -q -o build/synth/stat.txt stat" > /dev/null
	@grep -E "cells$$|DFF" build/synth/stat.txt | sed 's/^ */synth: /'
	@echo "synth: gayqo_ctrl maps in Yosys, log in build/synth/yosys.log"

cosim:
	mkdir -p build
	ngspice -b tests/cases/cosim_smoke.sp > build/cosim_smoke.log 2>&1 || { tail -20 build/cosim_smoke.log; exit 1; }
	@grep -E "failures" build/cosim_smoke.log

unit:
	$(PYTHON) -m pytest -q tests

# Loop model around the real logic, with its block runs and fit at one corner
# Each corner has its own folder, because signoff sim empties its folder first
model:
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/gayqo.model.$(CORNER)

# Fitted parameters of the latest model runs into tests/cases/, one file a corner
model-params:
	@for corner in tt ss ff; do \
	  latest=$$(ls -t build/signoff/gayqo.model.$$corner/spec/model/$$corner/model.params \
	    build/signoff/gayqo/spec/model/$$corner/model.params 2>/dev/null | head -1); \
	  if [ -z "$$latest" ]; then echo "model-params: no model run at $$corner (make model CORNER=$$corner)"; exit 1; fi; \
	  echo "model-params: $$latest -> tests/cases/model_$$corner.params"; \
	  cp $$latest tests/cases/model_$$corner.params; \
	done

# Targets of later work
layout budget datasheet crossings:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

# Everything from source, then sign-off on each configuration, then the open list
test: unit logic synth cosim
	@mkdir -p build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  tail -1 build/signoff_$$(basename $$config .toml).log | grep -qE "^SIGNOFF (PASS|OPEN)" || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
