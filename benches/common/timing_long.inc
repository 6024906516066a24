* ----------------------------------------------------------------------------
* timing_long.inc  Convergence run: every settle of the RF benches 3 us longer
* ----------------------------------------------------------------------------
.param step_scale   = 1
.param settle_extra = 3u
