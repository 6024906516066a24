* stages.sp  Stage steps and compensation with VSTORE held
* ----------------------------------------------------------------------------
* Prints each stage's step (held node to held node) and each D1 gate's bias
* above its anode (vbN_v), averaged over 200 periods after 7 us. The D2 gates
* follow their pumped anodes and take the D1 level of their own stage.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm = {pin_dbm}
.param rsel = 1
.param trf  = 0
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
VHOLD  VSTORE  0       {vhold}
CCORE  VCORE   0       1p

.tran 40p 7.5u 0 40p

.control
save v(vstore) v(kfreq) v(xip.xrect.vaux)
+ v(xip.xrect.h1) v(xip.xrect.h2) v(xip.xrect.h3) v(xip.xrect.h4) v(xip.xrect.h5)
+ v(xip.xrect.g1) v(xip.xrect.g2) v(xip.xrect.g3) v(xip.xrect.g4) v(xip.xrect.g5) v(xip.xrect.g6)
run
let period = 1/v(kfreq)[0]
let tstart = 7e-6
let tstop  = tstart + 200*period
meas tran vaux_v avg v(xip.xrect.vaux) from=$&tstart to=$&tstop
let hlow = 0
let step_min_v = 10
let vb_min_v = 10
foreach k 1 2 3 4 5 6
  if $k = 6
    meas tran hhigh avg v(vstore) from=$&tstart to=$&tstop
  else
    meas tran hhigh avg v(xip.xrect.h$k) from=$&tstart to=$&tstop
  end
  meas tran gk avg v(xip.xrect.g$k) from=$&tstart to=$&tstop
  let step = hhigh - hlow
  let vb = gk - hlow
  echo "step{$k}_v = $&step"
  echo "vb{$k}_v = $&vb"
  let step_min_v = min(step_min_v, step)
  let vb_min_v = min(vb_min_v, vb)
  let hlow = hhigh
end
echo "step_min_v = $&step_min_v"
echo "vb_min_v = $&vb_min_v"
.endc
.end
