* clamp.sp  Storage clamp at 0 dBm from a 1 nF preset
* ----------------------------------------------------------------------------
* The operating point holds the 1 nF storage at vpreset, so the limiter and
* its bias start in their real state, and the storage is released at t=0 as
* the carrier rises. device_max_v is the largest voltage seen across any
* terminal pair (gate, drain, source and body) of the multiplier's 1.8 V
* devices, and thick_max_v the same for its four thick-oxide devices.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param pdbm    = {pin_dbm}
.param rsel    = 1
.param trf     = 0
.param tsettle = 0
.include common/rf.inc
.include common/ports.inc

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
CSTORE VSTORE  0       {cstore}
CCORE  VCORE   0       1p
.ic v(VSTORE) = {vpreset}

.tran {tstep} 6u 0 {tstep}

.control
save v(vstore) v(xip.rfin) v(xip.xrect.vaux)
+ v(xip.xrect.h1) v(xip.xrect.h2) v(xip.xrect.h3) v(xip.xrect.h4) v(xip.xrect.h5)
+ v(xip.xrect.p1) v(xip.xrect.p2) v(xip.xrect.p3) v(xip.xrect.p4) v(xip.xrect.p5) v(xip.xrect.p6)
+ v(xip.xrect.g1) v(xip.xrect.g2) v(xip.xrect.g3) v(xip.xrect.g4) v(xip.xrect.g5) v(xip.xrect.g6)
+ v(xip.xrect.gt1) v(xip.xrect.gt2) v(xip.xrect.gt3) v(xip.xrect.gt4) v(xip.xrect.gt5) v(xip.xrect.gt6)
+ v(xip.xrect.pa) v(xip.xrect.ga2) v(xip.xrect.nbr) v(xip.xrect.pbr) v(xip.xrect.nr) v(xip.xrect.st)
+ v(xip.xrect.tail) v(xip.xrect.tails) v(xip.xrect.pba) v(xip.xrect.pbs)
+ v(xip.xrect.kn)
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
  let g2k = v(xip.xrect.gt$k)
  let worst = max(worst, abs(pk - hlow))
  let worst = max(worst, abs(hhigh - pk))
  let worst = max(worst, abs(g1k - pk))
  let worst = max(worst, abs(g1k - hlow))
  let worst = max(worst, abs(g2k - hhigh))
  let worst = max(worst, abs(g2k - pk))
  let hlow = hhigh
end

* auxiliary doubler
let vaux  = v(xip.xrect.vaux)
let pa    = v(xip.xrect.pa)
let ga2   = v(xip.xrect.ga2)
let vst   = v(vstore)
let worst = max(worst, abs(pa - vaux))
let worst = max(worst, abs(pa - vst))
let worst = max(worst, abs(vaux - vst))
let worst = max(worst, abs(ga2 - vaux))
let worst = max(worst, abs(ga2 - pa))
let worst = max(worst, abs(ga2 - vst))

* beta multiplier and start-up
let nbr = v(xip.xrect.nbr)
let pbr = v(xip.xrect.pbr)
let nr  = v(xip.xrect.nr)
let st  = v(xip.xrect.st)
let worst = max(worst, abs(nbr - pbr))
let worst = max(worst, abs(nbr - vst))
let worst = max(worst, abs(pbr - vst))
let worst = max(worst, abs(pbr - nr))
let worst = max(worst, abs(nbr - nr))
let worst = max(worst, abs(st - vst))
let worst = max(worst, abs(st - nbr))
let worst = max(worst, abs(vst))
let worst = max(worst, abs(pbr))
let worst = max(worst, abs(nbr))
let worst = max(worst, abs(nr))
let worst = max(worst, abs(st))

* gated start kick: KN against NBR and the substrate
let kn  = v(xip.xrect.kn)
let worst = max(worst, abs(kn - nbr))
let worst = max(worst, abs(kn))

* detector tails, below the thick-oxide pairs
let tail  = v(xip.xrect.tail)
let tails = v(xip.xrect.tails)
let worst = max(worst, abs(tail))
let worst = max(worst, abs(tail - nbr))
let worst = max(worst, abs(tail - st))
let worst = max(worst, abs(tails))
let worst = max(worst, abs(tails - nbr))
let worst = max(worst, abs(tails - st))

* feed mirrors and the top start feeds, whose gates sit on VSTORE
let pba = v(xip.xrect.pba)
let pbs = v(xip.xrect.pbs)
let worst = max(worst, abs(pba - vaux))
let worst = max(worst, abs(pbs - vst))
foreach k 1 2 3 4
  let worst = max(worst, abs(v(xip.xrect.g$k) - pbs))
  let worst = max(worst, abs(v(xip.xrect.g$k) - vst))
end
foreach k 5 6
  let worst = max(worst, abs(v(xip.xrect.g$k) - vst))
  let worst = max(worst, abs(v(xip.xrect.g$k) - pba))
  let worst = max(worst, abs(v(xip.xrect.g$k) - vaux))
end

* thick-oxide detector pairs, every terminal against every other
let thick = abs(vaux - tail)
let thick = max(thick, abs(vaux - tails))
let thick = max(thick, abs(vaux))
let thick = max(thick, abs(pba - vaux))
let thick = max(thick, abs(pba - tail))
let thick = max(thick, abs(pba))
let thick = max(thick, abs(pbs - vaux))
let thick = max(thick, abs(pbs - tails))
let thick = max(thick, abs(pbs))
let thick = max(thick, abs(vst - tail))
let thick = max(thick, abs(vst - tails))
let thick = max(thick, abs(vst))
let thick = max(thick, abs(tail))
let thick = max(thick, abs(tails))
meas tran thick_max_v max thick
meas tran device_max_v max worst
.endc
.end
