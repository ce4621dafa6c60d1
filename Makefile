# ----------------------------------------------------------------------------
# Makefile  tables, sizes, sign-off and tests of URBOS
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TABLES  := build/tables/tt/inverter.csv

.PHONY: all setup tables sizes signoff test pending clean

all: signoff

# ----------------------------------------------------------------------------
# Set-up and kit tables
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables: $(TABLES)

$(TABLES): design/tables.py urbos/kit.py signoff/urbos.limits.toml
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
# Sign-off and tests
# ----------------------------------------------------------------------------
signoff: sizes
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: sizes
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
