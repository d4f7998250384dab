# arbtx915: 902-928 MHz IEEE 802.15.4 transmit front end on IHP SG13G2.
#   make run    simulate the whole front end at typical from power-up and print its output lines
#   make test   the measurement tests, then `signoff run` whole on every configuration in
#               signoff/, then the list of open items (signoff/pending)
#   make sim BENCH=cim3 CORNER=slow_cold   one bench at one corner, while designing

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= fn
CORNER ?= typical

.PHONY: run test pytest signoff pending sim

run:
	signoff sim signoff/arbtx915.toml fn --corner typical

test: pytest signoff pending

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
