# OLECS channel: benches through signoff, and the project's own tests

CONFIG := signoff/olecs.toml
CORE_CONFIG := signoff/olecs_core.toml
CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PEX_BENCHES := channel gain leakage noise psrr inject power stability startup
CROSSINGS ?= $(or $(shell $(PYTHON) scripts/crossings_table.py --names crossings/olecs.toml),$(error crossings/olecs.toml names no crossing))
CROSSING_BENCHES := channel gain leakage noise psrr inject stability csa_break comparator boost_break
CROSSINGS_RUN ?= build/crossings
CROSSINGS_DOC ?= doc/crossings.rst
CROSSINGS_OPTIONS ?=
CORES ?= 2
TESTMODE_VVP := build/testmode/olecs_testmode.vvp
# the commit that a run was made of, in every document and beside the results for the datasheet
COMMIT = $(or $(shell sh scripts/run_commit.sh),$(error scripts/run_commit.sh could not name the run))

.PHONY: typ corners mc optable results layout layout_png pex crossings scurve datasheet test unit signoff clean

# 5 fC through the detector with 5 nA of leakage
# Every target that simulates the channel draws the core first, because signoff
# simulates its extracted netlist and stops without the GDS.
typ: layout
	signoff sim $(CONFIG) channel --corner tt --samples 0 --out build/typ

corners: layout
	signoff sim $(CONFIG) channel --corner $(CORNERS) --samples 0 --out build/corners

mc: layout
	signoff sim $(CONFIG) channel --corner tt --samples 16 --out build/mc

# operating points of every transistor at the five corners, written to doc/operating_points.rst
optable: layout
	signoff sim $(CONFIG) optable --corner $(CORNERS) --samples 0 --schematic -j $(CORES) --out build/optable
	$(PYTHON) scripts/optable.py --collect build/optable $(CORNERS) "signoff sim of commit $(COMMIT)" > build/optable/operating_points.rst
	cp build/optable/operating_points.rst doc/operating_points.rst

# the tester and the sequencer for the testmode bench, which a deck cannot compile
$(TESTMODE_VVP): benches/testmode_tester.sv rtl/olecs_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/testmode_tester.sv rtl/olecs_sequencer.sv

# the README's results table from a whole sign-off run of the working tree
results: layout $(TESTMODE_VVP)
	signoff run $(CONFIG) --out build/results || true
	signoff run $(CORE_CONFIG) --out build/results_core || true
	echo $(COMMIT) > build/results/commit.txt
	echo $(COMMIT) > build/results_core/commit.txt
	$(PYTHON) scripts/results_table.py "signoff run of commit $(COMMIT)" \
	  $(CONFIG) build/results $(CORE_CONFIG) build/results_core --readme README.md

# the core's GDS from its Magic scripts, drawn anew each time; a Magic error fails the target
layout:
	rm -f build/layout/olecs_core.gds
	mkdir -p build/layout
	$(MAGIC) layout/olecs_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@if grep -nE "^Error|Error parsing|Unrecognized layer|invalid command" build/layout/magic.log; then \
	  echo "layout: Magic reported errors, see build/layout/magic.log"; exit 1; fi
	test -s build/layout/olecs_core.gds

# picture of the drawn core for the documents
layout_png: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/olecs_core.gds -rd png=doc/olecs_core_layout.png

# the channel benches on the extracted core beside the schematic
# A missed row still prints the table and then fails the target.
pex: layout
	signoff extract $(CORE_CONFIG)
	status=0; \
	signoff sim $(CONFIG) $(PEX_BENCHES) --corner $(CORNERS) --samples 0 --schematic --out build/pex/schematic || status=$$?; \
	signoff sim $(CONFIG) $(PEX_BENCHES) --corner $(CORNERS) --samples 0 --out build/pex/extracted || status=$$?; \
	$(PYTHON) scripts/pex_table.py build/pex/schematic build/pex/extracted > build/pex/table.md || exit $$?; \
	cat build/pex/table.md; exit $$status

# the block benches once at the crossings of the specification's ranges, outside CI
# A missed row still writes doc/crossings.rst and then fails the target. The core is simulated
# extracted; CROSSINGS_OPTIONS=--schematic takes its schematic instead. CROSSINGS, CROSSING_BENCHES,
# CROSSINGS_RUN and CROSSINGS_DOC take a part of the grid into a folder of its own.
# CPU time of the whole grid, about 2.7 h (80 min with CORES=2): gain and psrr on the extracted
# core and the core bench at two crossings took 62 to 70 s, 11 to 13 s and 15 to 17 s a run on
# one thread, and extraction 32 s. The other benches were not timed. We take psrr's 12 s as the
# fixed cost of a run and scale gain's transients by length and time step, about 300 s a crossing.
crossings: layout
	status=0; \
	signoff sim crossings/olecs.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 $(CROSSINGS_OPTIONS) -j $(CORES) --out $(CROSSINGS_RUN)/channel || status=$$?; \
	signoff sim crossings/olecs_core.toml core --corner $(CROSSINGS) --samples 0 $(CROSSINGS_OPTIONS) -j $(CORES) --out $(CROSSINGS_RUN)/core || status=$$?; \
	$(PYTHON) scripts/crossings_table.py "signoff sim of commit $(COMMIT)" \
	  crossings/olecs.toml $(CROSSINGS_RUN)/channel crossings/olecs_core.toml $(CROSSINGS_RUN)/core \
	  --corners $(CROSSINGS) --output $(CROSSINGS_DOC) || exit $$?; \
	exit $$status

# 50% points by bisection on the transistors and the model's s-curve at the corners, outside CI
# A failed corner is still written to doc/scurve.md, and then the target fails.
scurve: layout
	status=0; \
	signoff sim $(CONFIG) scurve --corner $(CORNERS) --samples 0 -j $(CORES) --out build/scurve || status=$$?; \
	echo $(COMMIT) > build/scurve/commit.txt; \
	$(PYTHON) scripts/scurve_table.py "signoff sim of commit $(COMMIT)" build/scurve $(CORNERS) > doc/scurve.md || status=1; \
	cat doc/scurve.md; exit $$status

# doc/datasheet.md and its plots, from a whole sign-off run (make results, or CI's build/signoff
# folders with CHANNEL_RUN and CORE_RUN), make scurve, and the pulse and noise curves at the corners.
# Each run folder holds the commit it was made of, and the datasheet names it.
CHANNEL_RUN ?= build/results
CORE_RUN ?= build/results_core
datasheet: layout build/venv/plots
	@test -f $(CHANNEL_RUN)/commit.txt -a -f $(CORE_RUN)/commit.txt || \
	  { echo "datasheet: no sign-off run in $(CHANNEL_RUN) and $(CORE_RUN); run make results first"; exit 1; }
	@test -f build/scurve/commit.txt || { echo "datasheet: run make scurve first"; exit 1; }
	signoff sim $(CONFIG) pulse noise_cdet --corner $(CORNERS) --samples 0 -j $(CORES) --out build/datasheet
	echo $(COMMIT) > build/datasheet/commit.txt
	MPLCONFIGDIR=$(CURDIR)/build/matplotlib build/venv/bin/python scripts/datasheet.py \
	  $(CHANNEL_RUN) $(CORE_RUN) build/datasheet build/scurve doc/datasheet.md doc/datasheet

build/venv/plots:
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check matplotlib
	touch $@

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout $(TESTMODE_VVP)
	signoff run $(CONFIG)

# what CI runs: own tests, the core's layout, the whole sign-off of both configurations,
# and what is still open
test: unit layout $(TESTMODE_VVP)
	status=0; \
	signoff run $(CONFIG) || status=$$?; \
	echo $(COMMIT) > build/signoff/olecs/commit.txt; \
	signoff run $(CORE_CONFIG) || status=$$?; \
	echo $(COMMIT) > build/signoff/olecs_core/commit.txt; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
