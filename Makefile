PYTHON ?= python3
CONFIG := signoff/puttank.toml
CORNER ?= tt
BENCH ?= whole

.PHONY: check test signoff sim typical tables curves clean

# PROJECT CHECK
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

# DESIGN RUNS
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

typical:
	signoff sim $(CONFIG) whole --corner tt

tables:
	$(PYTHON) tools/gmid.py --out tables

curves:
	signoff sim tools/curves.toml curves --corner tt

clean:
	rm -rf build
