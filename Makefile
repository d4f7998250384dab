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
#   make p1db, make corners5, make datasheet   records too long for CI, into records/ (the
#               full P1dB sweep; every row at two more corners; the datasheet's curves and
#               plots)

PYTHON ?= python3
# The Python with the klayout module (this machine's image sets PYTHON_EXE).
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= fn
CORNER ?= typical

.PHONY: run test pytest signoff pending sim layout extracted crossed p1db corners5 datasheet

# The main job: the core drawn and extracted, then the whole front end simulated at typical
# from power-up (the fn bench), a line of progress every 30 s, and its figures as a table.
run: extracted
	@echo "== simulating the whole front end at typical from power-up (fn bench; about 2 minutes)"
	@set -e; start=$$(date +%s); \
	  ( while sleep 30; do echo "   ... simulating, $$(( $$(date +%s) - start )) s"; done ) & hb=$$!; \
	  trap 'kill $$hb 2>/dev/null' EXIT; \
	  signoff sim signoff/arbtx915.toml fn --corner typical --out build/run
	@$(PYTHON) -m arbtx915.runtable build/run/spec/fn/typical

test: pytest extracted signoff pending

# The drawn core, one GDS a cell; the kit's PCell library writes fixed-name files in TMPDIR,
# so the script gets a folder of its own.
layout:
	@echo "== drawing the core with the kit's PCells (build/layout/CELL.gds)"
	@mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_PYTHON) layout/arbtx915.py build/layout $(LAYOUT_CELLS)

# Each configuration names build/merged/CELL.spice as its extracted netlist through the
# variable xnet; `-D xnet=` takes that away for the extraction itself, which is the kit's
# (Magic's, one device a finger, capacitance only). layout/merge_fingers.py then joins each
# device's fingers into one instance, keeps every extracted capacitor, and puts each RF
# device's drawn gate network (build/layout/CELL.gates.json, from the layout script) in series
# with its gate (doc/layout.rst says why).
LEAVES := mixer_iq cascode driver bias
TOPS := arbtx915
extracted: layout
	@echo "== extracting each drawn cell and merging its fingers (build/merged/CELL.spice)"
	@mkdir -p build/merged
	@set -e; for c in $(LEAVES); do echo "   $$c"; \
	  signoff extract signoff/$$c.toml $$c -D xnet= --out build/extract/$$c --to build/extracted; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice \
	    build/layout/$$c.gates.json; done
	@set -e; for c in $(TOPS); do echo "   $$c (the core)"; \
	  signoff extract signoff/core.toml $$c -D xnet= --out build/extract/core --to build/extracted; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice \
	    $(patsubst %,build/layout/%.gates.json,$(LEAVES)) --top cells/$$c.sp; done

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

# Records too long for CI; each one's results go to records/ with the commit and command that
# made them (arbtx915/records.py), a bench that failed at a corner recorded as a failure.
CORNERS3 := typical,slow_cold,fast_hot
# Each record draws and extracts the core first; NO_EXTRACT=1 uses build/merged as it stands
# (to run two records at once after one `make extracted`).
RECORD_DEPS := $(if $(NO_EXTRACT),,extracted)
# The commit the record is made on, taken before its run starts.
RECORD_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')
# The full P1dB sweep on the extracted transistors, with the model's curve beside it.
p1db: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/p1db.toml p1db --corner $(CORNERS3) --samples 0 --out build/p1db; \
	  s=$$?; $(PYTHON) -m arbtx915.records p1db build/p1db records/p1db || s=1; exit $$s

# Every row at slow_hot and fast_cold, beside the three corners of the last sign-off run
# (CI_VALUES, the values.csv that `make test` leaves; CI_RUN may name that run in words).
CI_VALUES ?= build/signoff/arbtx915/spec/values.csv
CORNER5_BENCHES := fn gain comp cim3 sp lo iq stress startup loop model
corners5: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/corners5.toml $(CORNER5_BENCHES) --corner slow_hot,fast_cold \
	  --samples 0 --out build/corners5; \
	  s=$$?; $(PYTHON) -m arbtx915.records corners5 build/corners5 $(CI_VALUES) records/corners5 \
	  || s=1; exit $$s

# The datasheet's curves: gain against frequency, S22 against frequency and the model's BPSK
# spectrum at the three corners into records/datasheet/, with the lo bench's nominal sample
# (the datasheet's LO and image lines: doc/datasheet.py takes build/datasheet as its LO_OUT),
# then the plots (doc/plots.py).
datasheet: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/datasheet.toml gainf sp model lo --corner $(CORNERS3) --samples 0 \
	  --out build/datasheet; \
	  s=$$?; $(PYTHON) -m arbtx915.records datasheet build/datasheet records/datasheet || s=1; \
	  $(PYTHON) doc/plots.py || s=1; exit $$s

# Crossed corners (process, supply, temperature and the passives apart), outside CI.
CROSSED := ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs
crossed:
	signoff sim records/crossed.toml gain sp startup loop iq stress comp --corner $(CROSSED) --samples 0 --out build/crossed
