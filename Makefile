# ----------------------------------------------------------------------------
# Makefile  tables, sizes, sign-off and tests of URBOS
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TABLES  := build/tables/tt/inverter.csv

include model/model.mk

.PHONY: all setup tables sizes layout plots timing-doc signoff test pending crossings fault-model records schematic clean

all: signoff

# ----------------------------------------------------------------------------
# Set-up and kit tables
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables: $(TABLES)

$(TABLES): design/tables.py urbos/kit.py signoff/urbos.limits.toml | setup
	$(PYTHON) design/tables.py --out build/tables

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Every script prints its sizes on stdout and its derivation on stderr.
sizes: tables
	@mkdir -p build/sizes
	@for script in design/size_*.py; do \
	  name=$$(basename $$script .py); \
	  $(PYTHON) $$script > build/sizes/$$name.txt 2> build/sizes/$$name.log || exit 1; \
	  echo "sizes: $$name"; \
	done

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The script reads its device sizes from the core's netlists.
layout: build/gds/sh_core.gds

build/gds/sh_core.gds: layout/sh_core.py circuits/sh_core.sp circuits/bootstrap_switch.sp
	@mkdir -p build/gds
	$(PYTHON) layout/sh_core.py --out $@

# The pictures in doc/ are committed, so they are remade only on demand, from
# the last whole sign-off run and its long records. LABEL names that run, for
# example make plots LABEL="sign-off run at 5c390fe".
plots: layout
	@test -n "$(LABEL)" || { echo "plots: LABEL must name the sign-off run" >&2; exit 1; }
	$(PYTHON) layout/plot.py build/gds/sh_core.gds doc/sh_core_layout.png
	$(PYTHON) doc/datasheet_plots.py --run build/signoff/urbos --label "$(LABEL)" \
	  --sweeps build/model/records --out doc

# The datasheet's timing table and diagram, from folders that together hold the
# timing bench at the four corners (a sign-off run, or one signoff sim folder
# per corner). LABEL names the run.
TIMING_RUNS ?= build/signoff/urbos

timing-doc:
	@test -n "$(LABEL)" || { echo "timing-doc: LABEL must name the run" >&2; exit 1; }
	$(PYTHON) doc/timing_table.py --label "$(LABEL)" --out doc/datasheet_timing.rst $(TIMING_RUNS)
	$(PYTHON) doc/timing_diagram.py --label "$(LABEL)" --out doc/datasheet_timing.png $(TIMING_RUNS)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
signoff: setup sizes layout model
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: setup sizes model
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# The table of doc/crossings.rst is printed by doc/crossings_table.py.
crossings: sizes
	@status=0; signoff run signoff/crossings/crossings.toml || status=$$?; \
	$(PYTHON) doc/crossings_table.py "$$(git rev-parse --short HEAD)"; exit $$status

# ----------------------------------------------------------------------------
# Model figures outside CI
# ----------------------------------------------------------------------------
# The model bench at tt with the planted Miller fault, to show the fitted
# parameters and the model's SFDR moving with it.
fault-model: sizes layout model
	rm -rf build/faults/miller && mkdir -p build/faults/miller/circuits
	cp circuits/ota.sp build/faults/miller/circuits/ota.sp
	patch -s -d build/faults/miller -p1 < tests/faults/miller_capacitors_doubled.patch
	signoff sim signoff/faults/miller_model.toml model --corner tt --out build/faults/miller/run

# The whole front end with the core's schematic, for the datasheet.
schematic: sizes model
	signoff run signoff/schematic/urbos_schematic.toml

# Long records on the model with the parameters of the last whole sign-off run.
records: model
	$(PYTHON) -m urbos.long_records --run build/signoff/urbos --out build/model/records

clean:
	rm -rf build
