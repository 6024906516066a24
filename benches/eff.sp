* eff.sp  Conversion efficiency with VSTORE held
* ----------------------------------------------------------------------------
* Efficiency is the power into the held storage over the available source
* power, averaged over 200 whole carrier periods once the compensation has
* settled; drift_pct compares the window with the one before it. The storage
* comes up from 0 V in 0.5 us with RF off and the carrier starts 0.5 us after;
* scripts/held_bench.tcl runs this deck as its two halves and adds their
* currents.
* ----------------------------------------------------------------------------
.param pdbm    = {pin_dbm}
.param rsel    = {range}
.param trf     = 1u
* from 13 to 16 us of settle the held efficiency moved 0.08 point or less
.param tsettle = {trf + 13u}
.include common/rf.inc

VHOLD  VSTORE  0       PWL(0 0 0.5u {vhold})
RCORE  VCORE   0       600k

.tran {part_step} {tfirst + 201/freq} 0 {part_step}

.control
save i(vhold) v(kfreq) v(kfirst)
run
let period = 1/v(kfreq)[0]
let tstart = v(kfirst)[0]
let tstop  = tstart + 200*period
let tearly = tstart - 200*period
meas tran iout   avg i(vhold) from=$&tstart to=$&tstop
meas tran iearly avg i(vhold) from=$&tearly to=$&tstart
echo "window main $&iout"
echo "window early $&iearly"
.endc
.end
