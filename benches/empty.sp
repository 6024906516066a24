* empty.sp  Start from an empty storage
* ----------------------------------------------------------------------------
* The storage (cstore) starts at 0 V with the core load on VCORE and range 0,
* and the carrier at pin_dbm runs for tstop. The multiplier starts
* uncompensated and must bring its own bias up. The run prints when VSTORE
* passes 0.3, 0.5 and 1.0 V, when EN rises, VSTORE at that moment and its
* highest value; a crossing that never happens gives no figure.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm = {pin_dbm}
.param freq = 915e6
.param rsel = 0
.param trf  = 0
.param tsettle = 0
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       {cstore}
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p
.ic v(VSTORE) = 0

.tran 50p {tstop} 0 50p

.control
save v(vstore) v(en)
run
meas tran low_s   when v(vstore)=0.3 rise=1
meas tran half_s  when v(vstore)=0.5 rise=1
meas tran one_s   when v(vstore)=1.0 rise=1
meas tran enable_s when v(en)=0.6 rise=1
meas tran vstore_enable_v find v(vstore) when v(en)=0.6 rise=1
meas tran vstore_max_v max v(vstore)
.endc
.end
