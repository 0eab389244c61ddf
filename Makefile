# afslice: every target names a step. `make` = build, sign off and report the cells on
# the default corner; `make test` = the test suite (what .ci/run calls).
PY312  ?= $(shell pyenv root 2>/dev/null || echo /root/.pyenv)/versions/3.12.1/bin/python
VENV   := .venv
PYTHON := $(VENV)/bin/python
AFSLICE := $(VENV)/bin/afslice
CELLS  ?= af_xnx2_1
BUILD  ?= build

.PHONY: all venv gds signoff views reports block test fixtures clean
all: signoff reports

# The venv is made once; requirements.lock pins every transitive package.
$(VENV)/.done: pyproject.toml requirements.lock
	test -x $(PYTHON) || $(PY312) -m venv $(VENV)
	$(PYTHON) -m pip install -q -c requirements.lock -e .
	touch $@
venv: $(VENV)/.done

gds: venv
	for c in $(CELLS); do $(AFSLICE) gds $$c -o $(BUILD)/$$c/$$c.gds || exit 1; done

signoff: venv
	for c in $(CELLS); do $(AFSLICE) signoff $$c || exit 1; done

reports: venv
	for c in $(CELLS); do $(AFSLICE) report $$c || exit 1; done

# Copy the kit's rule table into the tests by command (never retyped).
fixtures:
	cp ../shared/reference/skywater-pdk-docs/periphery.csv tests/fixtures/periphery.csv

test: venv
	$(PYTHON) -m pytest -q -rs

clean:
	rm -rf $(BUILD) runs
