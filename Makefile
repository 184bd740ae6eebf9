# Chirb: make builds every view of every built cell; make test runs the tests and the sign-off.

PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) python3.12)
VENV := .venv
PY := $(VENV)/bin/python
# every cell folder; the LEF lists them in the sign-off configuration's order, which chirb.build reads
CELLS := $(notdir $(patsubst %/,%,$(wildcard cells/*/)))
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
# the modules that draw a cell (chirb.build and what it and the cells' layout.py import), so that an edit of
# a characteriser or a bench does not draw every cell again
LAYOUT_SOURCES := $(addprefix chirb/,__init__.py build.py lef.py kit.py template.py draw.py flexplan.py finish.py families.py) \
	spec/template.toml

CORNERS := $(shell python3 -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/chirb.limits.toml", "rb"))["corner"]))')
CHARACTERISER := chirb/runs.py chirb/logic.py chirb/sequential.py chirb/search.py chirb/characterise.py chirb/liberty.py spec/characterisation.toml signoff/chirb.limits.toml

.PHONY: all venv cells lef extract kpex lib verilog datasheets block compare signoff sweep test pytest clean

all: cells build/lef/chirb.lef build/lib/done build/verilog/chirb.v build/block/6_final.gds build/datasheets/done

$(VENV)/done: pyproject.toml
	$(PYTHON312) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/done

build/gds/%.gds: cells/%/layout.py $(LAYOUT_SOURCES) $(VENV)/done
	$(PY) -m chirb.build cells $*

# the test structure is drawn from the layout sources of its parts
build/gds/ISOSEG.gds: $(foreach part,ISOCAP BIASTAP INV_X1,cells/$(part)/layout.py)

cells: $(GDS)

build/lef/chirb.lef: $(GDS) $(wildcard cells/*/*.cdl cells/*/*.v cells/*/cell.toml)
	$(PY) -m chirb.build lef

# also refreshes the committed abstracts; the sign-off's rebuilt check compares the two
lef: build/lef/chirb.lef
	cp build/lef/chirb.lef build/lef/chirb_site.lef lef/

build/extracted/done: $(GDS) $(wildcard cells/*/*.cdl)
	signoff extract signoff/chirb.toml
	touch $@

extract: build/extracted/done

build/lib/done: build/extracted/done $(CHARACTERISER) $(wildcard cells/*/cell.toml) lef/chirb.lef
	$(PY) -m chirb.characterise
	touch $@

# also refreshes the committed Liberty; the sign-off's rebuilt check compares the two
lib: build/lib/done
	cp $(foreach corner,$(CORNERS),build/lib/chirb_$(corner).lib) lib/

# from the committed typical nominal Liberty
build/verilog/chirb.v: lib/chirb_typ_1p20V_25C_nominal.lib $(wildcard cells/*/*.v) chirb/verilog.py
	$(PY) -m chirb.verilog

verilog: build/verilog/chirb.v
	cp build/verilog/chirb.v verilog/

# a design placed and routed on the project's platform, from the committed LEF and typical nominal Liberty:
# the block of flow/block, or with DESIGN=FOLDER any folder laid out like it, in build/NAME
DESIGN ?= flow/block
DESIGN_GDS := build/$(notdir $(abspath $(DESIGN)))/6_final.gds
# a copy of the Liberty outside lib/ may stand in for the committed one
CHIRB_LIBERTY ?= lib/chirb_typ_1p20V_25C_nominal.lib
export CHIRB_LIBERTY
FLOW := $(wildcard flow/*.sh flow/*.tcl flow/*.py flow/platform/*) spec/template.toml lef/chirb.lef lef/chirb_site.lef \
	$(CHIRB_LIBERTY)

build/block/6_final.gds: $(GDS) $(FLOW) $(wildcard flow/block/*) $(VENV)/done
	bash flow/run.sh flow/block

ifneq ($(DESIGN_GDS),build/block/6_final.gds)
$(DESIGN_GDS): $(GDS) $(FLOW) $(wildcard $(DESIGN)/*) $(VENV)/done
	bash flow/run.sh $(DESIGN)
endif

block: $(DESIGN_GDS)

# klayout-pex netlist of the bench segment, read by the bias benches
KPEX_CELLS := ISOCAP BIASTAP INV_X1 CLKBUF_X4

build/kpex/SEGMENT.spice: $(foreach cell,$(KPEX_CELLS),build/gds/$(cell).gds cells/$(cell)/$(cell).cdl) chirb/kpex.py $(VENV)/done
	$(PY) -m chirb.kpex

kpex: build/kpex/SEGMENT.spice

# not part of make test: the fast corner and the wider sweeps take a few minutes
sweep: build/kpex/SEGMENT.spice
	$(PY) -m chirb.benches.bias_sweep_report

# the kit cells of cells/*/cell.toml, extracted as the project's cells are, and one bench for both
build/extracted/kit.done: signoff/compare.toml
	signoff extract signoff/compare.toml
	touch $@

build/compare/kit_comparison.json: build/extracted/done build/extracted/kit.done chirb/compare.py $(CHARACTERISER) lef/chirb.lef
	$(PY) -m chirb.compare

# also refreshes the committed reports/kit_comparison.md
compare: build/compare/kit_comparison.json

build/datasheets/done: build/compare/kit_comparison.json chirb/datasheet.py $(GDS) $(wildcard lib/*.lib)
	$(PY) -m chirb.datasheet
	touch $@

# also refreshes the committed datasheets/CELL.md
datasheets: build/datasheets/done

signoff: cells build/lef/chirb.lef build/lib/done build/verilog/chirb.v build/block/6_final.gds build/kpex/SEGMENT.spice
	@mkdir -p build/signoff
	@start=$$(date +%s); signoff run signoff/chirb.toml | tee build/signoff/run.txt; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"
	@tail -n 1 build/signoff/run.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "make signoff: the last line is neither SIGNOFF PASS nor SIGNOFF OPEN"; exit 1; }

pytest: cells build/extracted/done build/kpex/SEGMENT.spice build/compare/kit_comparison.json
	$(PY) -m pytest -q

test: pytest datasheets signoff
	@echo "pending items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
