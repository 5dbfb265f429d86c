# Gayqo make targets

CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/gayqo.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR := /tmp

.PHONY: all loop carry dac plot mode osc layout gds layout-plot model model-params budget datasheet crossings crossings-supply logic unit flow flow-start test clean

all: test

# Transistor loop started near lock
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Fine code steps across the DAC's major carry in the bank where the corner locks (make carry CORNER=ss)
carry:
	signoff sim $(CONFIG) carry --corner $(CORNER)

# The fine DAC alone at DC: span and static DNL over all 256 codes
dac:
	signoff sim $(CONFIG) dac --corner $(CORNER)

# Lock transient plot from the last make loop run (needs matplotlib)
plot:
	$(PYTHON) benches/plot_lock.py build/signoff/gayqo.sim.loop/spec/loop/$(CORNER) doc/lock_transient_$(CORNER).png

# Tanks started in the other quadrature mode
mode:
	signoff sim $(CONFIG) mode --corner $(CORNER)

# Coverage, bank table, fine range, swing and DNL (osc), quadrature error (quad) and phase noise by source from the
# ISF and .noise (noise) at tt and TEMP, each bench at its own codes nearest 3.2 GHz, then one table of their figures.
# The benches run side by side into build/signoff/BENCH.tTEMP, without mismatch samples, and share SPICE_SLOTS
# ngspice runs at once.
OSC_BENCHES := osc quad noise
SPICE_SLOTS ?= $(shell nproc)
osc:
	@mkdir -p build/signoff
	@pids=""; for bench in $(OSC_BENCHES); do \
	  out=build/signoff/$$bench.t$(TEMP); \
	  echo "osc: $$bench at tt and $(TEMP) C into $$out, log in $$out.log"; \
	  SPICE_SLOTS=$(SPICE_SLOTS) /usr/bin/time -f "cpu_user_s = %U\ncpu_system_s = %S\nwall_s = %e" -o $$out.cpu \
	    signoff sim $(CONFIG) $$bench --corner tt --at temp=$(TEMP) --samples 0 -j 1 --out $$out > $$out.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(OSC_BENCHES); do \
	  out=build/signoff/$$bench.t$(TEMP); \
	  echo "osc: $$bench finished, $$(tr '\n' ' ' < $$out.cpu)"; \
	done; \
	$(PYTHON) benches/osc_report.py --corner tt --temp $(TEMP) \
	  $(foreach bench,$(OSC_BENCHES),build/signoff/$(bench).t$(TEMP)) || status=1; \
	exit $$status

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

# The logic through the OpenROAD flow on sky130hd, then OpenSTA on the routed design at each corner
# make test leaves it to the flow bench, which runs it during sign-off beside the long benches
# whenever build/flow is missing or older than the RTL or flow/.
flow: build/flow/flow_run.txt

build/flow/flow_run.txt: $(RTL) $(wildcard flow/*)
	$(PYTHON) flow/run_flow.py build/flow

# Drawn oscillator core with both banks, its extraction (capacitance only) and the fingers merged
# back into their devices, which the benches simulate in half the time of one device a finger
layout: gds
	signoff extract signoff/qvco_core.toml qvco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/qvco_core.spice build/extracted/qvco_core_merged.spice

gds:
	$(PYTHON_EXE) layout/qvco_core.py

# Layout picture from the last make layout
layout-plot:
	$(PYTHON_EXE) layout/plot_layout.py build/layout/qvco_core.gds doc/layout_qvco_core.png

# Each block's shortest bench and the divider chain at the crossing corners and the sign-off corners, into doc/crossings.md
# A finished run keeps its log, so a second make crossings only rewrites the table
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_low ss_passive_low ff_passive_high
SIGNOFF_CORNERS := tt ss ff
BLOCK_BENCHES := tspc_div2_tb cml_div2_tb cml2cmos_tb bbpd_tb bias_tb div
CROSSING_RUNS := $(foreach bench,$(BLOCK_BENCHES) mode,$(foreach corner,$(SIGNOFF_CORNERS) $(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
BLOCK_RUNS := $(filter-out build/crossings/mode.%,$(CROSSING_RUNS))
MODE_RUNS := $(filter build/crossings/mode.%,$(CROSSING_RUNS))
ANALOG := $(wildcard analog/*.sp)

# The osc, quad and duty benches at the supply and temperature crossings, into doc/crossings_supply.md
SUPPLY_CORNERS := tt_low_cold tt_low_hot tt_high_cold tt_high_hot ss_low_cold ss_high_cold ss_high_hot ff_low_cold ff_low_hot ff_high_hot
SUPPLY_RUNS := $(foreach bench,osc quad duty,$(foreach corner,$(SIGNOFF_CORNERS) $(SUPPLY_CORNERS),build/crossings/$(bench).$(corner).log))

# Block testbenches and the divider chain two at a time, then the mode bench alone, since it runs two decks at once itself
crossings:
	$(MAKE) -j2 $(BLOCK_RUNS)
	$(MAKE) -j1 $(MODE_RUNS)
	$(PYTHON) benches/crossings.py build/crossings doc/crossings.md

# Six runs at a time, though the osc bench runs several decks at once itself. Every crossing run leaves out the mismatch samples.
crossings-supply:
	$(MAKE) -j6 $(SUPPLY_RUNS)
	$(PYTHON) benches/crossings.py build/crossings doc/crossings_supply.md supply

build/crossings/%.log: $(ANALOG) $(CROSSINGS) $(CONFIG) $(filter-out benches/crossings.py,$(wildcard benches/*.py)) $(wildcard benches/*_tb.sp)
	@mkdir -p build/crossings
	@bench=$(basename $*); corner=$(subst .,,$(suffix $*)); \
	case " $(SIGNOFF_CORNERS) " in *" $$corner "*) config=$(CONFIG);; *) config=$(CROSSINGS);; esac; \
	echo "crossings: $$bench at $$corner ($$config)"; \
	/usr/bin/time -f "cpu_user_s = %U\ncpu_system_s = %S" -o $@.cpu signoff sim $$config $$bench --corner $$corner --samples 0 --out build/crossings/$* > $@.part 2>&1; \
	status=$$?; cat $@.cpu >> $@.part; echo "exit = $$status" >> $@.part; rm -f $@.cpu; mv $@.part $@; \
	tail -3 $@ | sed "s/^/crossings: $$bench $$corner: /"

# Datasheet from the latest sign-off tables of build/signoff/ and the committed plots
datasheet:
	$(PYTHON) benches/datasheet.py

# Noise budget by source from a model run at tt, with its plot (needs matplotlib)
# BUDGET_RUN names the run folder; left empty, the newer of the two model runs at tt is taken
BUDGET_RUN ?=
BUDGET_PLOT ?= doc/phase_noise_tt.png
budget:
	$(PYTHON) benches/budget.py --plot $(BUDGET_PLOT) $(if $(BUDGET_RUN),--run $(BUDGET_RUN))

# Everything from source, then sign-off on each configuration, the noise budget of its model run, the open list
# and each configuration's verdict last, so that the end of a CI log names what failed
# The other configurations run beside the whole block's, which prints as it goes
# The flow of the logic is not listed, because the flow bench runs it inside sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

# Start the flow in the background where build/flow is stale, so that it runs beside everything else at
# the default priority, as one of the longest chains of the run; the flow bench of the sign-off run waits
# for it through build/flow.lock
flow-start:
	@mkdir -p build
	@echo "make flow in the background, log in build/flow_background.log"
	@( $(MAKE) --no-print-directory flow > build/flow_background.log 2>&1 & )

test: flow-start unit logic synth cosim layout
	@mkdir -p build
	@for config in $(OTHER_CONFIGS); do \
	  echo "signoff run $$config in the background, log in build/signoff_$$(basename $$config .toml).log"; \
	  signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & \
	done; \
	echo "signoff run $(CONFIG)"; \
	signoff run $(CONFIG) | tee build/signoff_$$(basename $(CONFIG) .toml).log; \
	wait
	@status=0; for config in $(OTHER_CONFIGS); do \
	  echo "signoff run $$config:"; cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	for config in $(CONFIGS); do \
	  tail -1 build/signoff_$$(basename $$config .toml).log | grep -qE "^SIGNOFF (PASS|OPEN)" || status=1; \
	done; \
	echo "make budget on the model run of this sign-off at tt, plot in build/"; \
	$(MAKE) --no-print-directory budget BUDGET_RUN=build/signoff/gayqo/spec/model/tt \
	  BUDGET_PLOT=build/phase_noise_tt.png || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	echo "Lines of the sign-off logs that name a failure or a time-out (at most 20 each):"; \
	for config in $(CONFIGS); do \
	  grep -iE "fail|not measured|time-?out|timed out" build/signoff_$$(basename $$config .toml).log | grep -v "^SIGNOFF" | tail -20; \
	done; \
	echo "Verdicts:"; \
	for config in $(CONFIGS); do tail -1 build/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
