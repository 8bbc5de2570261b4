# lfwake build and verification

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lfwake.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8

.PHONY: sim corners crossings mismatch trim test pytest signoff layout extract model datasheet

# run the whole receiver at one corner
sim: layout model-build
	$(SIGNOFF) sim $(CONFIG) decode --corner $(CORNER)

# run every row at every corner, with mismatch where a row asks for it
corners: layout model-build
	$(SIGNOFF) run $(CONFIG) --only spec

# run the block, trim and decode benches once at each crossing
crossings: layout
	$(SIGNOFF) run verify/crossings.toml --only spec -j 4 --out build/crossings

# run the fixed-seed mismatch rows of decode, startup and thd
mismatch: layout
	$(SIGNOFF) run verify/mismatch.toml --only spec -j 4 --out build/mismatch

# search the trim code at 27 C and 1.8 V, then hold it at TEMP and VDD
trim: layout model-build
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# run each configuration whole, with a line as each of its bench runs starts
signoff: layout model-build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  rm -rf build/signoff/$$name; \
	  $(SIGNOFF) run $$config & pid=$$!; \
	  $(PYTHON) scripts/progress.py build/signoff/$$name/spec $$pid & watcher=$$!; \
	  wait $$pid; status=$$?; wait $$watcher; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# draw linear_ota into build/layout/, keeping Magic's chatter in its log
layout:
	@mkdir -p build/layout
	@rm -f build/layout/linear_ota.gds
	@echo "drawing linear_ota (log in build/layout/magic.log)"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/linear_ota.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/linear_ota.gds || { tail -20 build/layout/magic.log; echo "no GDS written"; exit 1; }
	@grep "^linear_ota:" build/layout/magic.log

# match the drawn OTA and write its extracted netlist
extract: layout
	$(SIGNOFF) extract signoff/linear_ota.toml

# compile the Verilog-A model on every run, so that no stale build is ever loaded
.PHONY: model-build
model-build:
	@mkdir -p build/model
	openvaf model/lfwake.va -o build/model/lfwake.osdi

model: model-build
	@mkdir -p build/model_records
	@pids=""; for corner in tt slow_cold fast_hot; do \
	  echo "model_records at $$corner (log in build/model_records/$$corner.log)"; \
	  $(SIGNOFF) sim $(CONFIG) model_records --corner $$corner --out build/model_records/$$corner \
	    > build/model_records/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt slow_cold fast_hot; do grep -h "^model_records $$corner:" build/model_records/$$corner.log; done; \
	if [ $$status -ne 0 ]; then tail -n 20 build/model_records/*.log; exit 1; fi
	$(PYTHON) scripts/model_records.py --combine build/model_records

# run every row at the three corners, then write the datasheet's tables and curves from that run
datasheet: layout model-build
	$(SIGNOFF) run $(CONFIG) --only spec -j 4 --out build/datasheet/signoff
	$(PYTHON) scripts/datasheet.py --run build/datasheet/signoff
