* ----------------------------------------------------------------------------
* timing_base.inc  Time step and settle of the RF benches
* ----------------------------------------------------------------------------
.param step_scale   = 1
.param settle_extra = 0
