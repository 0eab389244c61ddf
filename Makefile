# afslice: every target names a step. `make` = build, sign off and report the cells on
# the default corner; `make test` = the test suite (what .ci/run calls).
PY312  ?= $(shell pyenv root 2>/dev/null || echo /root/.pyenv)/versions/3.12.1/bin/python
VENV   := .venv
PYTHON := $(VENV)/bin/python
AFSLICE := $(VENV)/bin/afslice
# every registered cell (`afslice cells`), read when a recipe needs it (the venv exists then)
CELLS   = $(shell $(AFSLICE) cells)
# the circuits sized and benched but not drawn yet (`afslice cells --circuits`)
CIRCUITS = $(shell $(AFSLICE) cells --circuits)
BUILD  ?= build

.PHONY: all venv gds signoff views lef lib contacts reports size refs bench-signoff bench-char bench-ci kitchar block e2e rules test fixtures clean
all: signoff reports e2e

# The venv is made once; requirements.lock pins every transitive package.
$(VENV)/.done: pyproject.toml requirements.lock
	test -x $(PYTHON) || $(PY312) -m venv $(VENV)
	$(PYTHON) -m pip install -q -c requirements.lock -e .
	touch $@
venv: $(VENV)/.done

gds: venv
	for c in $(CELLS); do $(AFSLICE) gds $$c -o $(BUILD)/$$c/$$c.gds || exit 1; done

# every check on every cell, then the block (every cell placed and routed) once; one line
# per check as it finishes
signoff: venv
	$(AFSLICE) signoff $(CELLS)

# reports/CELL.md beside the kit's cells (needs a sign-off run first), and the
# characteriser run on kit cells against the kit's Liberty (reports/characteriser_vs_kit.md);
# each circuit beside its references (reports/CIRCUIT.md and .json: the whole five-input
# bench at tt and ss, about 15 minutes on 8 cores)
reports: signoff kitchar
	for c in $(CELLS) $(CIRCUITS); do $(AFSLICE) report $$c || exit 1; done
kitchar: venv
	$(AFSLICE) kitchar

# docs/rules.md: which check tests each rule of src/afslice/tech/rules.csv (Magic drc(full),
# the kit's KLayout deck, the project's own deck src/afslice/tech/afslice.drc), each shown by a
# planted case one grid step past the rule's limit (about 10 s)
rules: venv
	$(AFSLICE) rules

# Regenerate the committed views from the layout (the sign-off checks they still match).
views: lef lib contacts
# the library LEF, every cell's MACRO in one file (views/lef/afslice.lef)
lef: venv
	$(AFSLICE) lef
# every cell at tt, ss and ff (views/lib/afslice__*.lib) and the Verilog views' specify
# delays from tt; docs/liberty.md says how
lib: venv
	$(AFSLICE) lib
contacts: venv
	for c in $(CELLS); do $(AFSLICE) contacts $$c || exit 1; done

# Transistor sizing for minimum PDP over the cell's SIZING grid, checked at the datasheet's
# corners (reports/CELL_sizing.md); not part of `all`: it benches hundreds of points.
size: venv
	for c in $(CELLS) $(CIRCUITS); do $(AFSLICE) size $$c || exit 1; done

# The 4:2 slice's three reference netlists for its bench, extracted: (A) the flow's own
# synthesis of its RTL (flow/cmp42), (B) two kit fa_1, (C) the library's cells composed;
# one line per reference as it finishes
refs: venv
	$(PYTHON) -m afslice.bench.references --work $(BUILD)/af_cmp42_1/refs

# Benchmark (not a test): wall time of the cell-level sign-off (no block) on the cores this
# machine gives; README states the figure. Target: 15 s on 8 cores.
bench-signoff: venv
	@for c in $(CELLS); do t0=$$(date +%s.%N); $(AFSLICE) signoff $$c --skip block > /dev/null || exit 1; \
	  t1=$$(date +%s.%N); $(PYTHON) -c "print(f'$$c: cell-level sign-off {$$t1 - $$t0:.1f} s wall on $$(nproc) cores')"; done

# Benchmark (not a test): core-seconds of the characterisation per cell per corner (target
# 60 for a 2-input cell at one corner, 7x7 tables and power); README states the figure.
bench-char: venv
	$(AFSLICE) bench-char $(CELLS)

# Benchmark (not a test): the suite as `make test` runs it, under `taskset -c $(CPUS)`; wall
# and core-seconds per test file, test phase and expensive step into reports/ci_cost.md's
# section for that many cores (targets: 20 minutes on 8 cores, 60 on 2)
CPUS ?= 0-$(shell echo $$(( $$(nproc) - 1 )))
bench-ci: venv
	$(PYTHON) -m afslice.qa.cicost --cpus $(CPUS) --report reports/ci_cost.md -- $(MAKE) test

# the blocks alone (each of afslice.block.BLOCKS into build/block/NAME): flow, power
# check, merged-GDS sign-off, simulation, STA
block: venv
	$(PYTHON) -m afslice.block run --work $(BUILD)/block

# The comparator block's STA against ngspice on its extraction (paths at tt and ss, power at
# tt) on its last complete run (the sign-off's or `make block`'s): reports/cmp16_e2e.md
e2e: venv
	$(PYTHON) -m afslice.e2e run --work $(BUILD)/block/cmp16

# Copy the kit's rule and layer tables into the tests by command (never retyped).
fixtures:
	cp ../shared/reference/skywater-pdk-docs/periphery.csv tests/fixtures/periphery.csv
	cp ../shared/reference/skywater-pdk-docs/gds_layers.csv tests/fixtures/gds_layers.csv

# the suite on pytest-xdist, one worker per core of this process's CPU affinity (`-n auto`
# asks tests/conftest.py), each file (or, for the files conftest.SPREAD names, each test)
# handed to the next free worker in the order tests/conftest.py puts them (the costliest
# first; --no-loadscope-reorder keeps that order)
PYTEST_ARGS = -rs --durations=40 -n auto --dist loadgroup --no-loadscope-reorder
test: venv
	$(PYTHON) -m pytest -q $(PYTEST_ARGS)

clean:
	rm -rf $(BUILD) runs
