# latchmargin: two commands do all the set-up on a fresh machine:
#   make signoff   the main job: sign-off of the twin register file, reports in reports/
#   make test      the tests (CI runs exactly this)
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
LM    := $(PY) -m latchmargin
STAMP := $(VENV)/.installed

.PHONY: all venv tools test signoff check hand dc tran corners mc mc1000 bench-mc layout lowvdd clean

all: signoff

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,dask]'
	touch $(STAMP)

venv: $(STAMP)

# Tools come from PATH and PDK_ROOT; fail at once naming any that is missing.
tools: venv
	$(LM) tools

# pytest runs the unit tests and the short sign-off (tests/test_ci_signoff.py); the summary table of
# every spec row beside the brief's figure is printed after it.
test: tools
	$(PY) -m pytest -q -ra --durations=25 tests
	$(LM) report

signoff: tools
	$(LM) signoff

check: venv
	$(LM) check

hand: tools
	$(LM) hand

dc: tools
	$(LM) dc

tran: tools
	$(LM) tran

corners: tools
	$(LM) corners

mc: tools
	$(LM) mc --samples 40

mc1000: tools
	$(LM) mc --samples 1000

bench-mc: tools
	$(LM) bench-mc

layout: tools
	$(LM) layout

# the 1.2 V low-supply mode: every bench at every corner, Monte Carlo at the 1.2 V worst corners, then the
# check of every 1.2 V figure beside its limit and the 1.8 V figure (reports/vdd_1v2.md)
lowvdd: tools
	$(LM) lowvdd --samples 40
	$(LM) check --spec spec/twin_rf_1v2.yaml

clean:
	rm -rf build
