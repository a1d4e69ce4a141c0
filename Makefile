# nushift flow: one rule per built file, so `make -j` shares the cores and a
# change to one cell rebuilds only that cell (nushift architecture, section 4).
# `make help` lists the targets.

PYTHON ?= .venv/bin/python
# The project venv, made on first use from the pins in pyproject.toml.
VENV := .venv/installed.stamp
SIGNOFF ?= signoff
CONFIG := signoff/nushift.toml
CELLS := nu_lc_tcm nu_lc_pccm4 nu_lc_ptsm nu_clkbuf_x8
# The cells the characteriser runs on; Liberty, Verilog and datasheets follow them. A cell
# in CELLS alone gets its layout, LEF and extraction only.
CHARACTERISED := nu_lc_tcm nu_lc_pccm4 nu_clkbuf_x8

# The generator's own sources: a change to any of them rebuilds every layout.
GEN := nushift/kit.py nushift/template.py nushift/circuit.py nushift/place.py \
       nushift/route.py nushift/draw.py nushift/layout.py

# ngspice runs of the characteriser and the datasheet, and signoff's cores
JOBS ?= $(shell nproc)
# The corners of the limits file, one Liberty each
CORNERS := $(shell sed -n 's/^name = "\(.*_vddl[0-9v]*\)"$$/\1/p' signoff/nushift.limits.toml)

# Kit and signoff check, before any rule runs, so that a missing kit file stops a built tree
# too in one line. Only help, clean, setup and bench-times go without. The kit reader needs
# no venv.
ifneq ($(filter-out help clean setup bench-times,$(or $(MAKECMDGOALS),all)),)
KIT_MISSING := $(shell python3 -m nushift.kit 2>&1)
$(if $(KIT_MISSING),$(error $(KIT_MISSING)))
$(if $(shell command -v $(SIGNOFF)),,$(error the sign-off command '$(SIGNOFF)' is not on PATH))
endif

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHAR := $(CHARACTERISED:%=build/char/%.json)
LIBS := $(CORNERS:%=build/lib/nushift_%.lib)
VERILOG := $(CHARACTERISED:%=build/verilog/%.v)
DATASHEETS := $(CHARACTERISED:%=build/datasheets/%.md)
# The benches a datasheet runs: the converters' four at every corner, and the clock
# buffer's own once for each process, VDDH and temperature
CONVERTER_BENCHES := benches/energy.sp benches/static.sp benches/edges.sp benches/fo4.sp
BENCHES_nu_lc_tcm := $(CONVERTER_BENCHES)
BENCHES_nu_lc_pccm4 := $(CONVERTER_BENCHES)
BENCHES_nu_clkbuf_x8 := benches/clkbuf_edges.sp

.PHONY: all setup layouts views-built signoff test views bench-times clean help \
        $(CELLS:%=%-extracted) datasheets $(CHARACTERISED:%=%-datasheet)
.DELETE_ON_ERROR:
# Lets a rule name a cell's own folder twice (cells/CELL/CELL.spice) through $$*.
.SECONDEXPANSION:

all: signoff

setup: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --no-cache-dir -e .
	touch $@

build/gds/%.gds: cells/$$*/$$*.spice cells/$$*/$$*.toml $(GEN) | $(VENV)
	$(PYTHON) -m nushift.layout $*

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice nushift/lef.py | $(VENV)
	$(PYTHON) -m nushift.lef $*

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $*

$(CELLS:%=%-extracted): %-extracted: build/extracted/%.spice

build/char/%.json: build/extracted/%.spice build/lef/%.lef cells/$$*/$$*.toml \
                   nushift/characterise.py nushift/circuit.py nushift/spice.py \
                   signoff/nushift.limits.toml | $(VENV)
	$(PYTHON) -m nushift.characterise $* -j $(JOBS)

# One run writes every corner's Liberty and every cell's Verilog.
$(LIBS) $(VERILOG) &: $(CHAR) $(foreach cell,$(CHARACTERISED),cells/$(cell)/$(cell).toml) nushift/liberty.py \
                      nushift/circuit.py | $(VENV)
	$(PYTHON) -m nushift.liberty $(CHARACTERISED)

layouts: $(GDS) $(LEF) $(EXTRACTED)

# The converter benches hold every converter, so each datasheet runs every extracted netlist.
build/datasheets/%.md: build/char/%.json $(EXTRACTED) build/lef/%.lef \
                       cells/$$*/$$*.spice cells/$$*/$$*.toml $$(BENCHES_$$*) \
                       $(CONFIG) signoff/nushift.limits.toml signoff/nushift.added.limits.toml \
                       nushift/datasheet.py nushift/spice.py nushift/liberty.py \
                       nushift/template.py nushift/circuit.py nushift/lef.py | $(VENV)
	$(PYTHON) -m nushift.datasheet $* -j $(JOBS)

# The plots sweep VDDL with runs of their own, so they are made on request only.
$(CHARACTERISED:%=%-datasheet): %-datasheet: build/datasheets/%.md build/gds/%.gds
	$(PYTHON) -m nushift.datasheet $* --plots -j $(JOBS)

datasheets: $(CHARACTERISED:%=%-datasheet)

views-built: layouts $(LIBS) $(VERILOG) $(DATASHEETS)

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: views-built
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

test: views-built | $(VENV)
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

bench-times: | $(VENV)
	$(PYTHON) -m nushift.benchtime build/signoff/nushift/spec

views: $(LEF) $(LIBS) $(VERILOG) $(DATASHEETS)
	mkdir -p lef lib verilog doc/datasheets
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) doc/datasheets/

clean:
	rm -rf build

help:
	@echo "make all              build every view of every cell, then sign off (plain make does this)"
	@echo "make test             the project's tests, then the whole sign-off"
	@echo "make layouts          layout, LEF and extracted netlist of every cell"
	@echo "make views-built      layouts, characterisation, Liberty, Verilog and datasheets in build/"
	@echo "make signoff          views-built, then signoff run"
	@echo "make views            copy the built LEF, Liberty, Verilog and datasheets to lef/, lib/, verilog/, doc/datasheets/"
	@echo "make datasheets       datasheets with their VDDL sweep plots and layout picture, in build/datasheets/"
	@echo "make CELL-extracted   stop after signoff extract for one cell (nu_lc_tcm-extracted); fault builds use it"
	@echo "make bench-times      ngspice time of each bench run of the last sign-off"
	@echo "make setup            the project venv .venv only"
	@echo "make clean            remove build/"
	@echo "make help             this list"
	@echo ""
	@echo "Cores: make -jN runs N rules at once. JOBS=N (default: nproc, now $(JOBS)) sets the ngspice"
	@echo "runs of each characteriser and datasheet run, and signoff run -j N. make -j2 JOBS=2 keeps"
	@echo "the characterisation to two ngspice runs and the sign-off to two cores."
