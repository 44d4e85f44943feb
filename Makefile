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

.PHONY: all wakeup test measure-tests plot-check signoff section-signoff plots python-packages clean

all: wakeup

include rtl/sequencer.mk
include layout/layout.mk
include benches/crossings.mk

python-packages: $(VENV)/installed

$(VENV)/installed: tools/requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -r $<
	$(PYTHON) -m pip check
	touch $@

# MAIN JOB
wakeup: python-packages sequencer layout
	signoff sim $(CONFIG) wakeup --corner tt
	$(PYTHON) tools/plot.py wakeup $(RUNS)/wakeup.txt build/wakeup_tt.png
	@echo "envelopes plotted in build/wakeup_tt.png"

# TESTS
test: measure-tests section3-check section-signoff signoff

measure-tests: python-packages sequencer
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

plot-check: python-packages
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_plot.py

# The cascade simulates the extracted section 3, so the layout is built first.
signoff: python-packages sequencer layout
	signoff run $(CONFIG) -j $(JOBS)

section-signoff: python-packages layout
	signoff run signoff/section.toml -j $(JOBS)

section3-netlist section3-check: python-packages

# DATASHEET PLOTS
plots: python-packages sequencer layout
	signoff sim $(CONFIG) tuning --corner tt
	$(PYTHON) tools/plot.py tuning build/signoff/tiacs.sim.tuning/spec/tuning/tt/tuning.txt doc/tuning_tt.png
	signoff sim $(CONFIG) wakeup --corner tt
	$(PYTHON) tools/plot.py wakeup $(RUNS)/wakeup.txt doc/wakeup_tt.png

clean:
	rm -rf build
