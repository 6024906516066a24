* model_held.sp  Held points of the model's fit
* ----------------------------------------------------------------------------
* The storage is held at 0.3, 1.1, 1.3 and 1.2 V in turn at 915 MHz. The
* low hold comes first, while the compensation's bias is still dead, and the
* hold at 1.1 V then settles it. Each hold logs its last 200 periods
* as "point VHOLD INET_NA VRF_V GIN_S CIN_F": the net charge current, the RF
* amplitude at the multiplier input and the multiplier's input admittance at
* the carrier. The hold at 1.2 V is the judged point, which the fit never
* reads. Run by scripts/model_bench.tcl, which puts the corner's header and
* netlists ahead of this deck.
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

.param freq    = 915e6
.param pdbm    = {pin_dbm}
.param rsel    = 1
.param trf     = 0
.param tsettle = 9u
.param tlow    = 1u
.param tstair  = {2u + settle_extra}
.include common/rf.inc
.include common/ports.inc

.param t1 = {tlow}
.param t2 = {t1 + tfirst}
.param t3 = {t2 + tstair}
.param t4 = {t3 + tstair}

XIP    RF      VSTORE  VCORE  EN  RANGE  VREF  0  nunrect
VHOLD  VSTORE  0       PWL(0 0.3 {t1} 0.3 {t1+20n} 1.1 {t2} 1.1 {t2+20n} 1.3
+                        {t3} 1.3 {t3+20n} 1.2)
* the core load, switched off by range 1, as in eff
RCORE  VCORE   0       600k
CCORE  VCORE   0       1p

* fundamental of the input voltage and of the coil current
* The coil's series loss is the match's, 2 pi 915 MHz 50 nH / 15.
.param rcoil = {2*3.14159265*915e6*50e-9/15}
BVC    VC      0       v = v(xip.rfin)*cos(2*3.14159265*{freq}*time)
BVS    VS      0       v = v(xip.rfin)*sin(2*3.14159265*{freq}*time)
BIC    IC      0       v = (v(xip.xmatch.rl) - v(xip.rfin))/{rcoil}*cos(2*3.14159265*{freq}*time)
BIS    IS      0       v = (v(xip.xmatch.rl) - v(xip.rfin))/{rcoil}*sin(2*3.14159265*{freq}*time)
BKT    KT      0       v = {t1}
BKT2   KT2     0       v = {t2}
BKT3   KT3     0       v = {t3}
BKT4   KT4     0       v = {t4}

.tran {tstep} {t4 + 1n} 0 {tstep}

.control
save i(vhold) v(vc) v(vs) v(ic) v(is) v(kfreq) v(kt) v(kt2) v(kt3) v(kt4)
run
let omega  = 2*3.14159265*v(kfreq)[0]
let window = 200/v(kfreq)[0]

* shunt MIM and wire load at the multiplier input, as in the match
let cshunt = 0.17e-12 + 10e-15

let ends  = vector(4)
let ends[0] = v(kt)[0]
let ends[1] = v(kt2)[0]
let ends[2] = v(kt3)[0]
let ends[3] = v(kt4)[0]
let holds = vector(4)
let holds[0] = 0.3
let holds[1] = 1.1
let holds[2] = 1.3
let holds[3] = 1.2

let k = 0
while k < 4
  let tend   = ends[k]
  let tbegin = tend - window
  meas tran inet avg i(vhold) from=$&tbegin to=$&tend
  meas tran avc  avg v(vc)    from=$&tbegin to=$&tend
  meas tran avs  avg v(vs)    from=$&tbegin to=$&tend
  meas tran aic  avg v(ic)    from=$&tbegin to=$&tend
  meas tran ais  avg v(is)    from=$&tbegin to=$&tend

  * phasors X = 2 avg(x cos) - 2j avg(x sin)
  let vr = 2*avc
  let vi = -2*avs
  let ir = 2*aic
  let ii = -2*ais
  let vmag2  = vr*vr + vi*vi
  let vrf    = sqrt(vmag2)
  let gin    = (ir*vr + ii*vi)/vmag2
  let cin    = (ii*vr - ir*vi)/vmag2/omega - cshunt
  let inet_na = 1e9*inet
  let hold   = holds[k]
  echo "point $&hold $&inet_na $&vrf $&gin $&cin"
  let k = k + 1
end
.endc
.end
