# pinsize flow for the PGA. `make` builds everything up to the layouts; `make test` runs the tests.

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
export PDK_ROOT PDK

SIZING := design/pga/sizing.toml
BIAS_SIZING := design/pga_bias/sizing.toml
PGA_CELLS := pga_gm pga_core pga
BIAS_CELLS := pga_bias
LAYOUT_CELLS := pga_gm pga_core pga_bias
TOP_CELL := pga
PINSIZE := $(PYTHON) -m pinsize.cli

.PHONY: all setup size sizing views tables opcheck oprun layout lef check-rings check-centroid gains gain-table mc-corners pictures gm-study core-extract test signoff cace clean

all: setup tables size views opcheck layout build/lef/pga.lef check-rings check-centroid gains

# SET-UP
setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'
	mkdir -p build && touch $@

# FIRST PASS
# Written into build/ from the datasheets and the tables; sign-off holds the committed design/ copies to them
size: build/pga/sizing.toml build/pga_bias/sizing.toml

build/pga/first_pass.toml: cace/pga.yaml $(wildcard pinsize/*.py) | tables
	$(PINSIZE) size --first-pass --cell pga --workers $(WORKERS) --out $@

build/pga_bias/first_pass.toml: cace/pga_bias.yaml build/pga/first_pass.toml $(wildcard pinsize/*.py)
	$(PINSIZE) size --first-pass --cell pga_bias --pga-sizing build/pga/first_pass.toml --out $@

# The refinement writes the pga's sizing; pga_bias is sized again from it, because its origin names it
build/pga/sizing.toml: build/pga/first_pass.toml build/pga_bias/first_pass.toml $(wildcard benches/*/*.sp) \
		$(wildcard pinsize/*.py)
	$(PINSIZE) refine --workers $(WORKERS)

build/pga_bias/sizing.toml: cace/pga_bias.yaml build/pga/sizing.toml $(wildcard pinsize/*.py)
	$(PINSIZE) size --first-pass --cell pga_bias --pga-sizing build/pga/sizing.toml

# Copies a new first pass into design/ for committing
sizing: size
	cp build/pga/sizing.toml $(SIZING)
	cp build/pga_bias/sizing.toml $(BIAS_SIZING)

# VIEWS
view_files = $(foreach c,$(1),design/$(c)/$(c).spice design/$(c)/$(c).sch build/$(c)/params.tcl)
PGA_VIEWS := $(call view_files,$(PGA_CELLS))
BIAS_VIEWS := $(call view_files,$(BIAS_CELLS))
VIEW_SOURCES := $(wildcard pinsize/*.py) $(wildcard xschem/*.sch)

views: $(PGA_VIEWS) $(BIAS_VIEWS)

$(PGA_VIEWS) &: $(SIZING) $(VIEW_SOURCES)
	$(PINSIZE) views --sizing $(SIZING) $(PGA_CELLS)

$(BIAS_VIEWS) &: $(BIAS_SIZING) $(VIEW_SOURCES)
	$(PINSIZE) views --sizing $(BIAS_SIZING) $(BIAS_CELLS)

# GM/ID TABLES AND THE LOOKUP CHECK
WORKERS ?= $(shell nproc)

tables: setup
	$(PINSIZE) tables --workers $(WORKERS)

opcheck: views tables
	$(PINSIZE) opcheck --sizing $(SIZING) --bias-sizing $(BIAS_SIZING) --workers $(WORKERS)

# Operating points of the whole pga, every code at every corner (a study, outside make)
oprun: views
	$(PINSIZE) oprun --sizing $(SIZING) --bias-sizing $(BIAS_SIZING) --workers $(WORKERS)

# LAYOUT
layout: $(foreach c,$(LAYOUT_CELLS) $(TOP_CELL),build/gds/$(c).gds)

build/gds/%.gds: layout/%.tcl build/%/params.tcl
	mkdir -p build/gds build/magic
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/magic/$*.log 2>&1 \
		|| { tail -30 build/magic/$*.log; exit 1; }
	test -s $@

# pga_core reads pga_gm's GDS and places it as a subcell
build/gds/pga_core.gds: build/gds/pga_gm.gds layout/draw.tcl
build/gds/pga_gm.gds: layout/draw.tcl
build/gds/pga_bias.gds: layout/draw.tcl
# the top cell reads both blocks' GDS
build/gds/pga.gds: build/gds/pga_core.gds build/gds/pga_bias.gds layout/draw.tcl

# LEF abstract of the top cell; `make lef` copies it into lef/ for committing
build/lef/pga.lef: build/gds/pga.gds layout/lef.tcl
	mkdir -p build/lef build/magic
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > build/magic/lef.log 2>&1 \
		|| { tail -30 build/magic/lef.log; exit 1; }
	{ echo "# pga abstract, written by layout/lef.tcl (Magic lef write -hide) from build/gds/pga.gds; do not edit"; \
	  cat build/lef/pga_magic.lef; } > $@

lef: build/lef/pga.lef
	mkdir -p lef
	cp build/lef/pga.lef lef/pga.lef

check-rings: layout
	$(KLAYOUT_PYTHON) layout/check_guard_rings.py $(foreach c,$(LAYOUT_CELLS),build/gds/$(c).gds)

# the load array of pga_core: every pair on the common centroid, dummies at every row end
check-centroid: build/gds/pga_core.gds
	$(KLAYOUT_PYTHON) layout/check_centroid.py build/gds/pga_core.gds

# TYPICAL GAINS
# The mc bench's reference: nominal amp runs at the corners of the locked Monte Carlo row, at 1.08 V, on the
# pga that signoff sim extracts; the row judges each corner's samples against that corner's gains
GAIN_VDD := 1.08
GAIN_CORNERS := tt ss_hot_low fs_hot_low
MC_CORNERS := tt_cold_low tt_hot_low ss_cold_low ss_hot_low ff_cold_low ff_hot_low sf_cold_low sf_hot_low \
	fs_cold_low fs_hot_low
GAIN_SOURCES := $(PGA_VIEWS) $(BIAS_VIEWS) build/gds/pga.gds benches/amp/amp.sp pinsize/figures.py
comma := ,
empty :=
space := $(empty) $(empty)

# $(call gain_table,TABLE,CORNERS,RUN): the amp bench at the corners into signoff's folder RUN, then the table
define gain_table
	mkdir -p build/pga build/signoff
	signoff sim signoff/pga.toml amp --corner $(subst $(space),$(comma),$(strip $(2))) --at vdd=$(GAIN_VDD) \
		--out build/signoff/$(3) > build/signoff/$(3).txt
	$(PINSIZE) gains --vdd $(GAIN_VDD) --out $(1) \
		$(foreach c,$(2),--run $(c)=build/signoff/$(3)/spec/amp/$(c)_vdd_$(GAIN_VDD)/run.log)
endef

gains: build/pga/gain_table.csv

build/pga/gain_table.csv: $(GAIN_SOURCES)
	$(call gain_table,$@,$(GAIN_CORNERS),pga.sim.amp)

# The Monte Carlo row at every 1.08 V corner and each corner's passing samples (a study, outside make and CI).
# The committed table holds the locked row's corners only, so the study takes the others' gains the same way.
build/pga/gain_table_corners.csv: $(GAIN_SOURCES)
	$(call gain_table,$@,tt $(MC_CORNERS),pga.sim.amp_corners)

mc-corners: build/pga/gain_table_corners.csv
	PINSIZE_GAIN_TABLE=build/pga/gain_table_corners.csv \
		signoff sim signoff/pga_mc_corners.toml mc --out build/signoff/pga_mc_corners > build/pga/mc_corners_run.txt
	$(PYTHON) -m pinsize.mc_corners build/signoff/pga_mc_corners/spec/values.csv --row mc_yield_corners --samples 40 \
		$(foreach c,$(MC_CORNERS),--corner $(c)) > build/pga/mc_corners.txt; \
		status=$$?; cat build/pga/mc_corners.txt; exit $$status

# Copies a new gain table into doc/ for committing
gain-table: gains
	cp build/pga/gain_table.csv doc/pga_gain_table.csv

# Pictures of the layouts for doc/, committed with this rule as their generator
pictures: layout
	$(foreach c,$(LAYOUT_CELLS) $(TOP_CELL),$(KLAYOUT_PYTHON) layout/snapshot.py build/gds/$(c).gds doc/$(c)_layout.png;)

# pga_gm transconductance on the schematic and the extracted netlist, rs high and low
gm-study: views layout
	mkdir -p build/pga_gm
	signoff extract signoff/pga.toml pga_gm
	lib=$$($(PYTHON) -c 'from pinsize.spice import kit_lib; print(kit_lib())') && \
	for netlist in design/pga_gm/pga_gm.spice build/extracted/pga_gm.spice; do \
	  for rs in '{vsup}' 0; do \
	    sed -e "s#@LIB@#$$lib#" -e "s#@CORNER@#ss#" -e "s#@TEMP@#0#" -e "s#@VDD@#1.08#" \
	      -e "s#^.include .*#.include $$netlist#" -e "s#^vrs rs 0 .*#vrs rs 0 $$rs#" -e "s#^wrdata .*##" \
	      benches/gm_swing.sp > build/pga_gm/gm_study.sp; \
	    printf '%s rs=%s ' $$netlist $$rs; ngspice -b build/pga_gm/gm_study.sp 2>&1 | grep '^gm0 ='; \
	  done; \
	done | tee build/pga_gm/gm_study.txt

# pga_core on its schematic against its extraction with c and with rc, inside the whole pga (a study)
core-extract: views layout
	$(PYTHON) benches/core_study/extracted.py --workers $(WORKERS)

# TESTS AND SIGN-OFF
# Two pytest processes, one for each of CI's two cores; the first takes the longest files
TESTS_FIRST := tests/test_first_pass.py tests/test_tables.py tests/test_refine.py

test: setup tables
	mkdir -p build
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_FIRST) > build/pytest_first.log 2>&1 & first=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(addprefix --ignore=,$(TESTS_FIRST)); rest=$$?; \
	wait $$first; first=$$?; cat build/pytest_first.log; \
	test $$first -eq 0 && test $$rest -eq 0

signoff: all
	signoff run signoff/pga.toml

# CACE DATASHEETS
# Both datasheets at schematic level on the committed design/ netlists, outside `make all`.
# dist and startup have no bench yet and layout_area needs the pga layout, so they are skipped.
cace:
	OMP_NUM_THREADS=1 cace cace/pga_bias.yaml --source schematic --jobs 3 --no-progress-bar
	OMP_NUM_THREADS=1 cace cace/pga.yaml --source schematic --jobs 3 --no-progress-bar \
		--skip-parameter dist startup layout_area

clean:
	rm -rf build
