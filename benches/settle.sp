* settle.sp  Start and settle record of one held point of the whole IP
* ----------------------------------------------------------------------------
* The whole IP from RF start to trecord, with the storage held at vlow until
* tlow and at vhold after it. rcore loads VCORE (1 Tohm for no core load).
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = {pin_dbm}
.param rsel    = {range}
.param trf     = 0
.param tsettle = {trecord}
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
RCORE  VCORE   0       {rcore}
CCORE  VCORE   0       1p
VHOLD  VSTORE  0       PWL(0 {vlow} {tlow+1p} {vlow} {tlow+20n} {vhold})

.include common/windows.inc
.end
