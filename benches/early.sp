* ----------------------------------------------------------------------------
* early.sp  Charge into a low storage early in the start
* ----------------------------------------------------------------------------
* The match and the multiplier alone. The storage is brought from 0 V to
* vlow by a 2 us ramp with RF off, so the compensation's bias starts in the
* state that a discharged storage leaves it in; an operating point at 0.3 V
* could find the feed bias already running, which a storage charged from
* empty never does. RF starts 1 us after the ramp, and early_ua is the mean
* current into the storage from 0.5 to 5 us after RF start, read before
* any slow bias settles.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect_match.spice

.param pdbm    = {pin_dbm}
.param tramp   = 2u
.param trf     = {tramp + 1u}
.param tsettle = 0
.include common/rf.inc

XMATCH RF      RFIN    0       nunrect_match
XRECT  RFIN    VSTORE  0       nunrect_rectifier
VHOLD  VSTORE  0       PWL(0 0 {tramp} {vlow})

* RF start for the control section
BKRF   KRF     0       v = {trf}

.tran {tstep} {trf + 5u} 0 {tstep}

.control
save i(vhold) v(krf)
run
let tbegin = v(krf)[0] + 0.5u
let tend   = v(krf)[0] + 5u
meas tran iearly avg i(vhold) from=$&tbegin to=$&tend
let early_ua = 1e6*iearly
echo "early_ua = $&early_ua"
.endc
.end
