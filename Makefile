# ----------------------------------------------------------------------
# Makefile  Tests, sign-off and plots for kaiden-clock
# ----------------------------------------------------------------------
PYTHON        ?= build/venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
SIGNOFF_JOBS  ?= $(shell nproc)

# The vco and settle benches run up to four ngspice decks at once, so the
# IP's sign-off runs one bench for every four cores and no deck waits for
# a core. At three benches for every eight cores the decks outnumbered the
# cores and the benches' minutes grew with the wait (doc/notes/bench-minutes.rst).
PLL_JOBS      ?= $(shell jobs=$$(( $$(nproc) / 4 )); [ $$jobs -ge 1 ] && echo $$jobs || echo 1)

RUN      ?= build/signoff/pll
RUN_NAME ?= $(error set RUN_NAME to the name of the run in $(RUN))

.PHONY: all venv test signoff pending results plots crossings vco-tuning clean logic-build logic flow layout layout-plot \
	lock-transistors vco-tail xschem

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

# Control logic, Icarus and yosys builds; any warning fails the build
LOGIC_RTL = $(sort $(wildcard rtl/*.sv))
LOGIC_LOG = build/logic-build

logic-build:
	@mkdir -p $(LOGIC_LOG)
	iverilog -g2012 -Wall -s kaiden_ctrl -o $(LOGIC_LOG)/kaiden_ctrl.vvp $(LOGIC_RTL) > $(LOGIC_LOG)/iverilog.log 2>&1 \
		|| { cat $(LOGIC_LOG)/iverilog.log; exit 1; }
	yosys -q -l $(LOGIC_LOG)/yosys.log \
		-p "read_slang $(LOGIC_RTL) --top kaiden_ctrl; synth -top kaiden_ctrl; check -assert; stat" > /dev/null \
		|| { tail -20 $(LOGIC_LOG)/yosys.log; exit 1; }
	@grep -h -i -E 'warning:|sorry:' $(LOGIC_LOG)/iverilog.log $(LOGIC_LOG)/yosys.log \
		| awk -F ' [|] ' 'NR == FNR { if ($$0 !~ /^#/ && NF) known[$$1]; next } \
			{ for (text in known) if (index($$0, text)) next; print "unexplained: " $$0; bad = 1 } \
			END { exit bad }' rtl/explained_warnings.txt -
	@echo "logic-build: Icarus and yosys builds without unexplained warnings"

# Self-checking logic bench around the plant
logic: venv logic-build
	$(PYTHON) benches/logic.py

# Control logic through OpenROAD-flow-scripts, from an empty build/flow
flow:
	tclsh flow/flow.tcl

# div2q layout from its script: Magic draws it and writes the GDS, and the
# poly resistors get the EXTBlock layer that Magic leaves out
MAGICRC      = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: build/layout/div2q.gds

build/layout/div2q.gds: layout/div2q.tcl layout/extblock.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && LAYOUT_OUT=. magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/div2q.tcl \
		> magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }
	@grep "div2q:" build/layout/magic.log
	test -s build/layout/div2q.gds
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/div2q.gds

# The layout plot of the datasheet, from the GDS that make layout builds
layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/layout_plot.py --gds build/layout/div2q.gds --out doc/plots/div2q_layout.png

# Top schematic netlisted by xschem and compared with the SPICE top.
# xschem writes ~/.xschem on start, so it runs with a HOME in build/.
xschem: venv
	rm -rf build/xschem && mkdir -p build/xschem/home
	HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x -r --rcfile xschem/xschemrc \
		-o build/xschem xschem/kaiden_clock.sch < /dev/null > build/xschem/xschem.log 2>&1 \
		|| { cat build/xschem/xschem.log; exit 1; }
	test -s build/xschem/kaiden_clock.spice
	$(PYTHON) scripts/xschem_compare.py spice/kaiden_clock.spice build/xschem/kaiden_clock.spice

# Whole sign-off, every corner: the drawn divider, then the IP
signoff: venv layout
	status=0; \
	signoff run signoff/div2q.toml -j $(SIGNOFF_JOBS) || status=1; \
	signoff run signoff/pll.toml -j $(PLL_JOBS) || status=1; \
	exit $$status

pending:
	@cat signoff/pending

# Datasheet table and plots from a finished run
results: venv
	$(PYTHON) scripts/results.py --values $(RUN)/spec/values.csv --run "$(RUN_NAME)"

plots: venv
	$(PYTHON) scripts/plots.py --run $(RUN) --name "$(RUN_NAME)"

# Each block's shortest bench at the crossings of the corners, outside CI.
# signoff's own log of each crossing stays in build/signoff/crossing_*.
CROSSING_BENCHES ?= bias refbuf vwin pfd interp pump clamp tspc cml2cmos outmux vco
CROSSINGS = ss_cold:ss_hot:temp=-40 ff_hot_low:ff_cold:temp=105,vdd=1.14 ss_hot_high:ss_hot:vdd=1.26

crossings:
	@mkdir -p build/signoff
	@for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	  set -- $$(echo $$at | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  echo "crossing $$name: $$corner $$*"; \
	  signoff sim signoff/pll.toml $(CROSSING_BENCHES) --corner $$corner $$* --samples 0 \
	    -j $(SIGNOFF_JOBS) --out build/signoff/crossing_$$name > build/signoff/crossing_$$name.log 2>&1; \
	  grep -E "^row " build/signoff/crossing_$$name.log || true; \
	done

# The VCO presets at each corner with nominal devices (every band's
# calibration at vpark, the logic's band, vtune and tail for 6.4 GHz in
# it), written with the fingerprint of their sources to
# benches/vco_tuning.json; the benches that read it fail once a listed
# source changes. The corners run one after another, at most four decks
# at once.
vco-tuning: venv layout logic-build
	$(PYTHON) scripts/vco_tuning.py

# The whole loop on transistors at typical from a preset phase error until
# it has settled (benches/loop.py transistors), outside CI: about three hours.
# Its log and phase record stay in build/lock-transistors.
lock-transistors: venv layout
	status=0; signoff sim benches/lock_transistors.toml transistors --corner tt --samples 0 -j 1 \
		--out build/lock-transistors > build/lock-transistors.log 2>&1 || status=$$?; \
	cat build/lock-transistors.log; exit $$status

# The code-set VCO tail cell (spice/vco_tail.spice), kept out of the IP and
# of CI: its vco_code bench at tt, about ten minutes, log in build/vco-tail.log.
vco-tail: venv layout
	status=0; signoff sim benches/vco_tail.toml vco_code --corner tt --samples 0 -j 1 \
		--out build/vco-tail > build/vco-tail.log 2>&1 || status=$$?; \
	cat build/vco-tail.log; exit $$status

clean:
	rm -rf build
