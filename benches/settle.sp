* settle.sp  Start and settle record of one held point of the whole IP
* ----------------------------------------------------------------------------
* The whole IP from RF start to trecord after it, with the storage held at
* vlow until tlow after RF start and at vhold after it. The storage comes up
* from 0 V to vlow in 0.5 us with RF off and the carrier starts 0.5 us
* after, as in the held benches. rcore loads VCORE (1 Tohm for no core load).
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = {pin_dbm}
.param rsel    = {range}
.param trf     = 1u
.param trun    = {trecord}
.param tsettle = {trf + trun}
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
RCORE  VCORE   0       {rcore}
CCORE  VCORE   0       1p
VHOLD  VSTORE  0       PWL(0 0 0.5u {vlow} {trf+tlow+1p} {vlow} {trf+tlow+20n} {vhold})

.include common/windows.inc
.end
