# aster-keeper: cells, views, studies and sign-off

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := aster_latch_ref_1
export PDK := ihp-sg13g2

.PHONY: setup gds lef build-lef extract cells study test signoff clean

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

# extracted netlists, by signoff's own extraction
extract: gds
	signoff extract signoff/aster.toml $(CELLS)

# the main job
study: cells extract
	$(PY) -m aster_keeper size $(CELLS) --gds build/gds

test: setup
	$(PY) -m pytest -v

signoff: cells
	signoff run signoff/aster.toml

clean:
	rm -rf build
