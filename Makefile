# loipix build, sign-off and tests

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sizes layout signoff test check pending plots results tolerance crossings matrix datasheet clean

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

# after `make signoff`: datasheet plots (committed)
plots:
	$(PYTHON) scripts/plots.py

# after `make signoff`: the same benches on the schematics. signoff sim exits non-zero when a row
# is missed on the schematic (IB_TH is set for the extracted gain), which the tables show, so its
# exit status does not stop the make.
SCHEMATIC_BENCHES := hits pulse noise loop baseline tot power startup threshold discharge replica_loop model
results:
	-signoff sim signoff/loipix.toml $(SCHEMATIC_BENCHES) --schematic --samples 0 --out build/signoff/loipix_schematic

# after `make signoff`, `make results` and `make matrix`: the README results table and the
# generated tables of doc/datasheet.rst (both committed)
datasheet:
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/datasheet.py

# outside CI: pulse and tot at typical with ten times tighter tolerances
tolerance: tables
	$(PYTHON) scripts/tolerance_check.py

# outside CI: each block's shortest bench at the crossings, into doc/crossings.rst
crossings: tables
	$(PYTHON) scripts/crossings.py

# outside CI: 1000 pixels drawn from the trim samples of a run folder (RUN, default
# build/signoff/loipix), into build/matrix/summary.json and doc/plots/matrix_*.png
matrix:
	$(PYTHON) scripts/matrix.py $(RUN)

clean:
	rm -rf build
