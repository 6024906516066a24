* ----------------------------------------------------------------------------
* front.inc  Match and multiplier of a held bench, at the RF step
* ----------------------------------------------------------------------------
* The front half of a bench run by scripts/held_bench.tcl: the carrier
* reaches only these two blocks, so only they need the RF step.
XMATCH RF      RFIN    0       nunrect_match
XRECT  RFIN    VSTORE  0       nunrect_rectifier
.param part_step = {tstep}
* which half, for a deck that measures more in the front half
BKHALF KHALF   0       v = 1
