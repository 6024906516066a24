* settle_core.sp  Start and settle record of the multiplier behind the match
* ----------------------------------------------------------------------------
* The match and the multiplier alone from RF start to trecord after it, with
* the storage held at vhold, as the stages and charge benches run them: it
* comes up from 0 V in 0.5 us with RF off and the carrier starts 0.5 us after.
* ----------------------------------------------------------------------------
.param pdbm    = {pin_dbm}
.param trf     = 1u
.param trun    = {trecord}
.param tsettle = {trf + trun}
.include common/rf.inc

* the same instance path as in the whole IP
.subckt settle_core RF VSTORE VSS
xmatch RF      RFIN    VSS    nunrect_match
xrect  RFIN    VSTORE  VSS    nunrect_rectifier
.ends settle_core

XIP    RF      VSTORE  0      settle_core
VHOLD  VSTORE  0       PWL(0 0 0.5u {vhold})

.include common/windows.inc
.end
