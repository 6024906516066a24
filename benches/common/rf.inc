* ----------------------------------------------------------------------------
* rf.inc  50 ohm RF source with a ten-period envelope
* ----------------------------------------------------------------------------
* The deck sets pdbm (available power in dBm) and freq.
.param pavail = {1e-3*pwr(10, pdbm/10)}
.param vsrc   = {2*sqrt(2*50*pavail)}

BRF    SRC     0       v = {vsrc}*min(time*{freq}/10, 1)*sin(2*3.14159265*{freq}*time)
RSRC   SRC     RF      50

* constants for the control section
BKFREQ KFREQ   0       v = {freq}
BKPAV  KPAV    0       v = {pavail}
