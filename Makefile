# ----------------------------------------------------------------------------
# Makefile  GAUQ set-up, typical run and sign-off
# ----------------------------------------------------------------------------

CORES  ?= $(shell nproc)
VENV   := build/venv
PYTHON := $(VENV)/bin/python

# Benches, posts and the model bench call python3, which must be the
# environment's, with numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup osc layout extract rules pytest logic flow signoff test crossings recovery clean

# ---- Set-up -----------------------------------------------------------------
# A system Python may be externally managed and refuse pip, so the packages
# go into a virtual environment under build/.
setup: $(VENV)/.installed
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@for tool in klayout magic netgen iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- Typical run, mid code --------------------------------------------------
# The rows of other corners are also judged against this one run, so the
# command's own verdict is ignored and the bench's figures are printed.
OSC_RUN = build/signoff/gauq.sim.osc/spec/osc

osc: setup extract
	@mkdir -p build
	-@signoff sim signoff/gauq.toml osc --corner tt --samples 0 --at code=16 -j 1 > build/osc-typical.log 2>&1
	@cat $(OSC_RUN)/tt_code_16*/post.log 2>/dev/null | grep -E 'freq_mhz|quad_err_deg|spacing_deg|duty_pct' \
	  || { cat build/osc-typical.log; echo "osc: no figures"; exit 1; }
	@grep -h '^power_uw' $(OSC_RUN)/tt_code_16*/run.log

# ---- Layout -----------------------------------------------------------------
# The all-pass section is drawn from the kit's PCells into build/gds.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/allpass.gds

# The GDS files are checked afterwards as well, because klayout can end a
# failed script with status 0.
build/gds/allpass.gds: layout/allpass.py cells/allpass.spice cells/ddcc.spice
	@mkdir -p build/gds
	rm -f build/gds/allpass.gds build/gds/ddcc.gds
	klayout -zz -r layout/allpass.py -rd out=build/gds
	@test -s build/gds/allpass.gds && test -s build/gds/ddcc.gds \
	  || { echo "layout: build/gds/allpass.gds or build/gds/ddcc.gds not written"; exit 1; }

# Magic's extraction of the section (signoff extract), written again with
# each group of identical parallel units as one transistor with its m, for
# the whole-macro benches (layout/merge_parallel.py).
extract: build/extracted/allpass_merged.spice

build/extracted/allpass_merged.spice: build/gds/allpass.gds layout/merge_parallel.py
	signoff extract signoff/allpass.toml allpass
	$(PYTHON) layout/merge_parallel.py build/extracted/allpass.spice $@

# The project's own check of LU.b and the wide-line spacing rules.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

rules: layout
	$(KLAYOUT_PYTHON) layout/check_rules.py build/gds/allpass.gds

# ---- Test logic ---------------------------------------------------------------
# The self-checking testbench and reset test in Icarus, and the stock flow.
logic: setup
	SIGNOFF_DIR=build/logic bash benches/logic/run_logic.sh

flow: setup
	bash flow/run_flow.sh

# ---- Tests ------------------------------------------------------------------
pytest: setup
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

signoff: setup extract
	bash tests/run_signoff.sh $(CORES)

test: pytest rules signoff

# ---- Runs outside CI ---------------------------------------------------------
# Each writes the table that signoff leaves, failures too, and keeps going on a
# missed row so the table is complete.
crossings: setup extract
	@mkdir -p build
	-signoff run benches/crossings.toml -j $(CORES) 2>&1 | tee build/crossings.log
	cp build/signoff/crossings/spec/table.md build/crossings.md

recovery: setup extract
	@mkdir -p build
	-signoff run benches/recovery.toml -j $(CORES) 2>&1 | tee build/recovery.log
	cp build/signoff/recovery/spec/table.md build/recovery.md

clean:
	rm -rf build
