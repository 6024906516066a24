* charge.sp  Multiplier charge current into a held VSTORE
* ----------------------------------------------------------------------------
* The rectifier alone behind the match. The storage comes up from 0 V in
* 0.5 us with RF off, never from an operating point, and the carrier starts
* 0.5 us after. charge_ua is the current into the held storage, averaged over
* whole carrier periods once the compensation has settled; drift_ua compares
* it with the window before.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect_match.spice

.param pdbm    = {pin_dbm}
.param trf     = 1u
* from 13 to 16 us of settle the charge current moved 0.5% or less
.param tsettle = {trf + 13u}
.param periods = 200
.include common/rf.inc

XMATCH RF      RFIN    0       nunrect_match
XRECT  RFIN    VSTORE  0       nunrect_rectifier
VHOLD  VSTORE  0       PWL(0 0 0.5u {vhold})

* settle and window constants for the control section
BKSET  KSET    0       v = {tfirst}
BKWIN  KWIN    0       v = {periods}

.tran {tstep} {tfirst + (periods + 5) / freq} 0 {tstep}

.control
save i(vhold) v(kfreq) v(kset) v(kwin)
run
let period = 1/v(kfreq)[0]
let tstart = v(kset)[0]
let tstop  = tstart + v(kwin)[0]*period
let tearly = tstart - v(kwin)[0]*period
meas tran iout   avg i(vhold) from=$&tstart to=$&tstop
meas tran iearly avg i(vhold) from=$&tearly to=$&tstart
let charge_ua = 1e6*iout
let drift_ua  = 1e6*(iout - iearly)
echo "charge_ua = $&charge_ua"
echo "drift_ua = $&drift_ua"
.endc
.end
