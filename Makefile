CONFIG := signoff/panhold.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
LOOP_RUN := build/signoff/panhold.sim.loop/spec/loop/tt

.PHONY: setup rtl test loop loop-behavioural signoff clean

# SET-UP
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# LOGIC FOR D_COSIM
rtl: setup
	$(MAKE) -C rtl

# TESTS
test: rtl
	$(RUN) $(PYTHON) -m pytest -q tests

# CLOSED LOOP AT TT
loop: rtl
	$(RUN) signoff sim $(CONFIG) loop --corner tt
	@mkdir -p doc/plots
	cp $(LOOP_RUN)/lock_transient.png doc/plots/lock_transient.png

loop-behavioural: setup
	$(RUN) $(PYTHON) benches/loop_behavioural.py

signoff: rtl
	$(RUN) signoff run $(CONFIG)

clean:
	rm -rf build
