# OLECS channel: benches through signoff, and the project's own tests

CONFIG := signoff/olecs.toml
CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
PYTHON ?= python3

.PHONY: typ corners mc optable results test unit signoff clean

# 5 fC through the detector with 5 nA of leakage
typ:
	signoff sim $(CONFIG) channel --corner tt --samples 0 --out build/typ

corners:
	signoff sim $(CONFIG) channel --corner $(CORNERS) --samples 0 --out build/corners

mc:
	signoff sim $(CONFIG) channel --corner tt --samples 16 --out build/mc

# operating points of every stack, written to doc/operating_points.rst
optable:
	signoff sim $(CONFIG) optable --corner tt,ss_cold --samples 0 --schematic --out build/optable
	$(PYTHON) scripts/optable.py --collect build/optable tt,ss_cold "signoff sim of commit $$(git describe --always --dirty)" > doc/operating_points.rst

# the README's results table from a whole sign-off run of the working tree
results:
	signoff run $(CONFIG) --out build/results || true
	$(PYTHON) scripts/results_table.py $(CONFIG) build/results "signoff run of commit $$(git describe --always --dirty)" README.md

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# what CI runs: own tests, the whole sign-off, and what is still open
test: unit
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
