* ----------------------------------------------------------------------------
* house.inc  Housekeeping of a held bench, at a long step
* ----------------------------------------------------------------------------
* The other half of a bench run by scripts/held_bench.tcl: reference,
* monitor, limiter and switch on the held storage, with VREF, RANGE, the
* core's enable input and 1 pF on VCORE. No carrier reaches them, so 10 ns
* resolves their response to the storage's ramp and steps (the 20 ns steps
* of a staircase are breakpoints of the held source).
.include ../../circuits/nunrect.spice
.include ports.inc
XHK    VSTORE  VCORE   EN      RANGE  VREF  0  nunrect_housekeeping
CCORE  VCORE   0       1p
.param part_step = 10n
* which half, for a deck that measures more in the front half
BKHALF KHALF   0       v = 2
