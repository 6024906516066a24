* settle_core.sp  Start and settle record of the multiplier behind the match
* ----------------------------------------------------------------------------
* The match and the multiplier alone from RF start to trecord, with the
* storage held at vhold, as the stages and charge benches run them.
* ----------------------------------------------------------------------------
.param pdbm    = {pin_dbm}
.param trf     = 0
.param tsettle = {trecord}
.include common/rf.inc

* the same instance path as in the whole IP
.subckt settle_core RF VSTORE VSS
xmatch RF      RFIN    VSS    nunrect_match
xrect  RFIN    VSTORE  VSS    nunrect_rectifier
.ends settle_core

XIP    RF      VSTORE  0      settle_core
VHOLD  VSTORE  0       {vhold}

.include common/windows.inc
.end
