* model_draw.sp  Housekeeping draw of the model's fit
* ----------------------------------------------------------------------------
* The whole IP with RF off and no core load, the storage swept from 0 to
* 1.95 V. Each point is logged as "draw VSTORE IDRAW_NA". The limiter's shunt
* shows at the top of the sweep. Run by scripts/model_bench.tcl.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param rsel = 1
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
RANT   RF      0       50
VHOLD  VSTORE  0       0
CCORE  VCORE   0       1p

.control
save i(vhold) v(vstore)
dc vhold 0 1.95 0.05
let idraw_na = -1e9*i(vhold)
let k = 0
while k < length(v(vstore))
  let volts = v(vstore)[k]
  let draw  = idraw_na[k]
  echo "draw $&volts $&draw"
  let k = k + 1
end
.endc
.end
