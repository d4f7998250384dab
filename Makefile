# arbtx915: 902-928 MHz IEEE 802.15.4 transmit front end on IHP SG13G2.
#   make run    simulate the whole front end at typical from power-up and print its output lines
#   make test   the measurement tests, then `signoff run` whole on every configuration in
#               signoff/, then the list of open items (signoff/pending)
#   make sim BENCH=cim3 CORNER=slow_cold   one bench at one corner, while designing
#   make layout  draw the core (build/layout/CELL.gds) with the kit's PCells
#   make extracted  the kit's extraction of each drawn cell (build/extracted/CELL.spice, by
#               `signoff extract`) and its fingers merged (build/merged/CELL.spice), the
#               netlist that every configuration simulates
#   make crossed the crossed corners (records/crossed.toml), outside CI: doc/corners.rst

PYTHON ?= python3
# The Python with the klayout module (this machine's image sets PYTHON_EXE).
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= fn
CORNER ?= typical

.PHONY: run test pytest signoff pending sim layout extracted crossed

run: extracted
	signoff sim signoff/arbtx915.toml fn --corner typical

test: pytest extracted signoff pending

# The drawn core, one GDS a cell; the kit's PCell library writes fixed-name files in TMPDIR,
# so the script gets a folder of its own.
layout:
	@mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_PYTHON) layout/arbtx915.py build/layout $(LAYOUT_CELLS)

# Each configuration names build/merged/CELL.spice as its extracted netlist through the
# variable xnet; `-D xnet=` takes that away for the extraction itself, which is the kit's
# (Magic's, one device a finger). layout/merge_fingers.py then joins each device's fingers
# into one instance and keeps every extracted capacitor (doc/layout.rst says why).
LEAVES := mixer_iq cascode driver bias
TOPS := arbtx915
extracted: layout
	@mkdir -p build/merged
	@set -e; for c in $(LEAVES); do \
	  signoff extract signoff/$$c.toml $$c -D xnet= --out build/extract/$$c --to build/extracted; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice; done
	@set -e; for c in $(TOPS); do \
	  signoff extract signoff/core.toml $$c -D xnet= --out build/extract/core --to build/extracted; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice; done

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; a SIGNOFF FAIL (exit 1) or ERROR (exit 2) fails the target.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending

sim:
	signoff sim signoff/arbtx915.toml $(BENCH) --corner $(CORNER)

# Crossed corners (process, supply, temperature and the passives apart), outside CI.
CROSSED := ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs
crossed:
	signoff sim records/crossed.toml gain sp startup loop iq stress comp --corner $(CROSSED) --samples 0 --out build/crossed
