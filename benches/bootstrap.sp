* bootstrap.sp  Net charge at low storage voltage, -14 dBm
* ----------------------------------------------------------------------------
* With VSTORE held low the compensation has no bias of its own and the
* multiplier must charge the storage uncompensated, then bring its own bias
* up. The net charge current is averaged over 200 periods after the settle,
* which is short below 1 V, where the feed bias has too little supply to run.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = {pin_dbm}
.param rsel    = 1
.param trf     = 0
.param tsettle = {vhold < 1 ? 4u : 9u}
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
VHOLD  VSTORE  0       {vhold}
CCORE  VCORE   0       1p

.tran {tstep} {tfirst + 201/freq} 0 {tstep}

.control
save i(vhold) v(kfreq) v(kfirst)
run
let period = 1/v(kfreq)[0]
let tstart = v(kfirst)[0]
let tstop  = tstart + 200*period
meas tran inet avg i(vhold) from=$&tstart to=$&tstop
let charge_na = 1e9*inet
echo "charge_na = $&charge_na"
.endc
.end
