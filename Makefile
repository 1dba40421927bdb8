PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/scupl.toml
STAMP := build/.requirements

.PHONY: all tx test pytest signoff tables bench-% crossings clean

all: tx

$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# main job
tx: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) tx --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) scripts/plot_port.py build/signoff/scupl.sim.tx/spec/tx/tt/port.txt build/tx_port.png

test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# sizing tables, written into tables/
tables: $(STAMP)
	$(PYTHON) scripts/gmid_table.py
	$(PYTHON) scripts/delay_table.py

# one bench at the typical corner, e.g. make bench-startup
bench-%: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0

clean:
	rm -rf build
