* clamp.sp  Storage clamp at 0 dBm from a 1 nF preset
* ----------------------------------------------------------------------------
* The operating point holds the 1 nF storage at vpreset, so the limiter and
* its bias start in their real state, and the storage is released at t=0 as
* the carrier rises. device_max_v is the largest voltage seen across any
* terminal pair of the multiplier's devices.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm = {pin_dbm}
.param rsel = 1
.param trf  = 0
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       {cstore}
CCORE  VCORE   0       1p
.ic v(VSTORE) = {vpreset}

.tran 40p 6u 0 40p

.control
save v(vstore) v(xip.rfin) v(xip.xrect.vaux)
+ v(xip.xrect.h1) v(xip.xrect.h2) v(xip.xrect.h3) v(xip.xrect.h4) v(xip.xrect.h5)
+ v(xip.xrect.p1) v(xip.xrect.p2) v(xip.xrect.p3) v(xip.xrect.p4) v(xip.xrect.p5) v(xip.xrect.p6)
+ v(xip.xrect.g1) v(xip.xrect.g2) v(xip.xrect.g3) v(xip.xrect.g4) v(xip.xrect.g5) v(xip.xrect.g6)
+ v(xip.xrect.x1.g2) v(xip.xrect.x2.g2) v(xip.xrect.x3.g2) v(xip.xrect.x4.g2) v(xip.xrect.x5.g2) v(xip.xrect.x6.g2)
+ v(xip.xrect.pa) v(xip.xrect.ga2)
run
meas tran vstore_max_v max v(vstore)

* diode terminals, stage by stage
let hlow = 0*v(vstore)
let worst = 0*v(vstore)
foreach k 1 2 3 4 5 6
  if $k = 6
    let hhigh = v(vstore)
  else
    let hhigh = v(xip.xrect.h$k)
  end
  let pk = v(xip.xrect.p$k)
  let g1k = v(xip.xrect.g$k)
  let g2k = v(xip.xrect.x{$k}.g2)
  let worst = max(worst, abs(pk - hlow))
  let worst = max(worst, abs(hhigh - pk))
  let worst = max(worst, abs(g1k - pk))
  let worst = max(worst, abs(g1k - hlow))
  let worst = max(worst, abs(g2k - hhigh))
  let worst = max(worst, abs(g2k - pk))
  let hlow = hhigh
end

* auxiliary doubler and feeds
let worst = max(worst, abs(v(xip.xrect.pa) - v(vstore)))
let worst = max(worst, abs(v(xip.xrect.vaux) - v(xip.xrect.pa)))
let worst = max(worst, abs(v(xip.xrect.ga2) - v(xip.xrect.vaux)))
let worst = max(worst, abs(v(xip.xrect.ga2) - v(xip.xrect.pa)))
let worst = max(worst, v(xip.xrect.vaux) - v(xip.xrect.g5))
let worst = max(worst, v(vstore) - v(xip.xrect.g1))
meas tran device_max_v max worst
.endc
.end
