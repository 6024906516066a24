* rfoff.sp  Multiplier draw from the storage with RF off
* ----------------------------------------------------------------------------
* The multiplier and match run from their own copy of the storage source, so
* that only their draw is measured. The rest of the IP sits on the other
* copy. The draw is averaged over the last 10 us of a 20 us transient.
* ----------------------------------------------------------------------------
.param rsel = 1
.include common/ports.inc

XMATCH RF      RFIN    0      nunrect_match
XRECT  RFIN    VSTR    0      nunrect_rectifier
XREF   VSTORE  0       PBIAS  NBIAS  nunrect_reference
XMON   VSTORE  0       VREF   RANGE  PBIAS  NBIAS  EN  ENB  LIMTAP  nunrect_monitor
XLIM   VSTORE  0       VREF   LIMTAP                        nunrect_limiter
XSW    VSTORE  VCORE   ENB    nunrect_switch
RANT   RF      0       50
VHOLD  VSTORE  0       {vhold}
VRECT  VSTR    0       {vhold}
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p

.tran 10n 20u

.control
save i(vrect)
run
meas tran irect avg i(vrect) from=10u to=20u
let draw_na = -1e9*irect
echo "draw_na = $&draw_na"
.endc
.end
