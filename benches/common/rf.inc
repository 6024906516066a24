* ----------------------------------------------------------------------------
* rf.inc  50 ohm RF source with a ten-period envelope
* ----------------------------------------------------------------------------
* The deck sets pdbm (available power in dBm), freq, trf (the carrier's
* start) and tsettle (the time its first window starts). The step is
* 40 ps so that a whole run fits the time of continuous integration; with
* the held efficiency settled for 13 us, 20 ps reads 0.04 point lower at
* tt, 0.03 higher at ss_cold and 0.11 lower at ff_hot (Nunrect benches,
* section 5).
* step_scale and settle_extra come from the timing include of the
* configuration. KLU solves the same equations about 8% faster than the
* default sparse solver and gave the same held current to seven digits.
* The nonlinear solve is held to a relative tolerance of 1e-4: the slow bias
* nodes integrate nA differences of uA diode currents, and at the default
* 1e-3 the held efficiency at ss_cold read 13.73%, against 13.57% at 1e-4
* and 13.59% at 1e-5, for about 7% more time (Nunrect benches, section 5).
.option klu
.option reltol=1e-4
.param pavail = {1e-3*pwr(10, pdbm/10)}
.param vsrc   = {2*sqrt(2*50*pavail)}
.param tstep  = {40p*step_scale}
.param tfirst = {tsettle + settle_extra}

BRF    SRC     0       v = {vsrc}*min(max(time-{trf}, 0)*{freq}/10, 1)*sin(2*3.14159265*{freq}*(time-{trf}))
RSRC   SRC     RF      50

* constants for the control section
BKFREQ  KFREQ   0      v = {freq}
BKPAV   KPAV    0      v = {pavail}
BKFIRST KFIRST  0      v = {tfirst}
