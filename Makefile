# ----------------------------------------------------------------------------
# Makefile  GAUQ set-up, typical run and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3
CORES  ?= $(shell nproc)

.PHONY: setup osc pytest signoff test clean

# ---- Set-up -----------------------------------------------------------------
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- Typical run, mid code --------------------------------------------------
osc: setup
	signoff sim signoff/gauq.toml osc --corner tt --samples 0 --at code=16 -j 1

# ---- Tests ------------------------------------------------------------------
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	bash tests/run_signoff.sh $(CORES)

test: pytest signoff

clean:
	rm -rf build
