# ----------------------------------------------------------------------------
# Makefile  Nunrect harvester: typical run, tests and sign-off
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/nunrect.toml
OFFLINE := benches/offline.toml
CORNERS := tt ss_cold ff_hot

CROSSINGS         := benches/crossings.toml
CROSSING_CORNERS  := ss_cold_high ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES  := startup thresholds loop
CROSSING_JOBS     ?= 2

.PHONY: harvest test unit signoff pending from-empty crossings convergence clean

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

# RF benches at half their step and with every settle 3 us longer, outside CI
RF_BENCHES  := eff light bootstrap clamp wake stages surge
CONVERGENCE := $(foreach timing,half long,$(foreach corner,$(CORNERS),\
               $(foreach bench,$(RF_BENCHES),build/convergence/$(timing)/$(corner)/$(bench))))

convergence: $(CONVERGENCE)

build/convergence/%:
	mkdir -p $(dir $@)
	$(SIGNOFF) sim $(CONFIG) $(notdir $@) --corner $(word 4,$(subst /, ,$@)) \
	    -D timing=$(word 3,$(subst /, ,$@)) --out $@ > $@.log

# each block's shortest bench at the corner crossings, outside CI
crossings:
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        $(SIGNOFF) sim -j $(CROSSING_JOBS) $(CROSSINGS) $$bench --corner $$corner \
	            --out build/crossings/$$bench/$$corner || exit 1; \
	    done; \
	done

clean:
	rm -rf build
