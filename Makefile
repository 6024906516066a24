# ----------------------------------------------------------------------------
# Makefile  Nunrect harvester: typical run, tests and sign-off
# ----------------------------------------------------------------------------
SIGNOFF   ?= signoff
PYTHON_EXE ?= python3
CONFIG    := signoff/nunrect.toml
CONFIGS   := $(filter-out %.limits.toml %.library.toml,$(wildcard signoff/*.toml))
OFFLINE   := benches/offline.toml
CORNERS   := tt ss_cold ff_hot
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CROSSINGS         := benches/crossings.toml
CROSSING_CORNERS  := ss_cold_high ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES  := startup thresholds loop eff bootstrap
CROSSING_JOBS     ?= 2

.PHONY: harvest test unit signoff pending layout picture from-empty crossings \
        convergence convergence-charge eff-mismatch clean

# whole harvester at typical: efficiency across the band and enable time
harvest: layout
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
from-empty: layout
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(OFFLINE) empty --corner $$corner || exit 1; \
	done

# RF benches at half their step and with every settle 3 us longer, outside
# CI, each at its row's main condition; clamp and surge have no settle, so
# they run at half their step only. CONV_CONFIG and CONV_JOBS may be set.
HALF_POINTS  := eff,freq=915e6 bootstrap,vhold=1.1 bootstrap,vhold=0.3 \
                light clamp wake stages,pin_dbm=-14 surge
LONG_POINTS  := eff,freq=915e6 bootstrap,vhold=1.1 bootstrap,vhold=0.3 \
                light wake stages,pin_dbm=-14
CONV_CONFIG  ?= $(CONFIG)
CONV_JOBS    ?= 3

convergence: layout
	{ for corner in $(CORNERS); do \
	      for point in $(HALF_POINTS); do echo "half $$corner $$point"; done; \
	      for point in $(LONG_POINTS); do echo "long $$corner $$point"; done; \
	  done; } | \
	xargs -P $(CONV_JOBS) -n 3 sh -c '\
	    bench=$${2%%,*}; at=$${2#$$bench}; out=build/convergence/$$0/$$1/$$2; \
	    mkdir -p $$out; \
	    $(SIGNOFF) sim -j 1 $(CONV_CONFIG) $$bench $${at:+--at $${at#,}} --corner $$1 \
	        -D timing=$$0 --out $$out > $$out.log 2>&1'

# the drawn multiplier's charge bench at half its step and with a longer
# settle, outside CI
convergence-charge: layout
	mkdir -p build/convergence
	for timing in half long; do for corner in $(CORNERS); do \
	    $(SIGNOFF) sim -j 1 signoff/nunrect_rectifier.toml charge --corner $$corner \
	        -D timing=$$timing --out build/convergence/$$timing/$$corner/charge \
	        > build/convergence/$$timing-$$corner-charge.log 2>&1 & \
	done; done; wait

# efficiency's spread from replica-to-diode matching, outside CI
eff-mismatch: layout
	$(SIGNOFF) sim -j 2 $(CONFIG) eff --corner tt \
	    --at freq=915e6 --at pin_dbm=-10 --at range=1 --at vhold=1.2 --samples 10 \
	    --out build/eff-mismatch

# each block's shortest bench at the corner crossings, outside CI
crossings: layout
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        $(SIGNOFF) sim -j $(CROSSING_JOBS) $(CROSSINGS) $$bench --corner $$corner \
	            --out build/crossings/$$bench/$$corner || exit 1; \
	    done; \
	done

clean:
	rm -rf build
