* iq.sp  Draw of the reference, monitor and limiter
* ----------------------------------------------------------------------------
* The load switch runs from its own copy of the storage source, so that only
* the three housekeeping blocks are measured. The draw is averaged over the
* last 50 us of a 100 us transient, and EN is printed to show which side of
* the monitor's trip point the run sits on.
* ----------------------------------------------------------------------------
.param rsel = {range}
.include common/ports.inc

XREF   VSTORE  0       PBIAS  NBIAS  nunrect_reference
XMON   VSTORE  0       VREF   RANGE  PBIAS  NBIAS  EN  ENB  LIMTAP  nunrect_monitor
XLIM   VSTORE  0       VREF   LIMTAP                        nunrect_limiter
XSW    VSW     VCORE   ENB    nunrect_switch
VHOLD  VSTORE  0       {vhold}
VSW    VSW     0       {vhold}
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p

.tran 50n 100u

.control
save i(vhold) v(en)
run
meas tran ihold avg i(vhold) from=50u to=100u
meas tran en_v avg v(en) from=50u to=100u
let iq_na = -1e9*ihold
echo "iq_na = $&iq_na"
.endc
.end
