CONFIG := signoff/panhold.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
LOOP_RUN := build/signoff/panhold.sim.loop/spec/loop/tt

.PHONY: setup rtl test loop loop-pi2 loop-behavioural params model-speed signoff crossings clean

# SET-UP
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# LOGIC FOR D_COSIM
# Build the vvp with the iverilog on PATH (Icarus 13.0, the release of ngspice's libvvp).
# Debian's /usr/bin/iverilog is 12.0, and ngspice stops on a vvp file of that version.
# The loop bench compiles its own copy at each corner, with the codes that it picks from that
# corner's parameter table. These defaults are the ones it picks at tt.
ACQUISITION_CODE ?= 13
TRACKING_CODE ?= 31
LOGIC_BUILD := build/logic
SCHEDULE_RTL := rtl/schedule_cosim.sv rtl/schedule.sv

.PHONY: schedule-synth test-schedule logic-synth logic-reset test-logic logic-bench logic-bench-synthetic FORCE
LOGIC_RTL := rtl/regs.sv rtl/sequencer.sv rtl/band_search.sv rtl/schedule.sv rtl/trim.sv rtl/monitor.sv \
	rtl/panhold_logic.sv
LATCHES := t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*

rtl: $(LOGIC_BUILD)/schedule_cosim.vvp

# The codes file changes only when the codes do, so a new code rebuilds the vvp.
$(LOGIC_BUILD)/codes: FORCE
	@mkdir -p $(@D)
	@echo "$(ACQUISITION_CODE) $(TRACKING_CODE)" | cmp -s - $@ || echo "$(ACQUISITION_CODE) $(TRACKING_CODE)" > $@

$(LOGIC_BUILD)/schedule_cosim.vvp: $(SCHEDULE_RTL) $(LOGIC_BUILD)/codes
	iverilog -g2012 -DACQUISITION_CODE=$(ACQUISITION_CODE) -DTRACKING_CODE=$(TRACKING_CODE) \
		-s schedule_cosim -o $@ $(SCHEDULE_RTL)

schedule-synth:
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/schedule_synth.log -p "read_slang rtl/schedule.sv --top schedule; synth -top schedule; check -assert"

# WHOLE LOGIC
logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/logic_synth.log -p "read_slang $(LOGIC_RTL) --top panhold_logic; \
		synth -top panhold_logic; check -assert; select -assert-none $(LATCHES); stat"

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s logic_reset -o $(LOGIC_BUILD)/logic_reset.vvp benches/logic_reset.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_BUILD)/logic_reset.vvp | tee $(LOGIC_BUILD)/logic_reset.log
	grep -q "^reset_unknown_outputs = 0$$" $(LOGIC_BUILD)/logic_reset.log

test-logic: setup
	$(RUN) $(PYTHON) -m pytest -q tests/test_schedule.py tests/test_band_search.py tests/test_monitor.py \
		tests/test_trim.py tests/test_regs.py tests/test_sequencer.py tests/test_harness.py tests/test_logic_bench.py

logic-bench: setup
	$(RUN) $(PYTHON) benches/logic.py

# The same cases on synthetic corners, which check the logic apart from the state of the blocks
logic-bench-synthetic: setup
	$(PYTHON) tests/synthetic_corner.py $(LOGIC_BUILD)/synthetic
	PANHOLD_PARAMS=$(CURDIR)/$(LOGIC_BUILD)/synthetic $(RUN) $(PYTHON) benches/logic.py

test-schedule: setup
	$(RUN) $(PYTHON) -m pytest -q tests/test_schedule.py

# TESTS
test: setup rtl
	$(RUN) $(PYTHON) -m pytest -q tests

# CLOSED LOOP AT TT
# signoff sim exits 1 while any row of the bench is unmeasured, so the plot's presence decides.
loop: setup rtl
	rm -f $(LOOP_RUN)/lock_transient.png
	-$(RUN) signoff sim $(CONFIG) loop --corner tt
	@mkdir -p doc/plots
	cp $(LOOP_RUN)/lock_transient.png doc/plots/lock_transient_tt.png

# STRETCH STEP AT TT
# The pi/2 step gates nothing, so it runs here and not in the sign-off, and only its settling run.
# signoff sim exits 1 for the rows that this run leaves unmeasured, so the printed figure decides.
LOOP_PI2_RUN := build/loop_pi2
loop-pi2: setup rtl
	-LOOP_STEP=pi2 $(RUN) signoff sim $(CONFIG) loop --corner tt --out $(LOOP_PI2_RUN)
	grep "^settle_cycles_pi2 = " $(LOOP_PI2_RUN)/spec/loop/tt/command.log

# MODEL PARAMETER TABLES
# The model bench measures the blocks at each corner and leaves its table in its run folder. With
# MODEL_BLOCKS_ONLY set it stops there, and signoff sim then exits 1 for the rows it left unmeasured,
# so the tables' presence decides. One signoff run takes every corner, PARAMS_JOBS at a time, because
# a second run on the same bench is refused while the first holds its folder. A corner whose bench
# stopped keeps its old table and fails the target.
CORNERS := tt ss ff
PARAMS_JOBS ?= 2
MODEL_RUN := build/signoff/panhold.sim.model/spec/model
comma := ,
empty :=
space := $(empty) $(empty)

params: setup
	@rm -f $(CORNERS:%=$(MODEL_RUN)/%/params.json)
	-MODEL_BLOCKS_ONLY=1 $(RUN) signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(strip $(CORNERS))) \
		-j $(PARAMS_JOBS)
	@missing=""; for corner in $(CORNERS); do \
		if test -s $(MODEL_RUN)/$$corner/params.json; then \
			cp $(MODEL_RUN)/$$corner/params.json panhold/params/$$corner.json; \
		else missing="$$missing $$corner"; fi; \
	done; \
	test -z "$$missing" || { echo "no parameter table at$$missing"; exit 1; }

# SPEED OF THE LOGIC ON THE MODEL
# A fixed stretch of a cold start at tt through cocotb and Icarus on one thread. It is a benchmark
# for the notes and gates nothing, because its figure depends on the machine's load.
model-speed: setup
	$(RUN) $(PYTHON) benches/model_speed.py

loop-behavioural: setup
	$(RUN) $(PYTHON) benches/loop_behavioural.py

signoff: setup rtl
	$(RUN) signoff run $(CONFIG)

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Each block's shortest bench and the closed loop's late and early steps once at each crossing,
# outside CI. The target fails while any run misses a row or gives no figure.
crossings: setup
	$(RUN) $(PYTHON) -m pytest -q crossings/test_crossings.py crossings/test_divider_states.py
	$(RUN) crossings/run.sh

clean:
	rm -rf build
