PYTHON ?= python3
JOBS ?= $(shell nproc)
SOURCES := $(shell find novwind -name '*.py') pyproject.toml
DESIGNS = fst fst_q
LAYOUTS = $(DESIGNS:%=build/gds/%.gds) build/gds/fst_crossing_2.gds build/gds/fst_crossing_4.gds build/gds/esd_pad.gds \
	build/gds/cal_mux.gds
EXTRACTIONS = build/extract/esd_pad.spice
CELLS = fst fst_q esd_pad cal_mux
VIEWS = $(CELLS:%=build/views/%.spice) $(CELLS:%=build/views/%.sym) $(CELLS:%=build/views/%.lef)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FST_CHECKS = connectivity symmetry direction rules
PAD_CHECKS = guard_ring rules
BLOCKS = esd_pad cal_mux

.PHONY: all deps test pytest checks esd-checks mux-checks lvs-kit signoff model search search-q netlists esd-studies \
	mux-studies views datasheets clean

# make deletes a failed target only if the recipe changed it, so every layout, extraction and view
# rule removes its target first, and a recipe that fails before writing leaves no old file behind
.DELETE_ON_ERROR:

all: $(LAYOUTS) $(EXTRACTIONS) $(VIEWS)

deps: build/deps.stamp

build/deps.stamp: pyproject.toml setup.py
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
	    $$($(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	# the novwind command; pip cannot make an editable install here without the wheel package,
	# which the project does not import, so setuptools' develop mode installs it
	PYTHONWARNINGS=ignore $(PYTHON) setup.py --quiet develop --no-deps
	# pyenv puts new commands on the path only through its shims
	if command -v pyenv >/dev/null; then pyenv rehash; fi
	touch $@

build/gds/fst.gds: designs/fst.toml $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.blocks.fst designs/fst.toml $@

build/gds/fst_q.gds: designs/fst_q.toml $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.blocks.fst designs/fst_q.toml $@

build/gds/fst_crossing_%.gds: designs/fst.toml $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.blocks.fst designs/fst.toml $@ --crossing $*

# the kit's PCells are placed by klayout, which must be on the path; the extraction of an older
# drawing goes with it, so that a failed drawing leaves nothing to simulate
build/gds/esd_pad.gds: designs/esd_pad.toml $(SOURCES) build/deps.stamp
	rm -f $@ build/extract/esd_pad.spice
	$(PYTHON) -m novwind.blocks.esd_pad designs/esd_pad.toml $@

build/gds/cal_mux.gds: designs/cal_mux.toml $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.blocks.cal_mux designs/cal_mux.toml $@

# the pad's devices, its 1 A path's wires and its wiring capacitance
build/extract/esd_pad.spice: build/gds/esd_pad.gds $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.extract.esd_pad build/gds/esd_pad.gds $@

# views of every cell, built here and compared with the committed ones in views/ by signoff
build/views/fst.spice build/views/fst_q.spice: build/views/%.spice: build/gds/%.gds $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.spice $* $@

build/views/esd_pad.spice build/views/cal_mux.spice: build/views/%.spice: designs/%.toml $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.spice $* $@

# abstracts from the layouts, each port on its own net's metal
build/views/fst.lef build/views/fst_q.lef: build/views/%.lef: build/gds/%.gds $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.lef $< $@ --ports "P1 P2 P3 P4"

build/views/esd_pad.lef: build/gds/esd_pad.gds $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.lef $< $@ --ports "PAD VDD VSS"

build/views/cal_mux.lef: build/gds/cal_mux.gds $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.lef $< $@ --ports "IN_A IN_B OUT SEL VDD VSS"

# symbols: signals left to right, supplies top and bottom; the transformers take a corner
build/views/fst.sym build/views/fst_q.sym: build/views/%.sym: $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.symbol $* $@ --ports "P1 P2 P3 P4 SUB" --right "P2 P4" --corner nominal \
	    --lvs-ports "P1 P2 P3 P4"

build/views/esd_pad.sym: $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.symbol esd_pad $@ --ports "PAD VDD VSS"

build/views/cal_mux.sym: $(SOURCES) build/deps.stamp
	rm -f $@
	$(PYTHON) -m novwind.views.symbol cal_mux $@ --ports "IN_A IN_B OUT SEL VDD VSS" --in SEL --right OUT

# the committed views, rebuilt
views: $(VIEWS)
	mkdir -p views
	cp $(VIEWS) views/

# datasheets from a whole sign-off run of each cell, made right after its run
datasheets: all
	for cell in $(CELLS); do \
	    signoff run signoff/$$cell.toml || exit 1; \
	    $(PYTHON) -m novwind.views.datasheet $$cell || exit 1; done

# the parts of the test run side by side, each one's output kept together
test: all
	$(MAKE) --no-print-directory -k -j$(JOBS) --output-sync=target pytest checks esd-checks mux-checks lvs-kit signoff

pytest: all
	$(PYTHON) -m pytest -q

checks: $(DESIGNS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
	status=0; for design in $(DESIGNS); do for check in $(FST_CHECKS); do \
	    echo "$$check on $$design:"; $(PYTHON) -m novwind.checks.$$check build/gds/$$design.gds || status=1; echo; \
	    done; done; \
	for block in $(BLOCKS); do for check in $(PAD_CHECKS); do \
	    echo "$$check on $$block:"; $(PYTHON) -m novwind.checks.$$check build/gds/$$block.gds || status=1; echo; \
	    done; done; exit $$status

# the pad's 1 A event at the slow corner, and its hand figures beside the benches
esd-checks: build/extract/esd_pad.spice
	status=0; \
	$(PYTHON) -m novwind.checks.esd build/extract/esd_pad.spice || status=1; echo; \
	$(PYTHON) -m novwind.esd_hand designs/esd_pad.toml cells/esd_pad.spice || status=1; \
	exit $$status

# the mux's hand figures beside its benches at tt
mux-checks: build/deps.stamp
	$(PYTHON) -m novwind.mux_hand designs/cal_mux.toml cells/cal_mux.spice

lvs-kit: $(DESIGNS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
	status=0; for design in $(DESIGNS); do \
	    $(PYTHON) -m novwind.checks.kit_lvs build/gds/$$design.gds cells/$$design.cdl build/lvs/$$design || status=1; \
	    done; \
	for block in $(BLOCKS); do \
	    $(PYTHON) -m novwind.checks.kit_lvs build/gds/$$block.gds cells/$$block.cdl build/lvs/$$block --top $$block || status=1; \
	    done; exit $$status

# Magic's netlist from signoff's pex check is the capacitance comparison
model: build/gds/fst.gds
	signoff run signoff/fst.toml --only pex
	$(PYTHON) -m novwind.model.fst build/gds/fst.gds --out build/model --magic build/signoff/fst/netlists/fst.spice
	$(PYTHON) -m novwind.model.report build/gds/fst.gds --model build/model --magic build/signoff/fst/netlists/fst.spice --out doc/fst_model.md

# the least-area point under the design margins, written to the design with its candidate table
search: build/deps.stamp
	$(PYTHON) -m novwind.search --design designs/fst.toml --table designs/fst_search.txt

# the point of highest peak Q under the same margins, a second signed-off design
search-q: build/deps.stamp
	$(PYTHON) -m novwind.search --objective q --design designs/fst_q.toml --table designs/fst_q_search.txt

# the committed schematics of the pad and the mux, from their design files
netlists: build/deps.stamp
	$(PYTHON) cells/esd_pad_spice.py designs/esd_pad.toml cells/esd_pad.spice
	$(PYTHON) cells/esd_pad_spice.py designs/esd_pad.toml cells/esd_pad.cdl
	$(PYTHON) cells/cal_mux_spice.py designs/cal_mux.toml cells/cal_mux.spice
	$(PYTHON) cells/cal_mux_spice.py designs/cal_mux.toml cells/cal_mux.cdl

# the studies behind designs/esd_pad.toml, each writing its table beside itself
esd-studies: build/extract/esd_pad.spice
	for study in diodes units clamp timer budget leakage kit path crossings draw; do $(PYTHON) studies/esd_pad_$$study.py || exit 1; done

# the studies behind designs/cal_mux.toml; the crossings run on Magic's extraction and the schematic
mux-studies: build/gds/cal_mux.gds
	$(PYTHON) studies/cal_mux_width.py
	signoff run signoff/cal_mux.toml --only pex
	$(PYTHON) studies/cal_mux_crossings.py build/signoff/cal_mux/netlists/cal_mux.spice

signoff: $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: all
	signoff run signoff/$*.toml

clean:
	rm -rf build
