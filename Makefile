PYTHON ?= python3
CONFIG := signoff/puttank.toml
CORNER ?= tt
BENCH ?= whole

.PHONY: check layout views png test signoff sim typical tables curves datasheet clean

# PROJECT CHECK
check: layout views test signoff

test:
	$(PYTHON) -m pytest -q tests

# the drawn core first: its DRC and LVS take minutes, the models configuration most of the run
signoff:
	cat signoff/pending
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# LAYOUT
# core.py runs under python3 with gdstk and calls $$PYTHON_EXE, which has KLayout's module, for the kit's PCells
layout:
	$(PYTHON) layout/core.py --out build/gds

# the simulated view of each drawn cell: Magic's extraction (signoff extract, with the project's view
# left out), its parallel fingers folded into m by layout/fold.py
VIEWS := pair tuning bank
views: layout
	signoff extract signoff/core.toml -D view= $(VIEWS)
	mkdir -p build/views
	for cell in $(VIEWS); do $(PYTHON) layout/fold.py build/extracted/$$cell.spice build/views/$$cell.spice || exit 1; done

png: layout
	$(PYTHON_EXE) layout/png.py build/gds/core.gds doc/core.png

# DESIGN RUNS
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j 1

typical:
	signoff sim $(CONFIG) whole --corner tt

tables:
	$(PYTHON) tools/gmid.py --out tables

curves:
	signoff sim tools/curves.toml curves --corner tt

# plots and the table of rows from the last `make signoff` (needs matplotlib)
datasheet:
	$(PYTHON) tools/datasheet.py --signoff build/signoff --out doc/datasheet

clean:
	rm -rf build
