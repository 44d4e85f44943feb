PYTHON ?= python3
CONFIG := signoff/tiacs.toml
JOBS ?= $(shell nproc)
RUNS := build/signoff/tiacs.sim.wakeup/spec/wakeup/tt

.PHONY: all wakeup test measure-tests signoff plots clean

all: wakeup

include rtl/sequencer.mk

# MAIN JOB
wakeup: sequencer
	signoff sim $(CONFIG) wakeup --corner tt
	$(PYTHON) tools/plot.py wakeup $(RUNS)/wakeup.txt build/wakeup_tt.png
	@echo "envelopes plotted in build/wakeup_tt.png"

# TESTS
test: measure-tests signoff

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	signoff run $(CONFIG) -j $(JOBS)

# DATASHEET PLOTS
plots: sequencer
	signoff sim $(CONFIG) tuning --corner tt
	$(PYTHON) tools/plot.py tuning build/signoff/tiacs.sim.tuning/spec/tuning/tt/tuning.txt doc/tuning_tt.png
	signoff sim $(CONFIG) wakeup --corner tt
	$(PYTHON) tools/plot.py wakeup $(RUNS)/wakeup.txt doc/wakeup_tt.png

clean:
	rm -rf build
