* ----------------------------------------------------------------------------
* rf.inc  50 ohm RF source with a ten-period envelope
* ----------------------------------------------------------------------------
* The deck sets pdbm (available power in dBm), freq and trf (the carrier's
* start).
.param pavail = {1e-3*pwr(10, pdbm/10)}
.param vsrc   = {2*sqrt(2*50*pavail)}

BRF    SRC     0       v = {vsrc}*min(max(time-{trf}, 0)*{freq}/10, 1)*sin(2*3.14159265*{freq}*(time-{trf}))
RSRC   SRC     RF      50

* constants for the control section
BKFREQ KFREQ   0       v = {freq}
BKPAV  KPAV    0       v = {pavail}
