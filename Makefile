# ----------------------------------------------------------------------
# Makefile  Tests, sign-off and plots for kaiden-clock
# ----------------------------------------------------------------------
PYTHON        ?= build/venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
SIGNOFF_JOBS  ?= $(shell nproc)

.PHONY: all venv test signoff pending plots clean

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

clean:
	rm -rf build
