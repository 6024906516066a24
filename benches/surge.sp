* surge.sp  Storage peak when 0 dBm charges an empty 1 nF
* ----------------------------------------------------------------------------
* The storage starts empty with the core disabled, so the reference and the
* limiter come up while VSTORE rises. The peak must stay at or below 1.95 V.
* The run lasts 32 us: in 40 us runs of the drawn core with the start of
* failure note 1.23, its start feeds at l=1 (signoff sim surge, 80 ps,
* extracted), VSTORE passed
* 1.7 V at 22.8 to 25.6 us, peaked at 25.0 to 27.9 us (ff_hot to ss_cold)
* and stood lower at 40 us at every corner. The run
* takes twice the RF benches' step: at 0 dBm the peak read 1.8308, 1.8459
* and 1.8146 V at tt, ss_cold and ff_hot at 80 ps against 1.8320, 1.8461
* and 1.8150 V at 40 ps (signoff sim, extracted).
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = {pin_dbm}
.param rsel    = 1
.param trf     = 0
.param tsettle = 0
.include common/rf.inc
.include common/ports.inc
* The peak is a large-signal figure and needs no tighter solve than the
* default relative tolerance: at 1e-3 it read 1.8308, 1.8459 and 1.8146 V,
* at the 1e-4 of rf.inc 1.8311, 1.8468 and 1.8149 V (whole runs, extracted,
* 80 ps), and a run at 1e-4 took about 28 minutes against about 11 at
* 1e-3 (run-folder wall times of those whole runs). The later option
* overrides the include's.
.option reltol=1e-3

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       {cstore}
CCORE  VCORE   0       1p
.ic v(VSTORE) = 0

.tran {2*tstep} 32u 0 {2*tstep}

.control
save v(vstore)
run
meas tran vstore_max_v max v(vstore)
meas tran vstore_end_v avg v(vstore) from=31u to=32u
meas tran cross_s when v(vstore)=1.7 rise=1
.endc
.end
