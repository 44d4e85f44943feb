CONFIG := signoff/tiacs.toml
JOBS ?= $(shell nproc)
RUNS := build/signoff/tiacs.sim.wakeup/spec/wakeup/tt
export PDK_ROOT ?= /opt/pdk

# PYTHON PACKAGES
# A virtual environment under build/ holds the pinned packages. Its bin folder goes first on PATH,
# so the python3 that signoff starts for benches/post.py is this one too.
BASE_PYTHON ?= python3
VENV := build/python
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all wakeup test measure-tests plot-check signoff plots python-packages clean

all: wakeup

include rtl/sequencer.mk

python-packages: $(VENV)/installed

$(VENV)/installed: tools/requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -r $<
	$(PYTHON) -m pip check
	touch $@

# MAIN JOB
wakeup: python-packages sequencer
	signoff sim $(CONFIG) wakeup --corner tt
	$(PYTHON) tools/plot.py wakeup $(RUNS)/wakeup.txt build/wakeup_tt.png
	@echo "envelopes plotted in build/wakeup_tt.png"

# TESTS
test: measure-tests signoff

measure-tests: python-packages sequencer
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

plot-check: python-packages
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_plot.py

signoff: python-packages sequencer
	signoff run $(CONFIG) -j $(JOBS)

# DATASHEET PLOTS
plots: python-packages sequencer
	signoff sim $(CONFIG) tuning --corner tt
	$(PYTHON) tools/plot.py tuning build/signoff/tiacs.sim.tuning/spec/tuning/tt/tuning.txt doc/tuning_tt.png
	signoff sim $(CONFIG) wakeup --corner tt
	$(PYTHON) tools/plot.py wakeup $(RUNS)/wakeup.txt doc/wakeup_tt.png

clean:
	rm -rf build
