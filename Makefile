# ----------------------------------------------------------------------------
# Makefile  Nunrect harvester: typical run, tests and sign-off
# ----------------------------------------------------------------------------
SIGNOFF   ?= signoff
PYTHON_EXE ?= python3
CONFIG    := signoff/nunrect.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OFFLINE   := benches/offline.toml
CORNERS   := tt ss_cold ff_hot
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: harvest test unit signoff pending layout picture from-empty clean

# whole harvester at typical: efficiency across the band and enable time
harvest:
	$(SIGNOFF) sim $(CONFIG) eff --corner tt
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

test: unit signoff

unit:
	tclsh tests/all.tcl

# every configuration is run even after one fails
signoff: pending layout
	status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# drawn multiplier core, written to build/layout
layout:
	$(MAGIC) layout/nunrect_rectifier.tcl </dev/null
	test -f build/layout/nunrect_rectifier.mag

# picture of the drawn core in doc/, outside CI
picture: layout
	$(PYTHON_EXE) scripts/layout_picture.py

pending:
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'

# from-empty start at -14 dBm, 100 us of carrier a corner, outside CI
from-empty:
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(OFFLINE) empty --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
