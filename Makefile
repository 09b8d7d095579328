# ----------------------------------------------------------------------
# Makefile  Tests, sign-off and plots for kaiden-clock
# ----------------------------------------------------------------------
PYTHON        ?= build/venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
SIGNOFF_JOBS  ?= $(shell nproc)

RUN      ?= build/signoff/pll
RUN_NAME ?= $(error set RUN_NAME to the name of the run in $(RUN))

.PHONY: all venv test signoff pending results plots clean

all: test

# Python environment
venv: build/venv/.done

build/venv/.done: requirements.txt
	$(SYSTEM_PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Unit tests of the measurement code
test: venv
	$(PYTHON) -m pytest tests -q

# Whole sign-off, every corner
signoff: venv
	signoff run signoff/pll.toml -j $(SIGNOFF_JOBS)

pending:
	@cat signoff/pending

# Datasheet table and plots from a finished run
results: venv
	$(PYTHON) scripts/results.py --values $(RUN)/spec/values.csv --run "$(RUN_NAME)"

plots: venv
	$(PYTHON) scripts/plots.py --run $(RUN) --name "$(RUN_NAME)"

clean:
	rm -rf build
