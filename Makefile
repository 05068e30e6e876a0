# reigm and the pipeline stage: netlists, layouts and sign-off

PDK ?= sky130A
export PDK
PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set lvs_netlist 1'

JOBS ?= 2
REIGM = $(PYTHON) -m reigm

CELLS = mdac_caps ref_ladder ota comparator encoder clock
# the stage has a schematic and no layout yet
NETLISTS = $(CELLS:%=build/netlist/%.spice) build/netlist/stage.spice
LAYOUTS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)

TABLES = build/tables/sweep.stamp
SWEEP_SOURCES = reigm/sweep.py reigm/kit.py reigm/spice.py reigm/templates/sweep.sp.j2 \
	reigm/templates/mismatch.sp.j2

.PHONY: all setup tables plots sizing netlists layouts extracted signoff test unit bench clean

all: tables signoff

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p "$(HOME)/.xschem" build
	touch $@

# device tables at tt, ss and ff with the Pelgrom coefficients
tables: $(TABLES)

$(TABLES): $(SWEEP_SOURCES) | setup
	$(REIGM) sweep --out build/tables --jobs $(JOBS)
	touch $@

# charts of the typical tables for doc/reigm.md
plots: $(TABLES)
	$(REIGM) plot --tables build/tables --out doc/figures

# the stage's OTA and comparator as reigm sizes them; their schematics and
# parameter files are committed
sizing: $(TABLES)
	$(REIGM) size sizing/ota.toml --params sizing/ota.json --schematic xschem/ota.sch
	$(REIGM) size sizing/comparator.toml --params sizing/comparator.json \
		--schematic xschem/comparator.sch

# schematic and layout of each sized block come from its parameter file
xschem/ota.sch: sizing/ota.json | setup
	$(REIGM) schematic $< $@

xschem/comparator.sch: sizing/comparator.json | setup
	$(REIGM) schematic $< $@

# logic cells: a hand-written description script generates the schematic, the
# symbol and the layout record, all committed
xschem/%.sch xschem/%.sym layout/%.json: xschem/%_cell.py xschem/logic.py
	$(PYTHON) $<

# the stage: its cells and switches, from their symbols
xschem/stage.sch xschem/stage.sym &: xschem/stage_cell.py xschem/logic.py \
		$(CELLS:%=xschem/%.sym)
	$(PYTHON) $<

netlists: $(NETLISTS)

# xschem writes the stage's cells into its netlist
build/netlist/stage.spice: $(CELLS:%=xschem/%.sch)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc | setup
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

layouts: $(LAYOUTS)

build/gds/ota.gds: sizing/ota.json

build/gds/comparator.gds: sizing/comparator.json

build/gds/encoder.gds: layout/encoder.json layout/logic.tcl

build/gds/clock.gds: layout/clock.json layout/logic.tcl

build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/gds build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "Magic wrote no GDS for $*; see build/layout/$*.log"; exit 1; }

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/stage.toml
	signoff extract signoff/stage.toml $*

# The verdict is the last line of the run. Pending rows are printed either way.
signoff: netlists layouts
	signoff run signoff/stage.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: setup tables extracted
	$(PYTHON) -m pytest -q

test: unit signoff

# Timings of reigm with the load they ran at: one sweep into a scratch folder,
# one sizing of each block, one shell lookup and design lookups from Python.
# It uses build/tables as they are and is a timing, not a test.
define LOOKUP_RATE
import itertools, time
import numpy as np
from reigm import lookup, tables
table = tables.open_table("nfet_g5v0d10v5", "tt")
points = list(itertools.product(np.linspace(0.55, 3.9, 10), (0.3, 0.6, 1.0, 1.6, 2.4),
                                (0.0, 0.2, 0.5, 0.9), (6.0, 9.0, 12.0, 15.0)))
start = time.perf_counter()
for point in points:
    lookup.design(table, *point)
print(f"design lookups from Python: {len(points) / (time.perf_counter() - start):.0f} per s")
endef
export LOOKUP_RATE

bench:
	@scratch=$$(mktemp -d) && trap 'rm -rf "$$scratch"' EXIT && \
	timed() { label=$$1; shift; start=$$(date +%s%N); \
		"$$@" > "$$scratch/log" 2>&1 || { cat "$$scratch/log"; exit 1; }; \
		echo "$$label: $$(( ($$(date +%s%N) - start) / 1000000 )) ms"; } && \
	echo "load average $$(cut -d' ' -f1-3 /proc/loadavg), $$(nproc) of $$(nproc --all) cores" && \
	timed "sweep of nfet_g5v0d10v5 tt" $(REIGM) sweep --device nfet_g5v0d10v5 --corner tt \
		--no-mismatch --out "$$scratch/tables" && \
	for block in ota comparator; do \
		timed "size sizing/$$block.toml" $(REIGM) size sizing/$$block.toml \
			--params "$$scratch/$$block.json" --schematic "$$scratch/$$block.sch" || exit 1; \
	done && \
	timed "shell lookup" $(REIGM) lookup nfet_g5v0d10v5 tt --l 1 --vds 1 --gm-id 12 && \
	$(PYTHON) -c "$$LOOKUP_RATE" && \
	echo "load average $$(cut -d' ' -f1-3 /proc/loadavg), $$(nproc) of $$(nproc --all) cores"

clean:
	rm -rf build
