* ----------------------------------------------------------------------------
* timing_half.inc  Convergence run: the RF benches at half their step
* ----------------------------------------------------------------------------
.param step_scale   = 0.5
.param settle_extra = 0
