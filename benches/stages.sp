* stages.sp  Stage steps and compensation with VSTORE held
* ----------------------------------------------------------------------------
* VSTORE is held at 1.8, 1.5, 1.2 and 1.0 V in turn. It comes up from 0 V to
* the first hold in 0.5 us with RF off, never from an operating point, and the
* carrier starts 0.5 us after. The first hold settles the compensation and
* each later step settles for tstair. Each hold prints
* its stages' steps (held node to held node) and each D1 gate's bias above
* its anode, averaged over its last 200 periods, and the run prints the
* smallest of each over all holds. Only the match and the multiplier are
* simulated, because the held storage source decouples them from the rest.
* ----------------------------------------------------------------------------

.param pdbm    = {pin_dbm}
.param trf     = 1u
.param tsettle = {trf + 9u}
.param tstair  = {2u + settle_extra}
.include common/rf.inc

.param tw = {200/freq}
.param t1 = {tfirst + tw}
.param t2 = {t1 + tstair + tw}
.param t3 = {t2 + tstair + tw}
.param t4 = {t3 + tstair + tw}

XMATCH RF      RFIN    0      nunrect_match
XRECT  RFIN    VSTORE  0      nunrect_rectifier
VHOLD  VSTORE  0       PWL(0 0 0.5u 1.8 {t1} 1.8 {t1+20n} 1.5 {t2} 1.5 {t2+20n} 1.2 {t3} 1.2 {t3+20n} 1.0)
BKSTAIR KSTAIR 0       v = {tstair}

.tran {tstep} {t4 + 1n} 0 {tstep}

.control
save v(vstore) v(kfreq) v(kfirst) v(kstair) v(xrect.vaux)
+ v(xrect.h1) v(xrect.h2) v(xrect.h3) v(xrect.h4) v(xrect.h5)
+ v(xrect.g1) v(xrect.g2) v(xrect.g3) v(xrect.g4) v(xrect.g5) v(xrect.g6)
run
let period = 1/v(kfreq)[0]
let window = 200*period
let tend   = v(kfirst)[0] + window
let step_min_v = 10
let vb_min_v = 10
foreach hold 1.8 1.5 1.2 1.0
  let tbegin = tend - window
  meas tran vaux avg v(xrect.vaux) from=$&tbegin to=$&tend
  echo "hold $hold vaux $&vaux"
  let hlow = 0
  foreach k 1 2 3 4 5 6
    if $k = 6
      meas tran hhigh avg v(vstore) from=$&tbegin to=$&tend
    else
      meas tran hhigh avg v(xrect.h$k) from=$&tbegin to=$&tend
    end
    meas tran gk avg v(xrect.g$k) from=$&tbegin to=$&tend
    let step = hhigh - hlow
    let vb = gk - hlow
    echo "hold $hold stage $k step $&step vb $&vb"
    let step_min_v = min(step_min_v, step)
    let vb_min_v = min(vb_min_v, vb)
    let hlow = hhigh
  end
  let tend = tend + v(kstair)[0] + window
end
echo "step_min_v = $&step_min_v"
echo "vb_min_v = $&vb_min_v"
.endc
.end
