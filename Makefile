# latchmargin: two commands do all the set-up on a fresh machine:
#   make signoff   the main job: sign-off of the twin register file, reports in reports/
#   make test      the tests (CI runs exactly this)
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
LM    := $(PY) -m latchmargin
STAMP := $(VENV)/.installed

.PHONY: all venv tools test unmet release signoff check hand dc tran corners mc mc1000 bench-mc layout lowvdd clean

# make test writes everything under build/test (results, reports, runs): never the committed reports/ or
# views/, and the unmet list and the check read only that run's results.
TEST_BUILD ?= $(CURDIR)/build/test
TEST_ENV   := LM_BUILD=$(TEST_BUILD) LM_REPORTS=$(TEST_BUILD)/reports
VERSION    := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)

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

# pytest runs the unit tests and the short sign-off (tests/test_ci_signoff.py); the unmet list (spec rows
# not met, faults not caught, brief items not built: spec/brief.yaml) is printed after it, pass or fail.
test: venv
	trap '$(TEST_ENV) $(LM) unmet' EXIT; $(LM) tools && $(TEST_ENV) $(PY) -m pytest -q -ra --durations=25 tests

# the unmet list of the last make test
unmet: venv
	$(TEST_ENV) $(LM) unmet

# tag a release: only from a green make test whose unmet list is empty
release: test
	$(TEST_ENV) $(LM) unmet --strict
	git tag -a v$(VERSION) -m "latchmargin $(VERSION)"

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
