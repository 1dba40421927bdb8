PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/scupl.toml
CORE_CONFIG := signoff/scupl_core.toml
STAMP := build/.requirements

.PHONY: all tx test pytest rules signoff layout layout-plot tables built-tables plots bench-% crossings passives \
	sensitivity-prelayout sensitivity-wires long merged-view core-rc rc-groups model clean

all: tx

$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# main job
tx: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) tx --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) scripts/plot_port.py build/signoff/scupl.sim.tx/spec/tx/tt/port.txt build/tx_port.png

# pytest and the core's configuration run beside the tables and the main
# configuration, whose rebuilt check needs the tables first. The rule script
# reads the GDS that layout built, since a second layout run would rewrite it
# under the core's checks.
test: $(STAMP) layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pytest=$$!; \
	$(SIGNOFF) run $(CORE_CONFIG) -j 2 > build/signoff_core.log 2>&1 & core=$$!; \
	$(MAKE) --no-print-directory built-tables || status=1; \
	$(PYTHON) scripts/rule_gate.py build/gds/scupl_core.gds scupl_core || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	echo "signoff run $(CORE_CONFIG):"; cat build/signoff_core.log; \
	wait $$pytest || status=1; \
	echo "pytest:"; cat build/pytest.log; \
	exit $$status

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	exit $$status

# own checks of LU.b and the wide-metal spacing rules on the built GDS
rules: layout
	$(PYTHON) scripts/rule_gate.py build/gds/scupl_core.gds scupl_core

# core layout from the kit's PCells, into build/gds
layout: $(STAMP)
	$(PYTHON) layout/scupl_core.py

# datasheet picture of the core layout
layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/gds/scupl_core.gds doc/plots/scupl_core_layout.png

# datasheet plots from the last tx and model runs of make test
plots: $(STAMP)
	PYTHONPATH=. $(PYTHON) scripts/plot_port.py build/signoff/scupl/spec/tx/tt/port.txt doc/plots/tx_port_tt.png
	$(PYTHON) scripts/plot_model.py build/signoff/scupl/spec/model doc/plots

# sizing tables rebuilt from source into build/tables, which signoff compares with tables/
built-tables: $(STAMP)
	mkdir -p build/tables
	$(PYTHON) scripts/gmid_table.py --out build/tables --plot build/tables/gmid.png & gmid=$$!; \
	$(PYTHON) scripts/delay_table.py --out build/tables/delay_lv.csv & delay=$$!; \
	wait $$gmid && wait $$delay

# sizing tables, written into tables/
tables: $(STAMP)
	$(PYTHON) scripts/gmid_table.py
	$(PYTHON) scripts/delay_table.py

# one bench at the typical corner, e.g. make bench-startup
bench-%: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0

# crossings that the specification's ranges allow, outside CI
CROSSINGS := ss_cold:temp=85 ss_cold:vdd=1.32 ff_hot:temp=-40 ff_hot:vdd=1.08

crossings: $(STAMP)
	mkdir -p build/crossings
	status=0; \
	for bench in tx startup shaper; do \
	  for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; at=$${crossing#*:}; \
	    log=build/crossings/$$bench.$$corner.$$at.log; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 --at $$at > $$log 2>&1 \
	      || { status=1; echo "MISSED $$bench $$corner $$at, see $$log"; }; \
	    head -n 1 $$log; grep 'missed' $$log || true; \
	  done; \
	done; \
	exit $$status

# passives against transistors, with corners of their own, outside CI
passives: $(STAMP) layout
	$(PYTHON) scripts/sim_table.py --log build/passives.log --table build/passives.md \
	  --title "Passives against transistors" --benches tx,startup,shaper,resistors \
	  --column ff_hot_wcs --column ss_cold_bcs --column ff_cold_rsil_high --column ss_hot_rsil_low -- \
	  $(SIGNOFF) sim benches/crossings/passives.toml tx startup shaper resistors \
	  --corner ff_hot_wcs,ss_cold_bcs,ff_cold_rsil_high,ss_hot_rsil_low --samples 0 -j 2 --out build/passives

# tx and startup on generated variants of the design, outside CI
sensitivity-prelayout: $(STAMP)
	$(PYTHON) scripts/variant.py prelayout --signoff $(SIGNOFF) -j 2

sensitivity-wires: $(STAMP)
	$(PYTHON) scripts/variant.py wires --signoff $(SIGNOFF) -j 2

# long stream at the fast cold crossing (ff_hot at -40 C), outside CI
long: $(STAMP)
	$(PYTHON) scripts/sim_table.py --log build/long.log --table build/long.md \
	  --title "Long stream" --benches long --column "ff_hot temp=-40" -- \
	  $(SIGNOFF) sim benches/long.toml long --corner ff_hot --at temp=-40 --samples 0 -j 1 --out build/long

# the extracted core with its fingers merged at pre_layout=1, against the sign-off view
# The extraction comes from scupl.toml, whose core has wiring capacitance only,
# because resistive pieces would keep the fingers of a device apart.
merged-view: $(STAMP) layout
	$(SIGNOFF) extract $(CONFIG) scupl_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/scupl_core.spice build/extracted/scupl_core_merged.spice
	$(PYTHON) scripts/sim_table.py --log build/merged.log --table build/merged.md \
	  --title "Extracted core with merged fingers at pre_layout=1" --benches tx,startup \
	  --column tt --column ss_cold --column ff_hot -- \
	  $(SIGNOFF) sim benches/crossings/merged.toml tx startup --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/merged

# short tx deck and startup on the core extracted with wire resistance, outside CI
# One short run on that view takes about 17 minutes on one core, more than CI
# has room for, so the three conditions run side by side here.
RC_CONDITIONS := ss_cold:temp=-40 ss_cold:temp=85 ff_hot:temp=-40

core-rc: $(STAMP) layout
	mkdir -p build/core_rc
	status=0; pids=""; \
	for condition in $(RC_CONDITIONS); do \
	  corner=$${condition%%:*}; at=$${condition#*:}; name=$$corner.$${at#temp=}; \
	  $(PYTHON) scripts/sim_table.py --log build/core_rc/$$name.log --table build/core_rc/$$name.md \
	    --title "Core with wire resistance, $$corner $$at" --benches tx_short,startup --column "$$corner $$at" -- \
	    $(SIGNOFF) sim benches/crossings/core_rc.toml tx_short startup --corner $$corner --at $$at --samples 0 -j 1 \
	    --out build/core_rc/$$name & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

# the short deck on the core extracted with wire resistance, with the resistance
# of one group of nets kept at a time and every other net's shorted, outside CI
# Each run's figures are in build/rc_groups/VARIANT.CONDITION.log.
RC_VARIANTS := all none tank gates tail mirror supply others

rc-groups: $(STAMP) layout
	$(SIGNOFF) extract $(CORE_CONFIG) scupl_core
	$(PYTHON) scripts/rc_groups.py build/extracted/scupl_core.spice build/rc_groups
	status=0; \
	for variant in $(RC_VARIANTS); do \
	  for condition in ss_cold ss_cold_hot; do \
	    case $$condition in ss_cold) at="";; *) at="--at temp=85";; esac; \
	    log=build/rc_groups/$$variant.$$condition.log; \
	    $(SIGNOFF) sim build/rc_groups/$$variant.toml tx_short --corner ss_cold $$at --samples 0 \
	      --out build/rc_groups/$$variant.$$condition > $$log 2>&1 \
	      || { status=1; echo "FAILED $$variant $$condition, see $$log"; }; \
	    echo "$$variant $$condition: $$(grep -o 'vpp_mv=[^,]*' $$log || echo 'no vpp_mv')"; \
	  done; \
	done; \
	exit $$status

# real-number model of the port under Verilator, into build/model
model: $(STAMP)
	$(PYTHON) -m scupl.model build/model

clean:
	rm -rf build
