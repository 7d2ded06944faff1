PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF ?= signoff
OPENROAD ?= openroad
THREADS ?= $(shell nproc)
CONFIG = signoff/plaid.toml
CORNERS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
TYPICAL = typ_1p20V_25C
CELLS = $(shell grep -v '^\#' cells/LIBRARY)
SOURCES = $(wildcard plaid/*.py) tech/template.toml cells/LIBRARY $(wildcard cells/*.cdl) $(wildcard cells/*.toml)
KIT_CELLS = sg13g2_inv_1 sg13g2_buf_4 sg13g2_tiehi sg13g2_tielo sg13g2_and2_1 sg13g2_or2_1 sg13g2_a21o_1 \
	sg13g2_and3_1 sg13g2_or3_1 sg13g2_o21ai_1
KIT_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
LIBERTY = $(foreach corner,$(CORNERS),build/lib/plaid_$(corner).lib)

.PHONY: all venv cells extract lib views row routing hardening study datasheet test pytest signoff clean

all: venv cells extract lib row

# the project's Python packages, installed again whenever pyproject.toml changes
venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

cells: build/lef/plaid.lef

build/lef/plaid.lef: $(SOURCES)
	$(PYTHON) -m plaid

# the kit cells that the datasheet, the spacing and the C-element benches set beside PLAID's, and the kit latch
extract: build/extracted/done

build/extracted/done: build/lef/plaid.lef
	$(SIGNOFF) extract $(CONFIG) $(CELLS) sg13g2_dlhq_1 $(KIT_CELLS)
	touch $@

# Liberty at every corner from ngspice on the extracted cells, and Verilog from the typical one;
# the kit cells are characterised at the typical corner into build/lib/kit_typ_1p20V_25C.lib, which is not a view
lib: $(LIBERTY) build/verilog/plaid.v build/lib/kit_$(TYPICAL).lib

$(LIBERTY) build/verilog/plaid.v &: build/extracted/done
	$(PYTHON) -m plaid.characterise $(addprefix --corner ,$(CORNERS)) --workers $(THREADS)
	$(PYTHON) -m plaid.liberty $(foreach corner,$(CORNERS),build/characterise/$(corner).json)
	$(PYTHON) -m plaid.verilog build/lib/plaid_$(TYPICAL).lib

build/lib/kit_$(TYPICAL).lib: build/extracted/done
	$(PYTHON) -m plaid.characterise $(KIT_CELLS) --corner $(TYPICAL) --out build/characterise/kit --workers $(THREADS)
	$(PYTHON) -m plaid.liberty build/characterise/kit/$(TYPICAL).json --kit --lef $(KIT_LEF)

# copy the rebuilt views over the committed ones, after a change to the generator or a cell
views: cells
	cp build/lef/plaid.lef lef/plaid.lef
	cp build/cdl/plaid.cdl cdl/plaid.cdl
	mkdir -p lib verilog
	cp $(foreach corner,$(CORNERS),build/lib/plaid_$(corner).lib) lib/
	cp build/verilog/plaid.v verilog/plaid.v

# routed Muller ring row, in build/block
row: build/block/ring.gds

build/block/ring.gds: build/lef/plaid.lef $(wildcard flow/*.py) flow/ring.v flow/route.tcl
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

# hardening study of C2R, C3, C2P and the kit latch at tf = 50, 150 and 300 ps, C2R's keeper hold at every corner, Metal3 aggressors, and their tables
# a run that misses a limit at one pulse width still goes into the tables, and the target then fails
hardening: extract
	missed=0; \
	for bench in qcrit_c2r qcrit_c3 qcrit_c2p qcrit_latch; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --at fall=50p,150p,300p || missed=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) hold_c2r || missed=1; \
	$(SIGNOFF) sim $(CONFIG) aggressor_c2r --corner typ_1p20V_25C || missed=1; \
	$(PYTHON) -m plaid.hardening_tables > build/hardening_figures.rst && \
	cp build/hardening_figures.rst doc/hardening_figures.rst && \
	exit $$missed

# C2R sizing study: every variant in study/c2r at typ, those weighed for adoption at every corner, and the table
study: cells
	$(PYTHON) -m plaid.study
	$(PYTHON) -m plaid.study --candidates
	$(PYTHON) -m plaid.study --table > build/c2r_variants.rst
	cp build/c2r_variants.rst doc/c2r_variants.rst

# the datasheet of the last signoff run, with the pictures of the cells in build/doc
datasheet: | venv
	$(PYTHON) -m plaid.datasheet
	cp build/doc/datasheet.rst doc/datasheet.rst

pytest: | venv
	$(PYTHON) -m pytest -q

signoff: cells
	$(SIGNOFF) run $(CONFIG)

test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) -m plaid.datasheet
	@cmp -s build/doc/datasheet.rst doc/datasheet.rst || { diff doc/datasheet.rst build/doc/datasheet.rst; \
		echo "doc/datasheet.rst differs from the datasheet of this run; make datasheet rewrites it" >&2; exit 1; }
	@echo "open items (signoff/pending):"
	@grep -v '^\#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
