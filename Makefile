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
sim: layout
	$(SIGNOFF) sim $(CONFIG) decode --corner $(CORNER)

# run every row at every corner, with mismatch where a row asks for it
corners: layout
	$(SIGNOFF) run $(CONFIG) --only spec

# run the block, trim and decode benches once at each crossing
crossings: layout
	$(SIGNOFF) run verify/crossings.toml --only spec -j 4 --out build/crossings

# run the fixed-seed mismatch rows of decode, startup and thd
mismatch: layout
	$(SIGNOFF) run verify/mismatch.toml --only spec -j 4 --out build/mismatch

# search the trim code at 27 C and 1.8 V, then hold it at TEMP and VDD
trim: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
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

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
