* charge_empty.sp  Charge from an empty 100 pF to EN at -10 dBm
* ----------------------------------------------------------------------------
* The transistor run that the model's enable time is drawn against in the
* datasheet: the whole IP from an empty 100 pF storage at -10 dBm, 915 MHz,
* range 0, with the core load on VCORE. It prints when EN rises (no figure
* when it never does) and writes VSTORE and EN every 20 ns to
* charge_empty.txt in its run folder.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = -10
.param freq    = 915e6
.param rsel    = 0
.param trf     = 0
.param tsettle = 0
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       100p
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p
.ic v(VSTORE) = 0

* the print step sets the trace's grid; the solver's step stays tstep
.tran 20n 22u 0 {tstep}

.control
save v(vstore) v(en)
run
meas tran enable_s when v(en)=0.6 rise=1
linearize v(vstore) v(en)
wrdata charge_empty.txt v(vstore) v(en)
.endc
.end
