# ----------------------------------------------------------------------------
# Makefile  Nunrect harvester: typical run, tests and sign-off
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/nunrect.toml
OFFLINE := benches/offline.toml
CORNERS := tt ss_cold ff_hot

.PHONY: harvest test unit signoff pending from-empty clean

# whole harvester at typical: efficiency across the band and enable time
harvest:
	$(SIGNOFF) sim $(CONFIG) eff --corner tt
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: pending
	$(SIGNOFF) run $(CONFIG)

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
