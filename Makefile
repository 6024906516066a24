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

.PHONY: harvest test unit signoff pending layout picture from-empty settle crossings \
        convergence eff-mismatch curves plots clean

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

# starts from an empty storage at each corner, outside CI: 10 pF at -14 dBm
# for 100 us and 100 pF at -10 dBm for 60 us. A line is CORNER DBM CSTORE TSTOP.
EMPTY_POINTS = for corner in $(CORNERS); do \
	    echo "$$corner -14 10e-12 100e-6"; echo "$$corner -10 100e-12 60e-6"; \
	done
EMPTY_JOBS  ?= 6

from-empty: layout
	{ $(EMPTY_POINTS); } | \
	xargs -P $(EMPTY_JOBS) -n 4 sh -c '\
	    out=build/empty/$$0_$$1dBm; mkdir -p build/empty; \
	    $(SIGNOFF) sim -j 1 $(OFFLINE) empty --corner $$0 --at pin_dbm=$$1 \
	        --at cstore=$$2 --at tstop=$$3 --out $$out > $$out.log 2>&1'

# start and settle records outside CI: one point of every held bench at each
# corner from RF start to 40 us at 20 ps. A line is CORNER BENCH KIND DBM
# VHOLD and the point's other conditions.
SETTLE      := benches/settle.toml
SETTLE_JOBS ?= 6
SETTLE_POINTS = for corner in ss_cold tt ff_hot; do \
	    echo "$$corner eff settle 1 -10 1.2 --at rcore=600e3 --at range=1 --at vlow=1.2 --at tlow=0"; \
	    echo "$$corner light settle 3 -14 1.5 --at rcore=1e12 --at range=1 --at vlow=1.5 --at tlow=0"; \
	    echo "$$corner stages settle_core 4 -14 1.8"; \
	    echo "$$corner bootstrap settle 2 -14 1.1 --at rcore=1e12 --at range=1 --at vlow=1.1 --at tlow=0"; \
	    echo "$$corner charge settle_core 2 -10 1.2"; \
	    echo "$$corner model settle 2 -10 1.1 --at rcore=600e3 --at range=1 --at vlow=0.3 --at tlow=1e-6"; \
	done

settle: layout
	{ $(SETTLE_POINTS); } | \
	xargs -P $(SETTLE_JOBS) -L 1 sh -c '\
	    out=build/settle/$$0_$$1; mkdir -p build/settle; \
	    corner=$$0 bench=$$2 kind=$$3 dbm=$$4 vhold=$$5; shift 5; \
	    $(SIGNOFF) sim -j 1 $(SETTLE) $$bench --corner $$corner --at freq=915e6 \
	        --at kind=$$kind --at pin_dbm=$$dbm --at vhold=$$vhold \
	        --at trecord=40e-6 "$$@" --out $$out > $$out.log 2>&1'

# RF benches at half their step and with every settle 3 us longer, outside
# CI, each at its row's main condition, the drawn core's charge and early
# benches in their own configuration; clamp, surge and early have no settle,
# so they run at half their step only. A line is TIMING CORNER CONFIG
# BENCH[,AT].
HALF_POINTS := $(CONFIG):eff,freq=915e6 $(CONFIG):bootstrap,vhold=1.1 \
               $(CONFIG):bootstrap,vhold=0.3 $(CONFIG):light $(CONFIG):clamp \
               $(CONFIG):wake $(CONFIG):stages,pin_dbm=-14 $(CONFIG):surge \
               signoff/nunrect_rectifier.toml:charge \
               signoff/nunrect_rectifier.toml:early
LONG_POINTS := $(filter-out %:clamp %:surge %:early,$(HALF_POINTS))
CONV_JOBS   ?= 3

convergence: layout
	{ for corner in $(CORNERS); do \
	      for point in $(HALF_POINTS); do echo "half $$corner $$point"; done; \
	      for point in $(LONG_POINTS); do echo "long $$corner $$point"; done; \
	  done; } | tr ':' ' ' | \
	xargs -P $(CONV_JOBS) -n 4 sh -c '\
	    bench=$${3%%,*}; at=$${3#$$bench}; out=build/convergence/$$0/$$1/$$3; \
	    mkdir -p $$out; \
	    $(SIGNOFF) sim -j 1 $$2 $$bench $${at:+--at $${at#,}} --corner $$1 \
	        -D timing=$$0 --out $$out > $$out.log 2>&1'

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

# transistor sweeps behind the datasheet's curves, outside CI, then the plots:
# efficiency against frequency at every corner (more points at typical) and
# against available power at typical (VSTORE held at 1.2 V, range 1), the
# charge of an empty 100 pF at -10 dBm, and the model's bench at typical.
# At ss_cold and ff_hot the plot takes 860, 915 and 960 MHz from the whole
# signoff run in SIGNOFF_DIR. A line is NAME CORNER FREQ DBM; the longest
# runs go first.
CURVE_FREQS_TT := 840e6 860e6 880e6 915e6 940e6 960e6 980e6
CURVE_FREQS    := 840e6 980e6
SIGNOFF_DIR    ?= build/signoff/nunrect
CURVE_POWERS   := -16 -4
CURVE_JOBS     ?= 4
CURVE_POINTS    = echo "empty tt 915e6 -10"; echo "model tt 915e6 -10"; \
	for freq in $(CURVE_FREQS_TT); do echo "freq tt $$freq -10"; done; \
	for corner in ss_cold ff_hot; do \
	    for freq in $(CURVE_FREQS); do echo "freq $$corner $$freq -10"; done; \
	done; \
	for dbm in $(CURVE_POWERS); do echo "power tt 915e6 $$dbm"; done

curves: layout
	{ $(CURVE_POINTS); } | \
	xargs -P $(CURVE_JOBS) -n 4 sh -c '\
	    out=build/curves/$$0/$$1_$$2_$$3; mkdir -p build/curves/$$0; \
	    case $$0 in \
	    empty) $(SIGNOFF) sim -j 1 $(OFFLINE) charge_empty --corner $$1 --out $$out ;; \
	    model) $(SIGNOFF) sim -j 1 $(CONFIG) model --corner $$1 --out $$out ;; \
	    *) $(SIGNOFF) sim -j 1 $(CONFIG) eff --corner $$1 --at freq=$$2 \
	           --at pin_dbm=$$3 --at range=1 --at vhold=1.2 --out $$out ;; \
	    esac > $$out.log 2>&1 || echo "curve point $$0 $$1 $$2 $$3 failed, see $$out.log"'
	$(MAKE) plots

# the datasheet's plots in doc/, from the run folders of make curves
plots:
	tclsh scripts/plot_curves.tcl build/curves doc $(SIGNOFF_DIR)

clean:
	rm -rf build
