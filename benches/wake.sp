* wake.sp  Enable after RF start from a storage just below wake
* ----------------------------------------------------------------------------
* The operating point holds the 10 pF storage at vpreset with RF off, which
* settles every block in its real state. The storage is released at t=0 as
* the carrier rises. No figure is given if EN is above 0.1 V at that moment,
* since the run would then start inside the hysteresis. vcore_v is VCORE
* averaged over the last microsecond, with the core load on it.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm = {pin_dbm}
.param rsel = {range}
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       {cstore}
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p
.ic v(VSTORE) = {vpreset}

.tran 40p 10u 0 40p

.control
save v(vstore) v(en) v(vcore)
run
let en_start_v = v(en)[0]
let vstore_start_v = v(vstore)[0]
echo "en_start_v = $&en_start_v"
echo "vstore_start_v = $&vstore_start_v"
if en_start_v > 0.1
  echo "EN is high when RF starts, so the run gives no enable figure"
  quit 1
end
meas tran enable_s when v(en)=0.6 rise=1
let enable_us = 1e6*enable_s
echo "enable_us = $&enable_us"
meas tran vcore_v avg v(vcore) from=9u to=10u
meas tran vstore_max_v max v(vstore)
.endc
.end
