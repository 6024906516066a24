* light.sp  Output under light load at -14 dBm
* ----------------------------------------------------------------------------
* The storage is held at 1.4, 1.6 and 1.8 V in turn, each for 7.5 us, with
* only the reference, monitor and limiter on it. Each hold logs its net
* charge current as "point VHOLD INET_NA". scripts/crossing.tcl then reports
* the voltage where that current falls through zero.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm  = {pin_dbm}
.param rsel  = 1
.param vhold = 1.4
.param trf  = 0
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
VHOLD  VSTORE  0       {vhold}
CCORE  VCORE   0       1p

.tran 40p 7.5u 0 40p

.control
save i(vhold) v(vstore) v(kfreq)
foreach hold 1.4 1.6 1.8
  alterparam vhold = $hold
  reset
  run
  let period = 1/v(kfreq)[0]
  let tstart = 7e-6
  let tstop  = tstart + 200*period
  meas tran inet avg i(vhold) from=$&tstart to=$&tstop
  let inet_na = 1e9*inet
  echo "point $hold $&inet_na"
end
.endc
.end
