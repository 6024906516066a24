* wake.sp  Enable after RF start from a storage just below wake
* ----------------------------------------------------------------------------
* The storage is raised from 0 V to vpreset in 5 us with RF off, through a
* bench source and switch, and held there for 3 us, so the monitor arrives
* from below with EN low. At trf the switch opens and the carrier starts.
* An operating point at vpreset is not used, because inside the hysteresis
* it may settle with EN high. No figure is given if EN is above 0.1 V at trf.
* vcore_v is VCORE averaged over the last microsecond, with the core load.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = {pin_dbm}
.param rsel    = {range}
.param vpre    = {vpreset}
.param trf     = {8u + settle_extra}
.param tsettle = 0
.param tend    = {trf + 9u}
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       {cstore}
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p

* preset source, released at trf
VPRE   PRESET  0       PWL(0 0 5u {vpre})
SPRE   PRESET  VSTORE  HOLD  0  presw
VHOLDC HOLD    0       PWL(0 1 {trf} 1 {trf+1n} 0)
.model presw sw vt=0.5 vh=0.1 ron=100 roff=1e13

* constant for the control section
BKTRF  KTRF    0       v = {trf}
BKEND  KEND    0       v = {tend}

.tran {tstep} {tend} 0 {tstep}

.control
save v(vstore) v(en) v(vcore) v(ktrf) v(kend)
run
let trf = v(ktrf)[0]
meas tran en_start_v find v(en) at=$&trf
meas tran vstore_start_v find v(vstore) at=$&trf
if en_start_v > 0.1
  echo "EN is high when RF starts, so the run gives no enable figure"
  quit 1
end
meas tran enable_s when v(en)=0.6 rise=1 from=$&trf
let enable_us = 1e6*(enable_s - trf)
echo "enable_us = $&enable_us"
let tend = v(kend)[0]
let tlast = tend - 1u
meas tran vcore_v avg v(vcore) from=$&tlast to=$&tend
meas tran vstore_max_v max v(vstore) from=$&trf to=$&tend
.endc
.end
