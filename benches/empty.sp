* empty.sp  Start from an empty storage at -14 dBm
* ----------------------------------------------------------------------------
* The 10 pF storage starts at 0 V with the core load on VCORE and range 0.
* The multiplier starts uncompensated and must bring its own bias up. The
* run prints when VSTORE passes 0.5 V and 1.0 V and when EN rises, or the
* run's length when EN never rises.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm = -14
.param freq = 915e6
.param rsel = 0
.param trf  = 0
.param tsettle = 0
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       10p
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p
.ic v(VSTORE) = 0

.tran 50p 100u 0 50p

.control
save v(vstore) v(en)
run
meas tran half_s  when v(vstore)=0.5 rise=1
meas tran one_s   when v(vstore)=1.0 rise=1
meas tran vstore_end_v avg v(vstore) from=99u to=100u
meas tran enable_s when v(en)=0.6 rise=1
.endc
.end
