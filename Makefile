# arbtx915: 902-928 MHz IEEE 802.15.4 transmit front end on IHP SG13G2.
#   make run    simulate the whole front end at typical from power-up and print its output lines
#   make test   the measurement tests, then `signoff run` whole on every configuration in
#               signoff/, then the list of open items (signoff/pending)
#   make sim BENCH=cim3 CORNER=slow_cold   one bench at one corner, while designing, on the
#               extracted leaves (each netlist re-extracted first if its drawing or schematic
#               changed); SCHEMATIC=1 on the schematic cells; CONFIG=core (or a leaf) for
#               another configuration in signoff/
#   make layout  draw the core (build/layout/CELL.gds) with the kit's PCells
#   make extracted  the kit's extraction of each drawn cell (build/extracted/CELL.spice, by
#               `signoff extract`) and its fingers merged (build/merged/CELL.spice), the
#               netlist that every configuration simulates
#   make top-wires  benches/lib/top_wires.sp (the top's wiring between the leaves) from them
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

.PHONY: run test pytest signoff pending sim layout extracted top-wires crossed p1db corners5 datasheet

# The main job: the core drawn and extracted, then the whole front end simulated at typical
# from power-up (the fn bench), a line of progress every 30 s, and its figures as a table.
# signoff's output goes to build/run.log; its row lines are printed above the table and the
# bench's raw figure line is left out.
run: extracted
	@echo "== simulating the whole front end at typical from power-up (fn bench; about 2 minutes)"
	@set -e; start=$$(date +%s); \
	  ( while sleep 30; do echo "   ... simulating, $$(( $$(date +%s) - start )) s"; done ) & hb=$$!; \
	  trap 'kill $$hb 2>/dev/null' EXIT; \
	  signoff sim signoff/arbtx915.toml fn --corner typical --out build/run >build/run.log 2>&1 \
	  || { cat build/run.log; exit 1; }
	@$(PYTHON) -m arbtx915.runtable build/run/spec/fn/typical build/run.log

test: pytest extracted signoff pending

# The drawn core, one GDS a cell. The kit's PCell library writes fixed-name files in TMPDIR,
# so each drawing gets a folder of its own.
define draw-cells
@mkdir -p $(2)
TMPDIR=$(CURDIR)/$(2) $(KLAYOUT_PYTHON) layout/arbtx915.py build/layout $(1)
endef

layout:
	@echo "== drawing the core with the kit's PCells (build/layout/CELL.gds)"
	$(call draw-cells,$(LAYOUT_CELLS),build/layout/tmp)

# Extraction of cell $(1) in its configuration signoff/$(2).toml, with $(3) as its progress
# line. Each configuration names build/merged/CELL.spice as its extracted netlist through the
# variable xnet; `-D xnet=` takes that away for the extraction itself, which is the kit's
# (Magic's, one device a finger, capacitance only). layout/merge_fingers.py then joins each
# device's fingers into one instance, keeps every extracted capacitor, and puts each RF
# device's drawn gate network (build/layout/CELL.gates.json, written with the drawing) in
# series with its gate (doc/layout.rst says why); the top takes its leaves' networks.
# The blank line before endef keeps the steps of two cells apart when called in a loop.
gates = $(if $(filter $(TOPS),$(1)),$(LEAF_CELLS:%=build/layout/%.gates.json) --top cells/$(1).sp,build/layout/$(1).gates.json)
define extract-cell
@echo "$(3)"
@mkdir -p build/merged
@signoff extract signoff/$(2).toml $(1) -D xnet= --out build/extract/$(2) --to build/extracted
@$(PYTHON) layout/merge_fingers.py build/extracted/$(1).spice build/merged/$(1).spice $(call gates,$(1))

endef

# Every cell drawn and extracted again, whatever is up to date (LAYOUT_CELLS, LEAVES and TOPS
# narrow it, as a fault's build does).
LEAF_CELLS := mixer_iq cascode driver bias
LEAVES := $(LEAF_CELLS)
TOPS := arbtx915
extracted: layout
	@echo "== extracting each drawn cell and merging its fingers (build/merged/CELL.spice)"
	$(foreach c,$(LEAVES),$(call extract-cell,$c,$c,   $c))
	$(foreach c,$(TOPS),$(call extract-cell,$c,core,   $c (the core)))

# The same netlists as files, each redrawn and extracted only when it is older than what it is
# made from. Every drawing reads lyt.py and gatenet.py, and the top draws every leaf.
build/layout/%.gds: layout/arbtx915.py layout/lyt.py layout/gatenet.py
	$(call draw-cells,$*,build/layout/tmp/$*)

build/layout/mixer_iq.gds: layout/mixer_iq.py
build/layout/cascode.gds: layout/cascode.py
build/layout/driver.gds: layout/driver.py
build/layout/bias.gds: layout/bias.py
build/layout/arbtx915.gds: layout/top.py $(LEAF_CELLS:%=layout/%.py)

build/merged/%.spice: build/layout/%.gds cells/%.sp layout/merge_fingers.py
	$(call extract-cell,$*,$*,== extracting $* (build/merged/$*.spice))

build/merged/arbtx915.spice: build/layout/arbtx915.gds cells/arbtx915.sp \
  $(LEAF_CELLS:%=cells/%.sp) $(LEAF_CELLS:%=build/layout/%.gds) layout/merge_fingers.py
	$(call extract-cell,arbtx915,core,== extracting the core (build/merged/arbtx915.spice))

# The drawn top's wiring between the leaves, as loads for the benches that simulate the leaves
# under the schematic top: benches/lib/top_wires.sp, generated from the extracted top and
# leaves. Run it after a drawing changes and commit the file.
top-wires: extracted
	$(PYTHON) layout/top_wires.py build/merged benches/lib/top_wires.sp

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; a SIGNOFF FAIL (exit 1) or ERROR (exit 2) fails the target.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending

# One bench at one corner of signoff/$(CONFIG).toml, on the extracted netlists that the
# configuration names (made first if missing or stale), or with SCHEMATIC=1 on the schematic
# cells (cells/CELL.sp, signoff's --schematic), to try a cell's change before its drawing
# follows. The benches add the drawn top's wiring between the leaves (benches/lib/top_wires.sp)
# in both runs: a schematic run does not go back to the 20 fF a net that the schematic top
# carried before the core was drawn, so it differs from the extracted run by the leaves'
# drawings alone. The wiring file has no switch for it because signoff sets a parameter ahead
# of the deck, where the file's own default would win. CONFIG=core SCHEMATIC=1 runs with no
# wiring at all, as fn_core.sp takes it from the extracted top.
CONFIG ?= arbtx915
SIM_CELLS_arbtx915 := $(LEAF_CELLS)
SIM_CELLS_core := $(LEAF_CELLS) arbtx915
SIM_SCHEMATIC := $(filter-out 0,$(SCHEMATIC))
SIM_CELLS := $(or $(SIM_CELLS_$(CONFIG)),$(CONFIG))
SIM_NETLIST := $(if $(SIM_SCHEMATIC),schematic,extracted)
# A run folder for each configuration, bench and netlist, so that the two runs can go at once.
space := $(subst ,, )
SIM_OUT := build/sim/$(CONFIG).$(subst $(space),.,$(strip $(BENCH))).$(SIM_NETLIST)
sim: $(if $(SIM_SCHEMATIC),,$(SIM_CELLS:%=build/merged/%.spice))
	@echo "== $(BENCH) at $(CORNER) (signoff/$(CONFIG).toml) on the $(SIM_NETLIST) netlists of $(SIM_CELLS) ($(if $(SIM_SCHEMATIC),cells/CELL.sp,build/merged/CELL.spice)), into $(SIM_OUT)"
	signoff sim signoff/$(CONFIG).toml $(BENCH) --corner $(CORNER)$(if $(SIM_SCHEMATIC), --schematic) --out $(SIM_OUT)

# Records too long for CI; each one's results go to records/ with the commit and command that
# made them (arbtx915/records.py), a bench that failed at a corner recorded as a failure.
CORNERS3 := typical,slow_cold,fast_hot
# Each record draws and extracts the core first; NO_EXTRACT=1 uses build/merged as it stands
# (to run two records at once after one `make extracted`).
RECORD_DEPS := $(if $(NO_EXTRACT),,extracted)
# JOBS=N runs N simulations of a record at once (signoff's -j; default all cores).
SIM_JOBS = $(if $(JOBS),-j $(JOBS))
# The commit the record is made on, taken before its run starts.
RECORD_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')
# The full P1dB sweep on the extracted transistors, with the model's curve beside it.
p1db: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/p1db.toml p1db --corner $(CORNERS3) --samples 0 $(SIM_JOBS) --out build/p1db; \
	  s=$$?; $(PYTHON) -m arbtx915.records p1db build/p1db records/p1db || s=1; exit $$s

# Every row at slow_hot and fast_cold, beside the three corners of the last sign-off run
# (CI_VALUES, the values.csv that `make test` leaves; CI_RUN may name that run in words).
CI_VALUES ?= build/signoff/arbtx915/spec/values.csv
CORNER5_BENCHES := fn gain comp cim3 sp lo iq stress startup loop model
corners5: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/corners5.toml $(CORNER5_BENCHES) --corner slow_hot,fast_cold $(SIM_JOBS) \
	  --samples 0 --out build/corners5; \
	  s=$$?; $(PYTHON) -m arbtx915.records corners5 build/corners5 $(CI_VALUES) records/corners5 \
	  || s=1; exit $$s

# The datasheet's curves: gain against frequency, S22 against frequency and the model's BPSK
# spectrum at the three corners into records/datasheet/, with the lo bench's nominal sample
# (the datasheet's LO and image lines: doc/datasheet.py takes build/datasheet as its LO_OUT),
# then the plots (doc/plots.py).
datasheet: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/datasheet.toml gainf sp model lo --corner $(CORNERS3) --samples 0 $(SIM_JOBS) \
	  --out build/datasheet; \
	  s=$$?; $(PYTHON) -m arbtx915.records datasheet build/datasheet records/datasheet || s=1; \
	  $(PYTHON) doc/plots.py || s=1; exit $$s

# The board's part tolerance: gain and S22 with each off-chip inductor 2 % and 5 % off its value,
# one at a time, and with the inductors' Q moved (records/tolerance.toml), into
# records/tolerance/.
.PHONY: tolerance
tolerance: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/tolerance.toml gain sp --samples 0 \
	  $(SIM_JOBS) --out build/tolerance; \
	  s=$$?; $(PYTHON) -m arbtx915.records tolerance build/tolerance records/tolerance || s=1; exit $$s

# CIM3 and compression under mismatch (records/mismatch.toml), ten samples at each row's worst
# corner, into records/mismatch/.
.PHONY: mismatch
mismatch: $(RECORD_DEPS)
	@set +e; export RECORD_COMMIT="$(RECORD_COMMIT)"; signoff sim records/mismatch.toml cim3 comp \
	  $(SIM_JOBS) --out build/mismatch; \
	  s=$$?; $(PYTHON) -m arbtx915.records mismatch build/mismatch records/mismatch || s=1; exit $$s

# Crossed corners (process, supply, temperature and the passives apart), outside CI.
CROSSED := ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs
crossed:
	signoff sim records/crossed.toml gain sp startup loop iq stress comp --corner $(CROSSED) --samples 0 $(SIM_JOBS) --out build/crossed
