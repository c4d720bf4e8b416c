PYTHON ?= python3
SOURCES := $(shell find novwind -name '*.py') pyproject.toml
LAYOUTS = build/gds/fst.gds build/gds/fst_crossing_2.gds build/gds/fst_crossing_4.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FST_CHECKS = connectivity symmetry direction rules

.PHONY: all deps test pytest checks lvs-kit signoff model search clean

all: $(LAYOUTS)

deps: build/deps.stamp

build/deps.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
	    $$($(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

build/gds/fst.gds: designs/fst.toml $(SOURCES) build/deps.stamp
	$(PYTHON) -m novwind.blocks.fst designs/fst.toml $@

build/gds/fst_crossing_%.gds: designs/fst.toml $(SOURCES) build/deps.stamp
	$(PYTHON) -m novwind.blocks.fst designs/fst.toml $@ --crossing $*

test: all
	$(MAKE) --no-print-directory -k pytest checks lvs-kit signoff

pytest: all
	$(PYTHON) -m pytest -q

checks: build/gds/fst.gds
	status=0; for check in $(FST_CHECKS); do \
	    echo "$$check on fst:"; $(PYTHON) -m novwind.checks.$$check build/gds/fst.gds || status=1; echo; done; exit $$status

lvs-kit: build/gds/fst.gds
	$(PYTHON) -m novwind.checks.kit_lvs build/gds/fst.gds cells/fst.cdl build/lvs/fst

# Magic's netlist from signoff's pex check is the capacitance comparison
model: build/gds/fst.gds
	signoff run signoff/fst.toml --only pex
	$(PYTHON) -m novwind.model.fst build/gds/fst.gds --out build/model --magic build/signoff/fst/netlists/fst.spice
	$(PYTHON) -m novwind.model.report build/gds/fst.gds --model build/model --magic build/signoff/fst/netlists/fst.spice --out doc/fst_model.md

# the least-area point under the design margins, written to the design with its candidate table
search: build/deps.stamp
	$(PYTHON) -m novwind.search --design designs/fst.toml --table designs/fst_search.txt

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
