PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF ?= signoff
OPENROAD ?= openroad
THREADS ?= $(shell nproc)
CONFIG = signoff/plaid.toml
CORNERS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
CELLS = $(shell grep -v '^\#' cells/LIBRARY)
SOURCES = $(wildcard plaid/*.py) tech/template.toml cells/LIBRARY $(wildcard cells/*.cdl) $(wildcard cells/*.toml)

.PHONY: all cells extract lib views row routing hardening study test pytest signoff clean

all: cells extract lib row

cells: build/lef/plaid.lef

build/lef/plaid.lef: $(SOURCES)
	$(PYTHON) -m plaid

# the kit latch, inverter and C-element cells too, for the spacing, characteriser and C-element tests
extract: cells
	$(SIGNOFF) extract $(CONFIG) $(CELLS) sg13g2_dlhq_1 sg13g2_inv_1 sg13g2_and2_1 sg13g2_or2_1 sg13g2_a21o_1

# Liberty at every corner from ngspice on the extracted cells, and Verilog from the typical one
lib: extract
	$(PYTHON) -m plaid.characterise $(addprefix --corner ,$(CORNERS)) --workers $(THREADS)
	$(PYTHON) -m plaid.liberty $(foreach corner,$(CORNERS),build/characterise/$(corner).json)
	$(PYTHON) -m plaid.verilog build/lib/plaid_typ_1p20V_25C.lib

# copy the rebuilt views over the committed ones, after a change to the generator or a cell
views: cells
	cp build/lef/plaid.lef lef/plaid.lef
	cp build/cdl/plaid.cdl cdl/plaid.cdl
	mkdir -p lib verilog
	cp $(foreach corner,$(CORNERS),build/lib/plaid_$(corner).lib) lib/
	cp build/verilog/plaid.v verilog/plaid.v

# routed Muller ring row, in build/block
row: cells
	mkdir -p build/block
	rm -f build/block/ring.odb build/block/ring.def build/block/ring.gds build/block/ring_routed.v
	$(PYTHON) flow/tracks.py build/block/tracks.tcl
	$(OPENROAD) -threads $(THREADS) -exit -no_init -log build/block/route.log flow/route.tcl
	$(PYTHON) flow/merge.py

# the row and the 4 by 8 C2R pipeline routed on the LEF of ROUTING_BEFORE and on the rebuilt one, and doc/routing.rst
# each run leaves its exit status beside its log, so that one failed run still gets into the report
# the pipeline does not place at ROUTING_UTILISATION on either LEF, so it is routed again at
# ROUTING_LOW_UTILISATION, the highest of 70, 60 and 50 % at which both LEFs place it
ROUTING_BEFORE = 86a98fe
ROUTING_UTILISATION = 80
ROUTING_LOW_UTILISATION = 50
routing_run = mkdir -p build/routing/$(1)/$(2) && $(PYTHON) flow/tracks.py build/routing/$(1)/$(2)/tracks.tcl && \
	{ ROW_LEF=build/routing/$(1).lef ROW_NETLIST=flow/$(3).v ROW_TOP=$(3) ROW_OUT=build/routing/$(1)/$(2) $(4) \
	$(OPENROAD) -threads $(THREADS) -exit -no_init flow/route.tcl > build/routing/$(1)/$(2)/route.log 2>&1; \
	echo $$? > build/routing/$(1)/$(2)/status; }

routing: cells
	rm -rf build/routing
	mkdir -p build/routing
	git show $(ROUTING_BEFORE):lef/plaid.lef > build/routing/before.lef
	cp build/lef/plaid.lef build/routing/after.lef
	$(call routing_run,before,ring,ring)
	$(call routing_run,before,pipeline,pipeline,ROW_UTILISATION=$(ROUTING_UTILISATION) ROW_REQUIRED=TAP)
	$(call routing_run,before,pipeline_$(ROUTING_LOW_UTILISATION),pipeline,ROW_UTILISATION=$(ROUTING_LOW_UTILISATION) ROW_REQUIRED=TAP)
	$(call routing_run,after,ring,ring)
	$(call routing_run,after,pipeline,pipeline,ROW_UTILISATION=$(ROUTING_UTILISATION) ROW_REQUIRED=TAP)
	$(call routing_run,after,pipeline_$(ROUTING_LOW_UTILISATION),pipeline,ROW_UTILISATION=$(ROUTING_LOW_UTILISATION) ROW_REQUIRED=TAP)
	$(PYTHON) flow/route_figures.py report build/routing --block ring --block pipeline \
		--block pipeline_$(ROUTING_LOW_UTILISATION)=pipeline --before $(ROUTING_BEFORE) \
		--json build/routing/figures.json > build/routing/routing.rst
	cp build/routing/routing.rst doc/routing.rst

# hardening study at tf = 50, 150 and 300 ps, the keeper hold at every corner, Metal3 aggressors, and their tables
hardening: extract
	$(SIGNOFF) sim $(CONFIG) qcrit_c2r --at fall=50p,150p,300p
	$(SIGNOFF) sim $(CONFIG) qcrit_latch --at fall=50p,150p,300p
	$(SIGNOFF) sim $(CONFIG) hold_c2r
	$(SIGNOFF) sim $(CONFIG) aggressor_c2r --corner typ_1p20V_25C
	$(PYTHON) -m plaid.hardening_tables > build/hardening_figures.rst
	cp build/hardening_figures.rst doc/hardening_figures.rst

# C2R sizing study: every variant in study/c2r at typ, those weighed for adoption at every corner, and the table
study: cells
	$(PYTHON) -m plaid.study
	$(PYTHON) -m plaid.study --candidates
	$(PYTHON) -m plaid.study --table > build/c2r_variants.rst
	cp build/c2r_variants.rst doc/c2r_variants.rst

pytest:
	$(PYTHON) -m pytest -q

signoff: cells
	$(SIGNOFF) run $(CONFIG)

test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@grep -v '^\#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
