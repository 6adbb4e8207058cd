# loipix build, sign-off and tests

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sizes layout signoff test check pending plots results tolerance crossings clean

all: tables layout

# Python packages of the scripts and tests (ngspice, the kit and signoff are on the machine)
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest gdstk

tables: build/tables/nmos_w1_27C.npz

build/tables/nmos_w1_27C.npz: loipix/tables.py loipix/spice.py
	$(PYTHON) -m loipix.tables

sizes: tables
	$(PYTHON) -m loipix.size_csa
	$(PYTHON) -m loipix.size_disc
	$(PYTHON) -m loipix.size_dac

# GDS of every drawn cell into build/gds, devices from the kit's PCells
layout:
	$(PYTHON) -m layout.draw

signoff: tables layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"; cat signoff/pending

check:
	@bash scripts/check.sh

# after `make signoff`: datasheet plots and the README results table (both committed)
plots:
	$(PYTHON) scripts/plots.py

# after `make signoff`: the same benches on the schematics, then the README table of both runs.
# signoff sim exits non-zero when a row is missed on the schematic (VTH is set for the extracted
# gain), which the table shows, so its exit status does not stop the table.
SCHEMATIC_BENCHES := hits pulse noise loop baseline tot power startup threshold discharge replica_loop
results:
	-signoff sim signoff/loipix.toml $(SCHEMATIC_BENCHES) --schematic --samples 0 --out build/signoff/loipix_schematic
	$(PYTHON) scripts/results_table.py

# outside CI: pulse and tot at typical with ten times tighter tolerances
tolerance: tables
	$(PYTHON) scripts/tolerance_check.py

# outside CI: each block's shortest bench at the crossings, into doc/crossings.rst
crossings: tables
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
