# ----------------------------------------------------------------------------
# Makefile  GAUQ set-up, typical run and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3
CORES  ?= $(shell nproc)

.PHONY: setup osc pytest signoff test crossings recovery clean

# ---- Set-up -----------------------------------------------------------------
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- Typical run, mid code --------------------------------------------------
# The rows of other corners are also judged against this one run, so the
# command's own verdict is ignored and the bench's figures are printed.
OSC_RUN = build/signoff/gauq.sim.osc/spec/osc

osc: setup
	@mkdir -p build
	-@signoff sim signoff/gauq.toml osc --corner tt --samples 0 --at code=16 -j 1 > build/osc-typical.log 2>&1
	@cat $(OSC_RUN)/tt_code_16*/post.log 2>/dev/null | grep -E 'freq_mhz|quad_err_deg|spacing_deg|duty_pct' \
	  || { cat build/osc-typical.log; echo "osc: no figures"; exit 1; }
	@grep -h '^power_uw' $(OSC_RUN)/tt_code_16*/run.log

# ---- Tests ------------------------------------------------------------------
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	bash tests/run_signoff.sh $(CORES)

test: pytest signoff

# ---- Runs outside CI ---------------------------------------------------------
# Each writes the table that signoff leaves, failures too, and keeps going on a
# missed row so the table is complete.
crossings: setup
	@mkdir -p build
	-signoff run benches/crossings.toml -j $(CORES) 2>&1 | tee build/crossings.log
	cp build/signoff/crossings/spec/table.md build/crossings.md

recovery: setup
	@mkdir -p build
	-signoff run benches/recovery.toml -j $(CORES) 2>&1 | tee build/recovery.log
	cp build/signoff/recovery/spec/table.md build/recovery.md

clean:
	rm -rf build
