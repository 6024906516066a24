* eff.sp  Conversion efficiency with VSTORE held
* ----------------------------------------------------------------------------
* Efficiency is the power into the held storage over the available source
* power, averaged over 200 whole carrier periods once the compensation has
* settled. drift_pct compares the window with the one before it.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = {pin_dbm}
.param rsel    = {range}
.param trf     = 0
* from 13 to 16 us of settle the held efficiency moved 0.08 point or less
.param tsettle = 13u
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
VHOLD  VSTORE  0       {vhold}
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p

.tran {tstep} {tfirst + 201/freq} 0 {tstep}

.control
save i(vhold) v(en) v(vstore) v(kfreq) v(kpav) v(kfirst)
run
let period = 1/v(kfreq)[0]
let tstart = v(kfirst)[0]
let tstop  = tstart + 200*period
let tearly = tstart - 200*period
meas tran iout   avg i(vhold) from=$&tstart to=$&tstop
meas tran iearly avg i(vhold) from=$&tearly to=$&tstart
meas tran enmax  max v(en)    from=$&tstart to=$&tstop
let efficiency_pct = 100*iout*v(vstore)[0]/v(kpav)[0]
let drift_pct = 100*(iout-iearly)*v(vstore)[0]/v(kpav)[0]
echo "efficiency_pct = $&efficiency_pct"
echo "drift_pct = $&drift_pct"
echo "en_max_v = $&enmax"
.endc
.end
