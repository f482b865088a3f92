# aster-keeper: cells, views, studies and sign-off

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# the central cells, whose critical charge the study measures, and every row cell
STUDIED_CELLS := aster_latch_ref_1 aster_latch_st_1 aster_latch_cascst_1 aster_latch_dice_1 aster_muller2_cascst_1
CELLS := $(STUDIED_CELLS) aster_muller2_asym_1
KIT_LATCH := sg13g2_dlhq_1
# latches whose critical charge the study also measures with the state written by their inputs
WRITTEN_CELLS := $(KIT_LATCH) aster_latch_ref_1 aster_latch_st_1 aster_latch_cascst_1 aster_latch_dice_1
# cells whose sensitive pairs the two-node study strikes
PAIR_CELLS := $(KIT_LATCH) aster_latch_dice_1
# cells whose extracted critical charge is read from signoff's run instead of run again
STUDY_SIGNOFF_CELLS ?=
MADE_BY ?= make study
MADE_BY_WRITTEN ?= make written
export PDK := ihp-sg13g2

.PHONY: setup gds lef build-lef extract cells build-lib lib build-verilog verilog views report study test signoff clean \
	block block-check block-picture gate-level handshake handshake-paths written

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# layout
gds: setup
	$(PY) -m aster_keeper gds $(CELLS) --out build/gds

# LEF into build/lef, and the committed copy in lef/
build-lef: gds
	$(PY) -m aster_keeper lef $(CELLS) --gds build/gds --out build/lef

lef: build-lef
	mkdir -p lef
	cp build/lef/*.lef lef/

cells: gds build-lef

# Liberty: the characteriser on signoff's extracted netlists, both corners, into build/lib
build-lib: extract
	$(PY) -m aster_keeper lib $(CELLS) --corner all --gds build/gds --out build/lib

# Verilog with specify delays from the typical Liberty, into build/verilog
build-verilog: build-lib
	$(PY) -m aster_keeper verilog $(CELLS) --lib build/lib/aster_typ_1p20V_25C.lib --out build/verilog

# the committed views
lib: build-lib
	mkdir -p lib
	cp build/lib/*.lib lib/

verilog: build-verilog
	mkdir -p verilog
	cp build/verilog/*.v verilog/

views: cells build-lib build-verilog

# the kit latch through the same characteriser at the report's points, and the report (after build-lib)
report: setup
	test -f build/lib/aster_typ_1p20V_25C.lib || { echo "report: run make build-lib first"; exit 1; }
	signoff extract signoff/aster.toml $(KIT_LATCH)
	$(PY) -m aster_keeper report $(CELLS) --lib build/lib/aster_typ_1p20V_25C.lib

# extracted netlists, by signoff's own extraction
extract: gds
	signoff extract signoff/aster.toml $(CELLS) $(KIT_LATCH)

# the main job: size, critical charge on both netlists at both corners, the fault copies,
# the two-node strikes on the sensitive pairs, tables in study/
study: cells extract
	$(PY) -m aster_keeper size $(CELLS) --gds build/gds
	$(PY) -m aster_keeper qcrit $(KIT_LATCH) $(STUDIED_CELLS) --netlist schematic --corner all
	$(PY) -m aster_keeper qcrit $(KIT_LATCH) $(filter-out $(STUDY_SIGNOFF_CELLS),$(STUDIED_CELLS)) --netlist extracted --corner all
	$(PY) -m aster_keeper qcrit-fault --corner all
	$(PY) -m aster_keeper pairs $(PAIR_CELLS)
	$(PY) -m aster_keeper qcrit-tables --gds build/gds --made-by "$(MADE_BY)" --signoff-cells $(STUDY_SIGNOFF_CELLS)
	$(PY) -m aster_keeper pair-tables $(PAIR_CELLS) --gds build/gds --made-by "$(MADE_BY)"

# the latches' critical charge with the state written by D and GATE, against the operating point's of
# `make study` (run it first), into study/qcrit_written.md
written: cells extract
	$(PY) -m aster_keeper qcrit $(WRITTEN_CELLS) --netlist schematic extracted --corner all --written
	$(PY) -m aster_keeper qcrit-written-table $(WRITTEN_CELLS) --made-by "$(MADE_BY_WRITTEN)"

# the Muller-pipeline block: ORFS on the committed LEF and Liberty and the built GDS, into build/block
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
# the flow's results folder: results/PLATFORM/DESIGN_NICKNAME/FLOW_VARIANT under its WORK_HOME; the platform is named as the kit
BLOCK_RESULTS := $(BLOCK)/work/results/$(PDK)/muller_pipeline/base
BLOCK_CORES ?= 2
block: setup gds
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	cd $(BLOCK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_ROOT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/$(BLOCK)/work FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(BLOCK_CORES)
	cp $(BLOCK_RESULTS)/1_2_yosys.v $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds \
		$(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef $(BLOCK)/
	$(MAKE) block-check block-picture

# the project's checks of the routed block
block-check: setup
	openroad -python -exit block/read_layout.py $(BLOCK)/6_final.odb $(BLOCK)/layout.json
	$(PY) -m aster_keeper block-check $(CELLS) --synth $(BLOCK)/1_2_yosys.v --layout $(BLOCK)/layout.json

# the picture in doc/block.rst, from the routed GDS
block-picture: setup
	$(PY) block/picture.py $(BLOCK)/6_final.gds doc/block.png

# the output request after the slowest data, and each latch's setup, on the routed block at both corners
handshake: setup
	$(PY) -m aster_keeper handshake --netlist $(BLOCK)/6_final.v --spef $(BLOCK)/6_final.spef

# the handshake's two paths stage by stage at typ_1p20V_25C, into the committed report, and their Liberty sums
handshake-paths: setup
	$(PY) -m aster_keeper.path_sum --netlist $(BLOCK)/6_final.v --spef $(BLOCK)/6_final.spef \
		--out tests/cases/handshake_paths_typ_1p20V_25C.txt

# the gate-level bench on the source and the routed netlist
gate-level: setup
	$(PY) -m aster_keeper gate-level --netlist source --check
	$(PY) -m aster_keeper gate-level --netlist routed --check

test: setup extract
	$(PY) -m pytest -v

# after `make views`, which builds what signoff judges
signoff: setup
	signoff run signoff/aster.toml

clean:
	rm -rf build
