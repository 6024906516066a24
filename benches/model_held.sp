* model_held.sp  Held points of the model's fit
* ----------------------------------------------------------------------------
* The storage is held at 0.3, 1.1, 1.3 and 1.2 V in turn at 915 MHz. It
* comes up from 0 V to 0.3 V in 0.5 us with RF off and the carrier starts
* 0.5 us after, so the low hold starts from a bias at rest; it is read
* 5 us after RF start, and the hold at 1.1 V then settles the bias.
* scripts/model_bench.tcl runs the deck as the two halves of
* scripts/held_bench.tcl, the front half with benches/common/input_probe.inc
* as well. Each hold logs the mean current into the storage over its last
* 200 periods as "window VHOLD AMPS", and in the front half "probe VHOLD
* VRF_V GIN_S CIN_F": the RF amplitude at the multiplier input and the
* multiplier's input admittance at the carrier. The hold at 1.2 V is the
* judged point, which the fit never reads.
* ----------------------------------------------------------------------------
.param freq    = 915e6
.param pdbm    = {pin_dbm}
.param rsel    = 1
.param trf     = 1u
.param tsettle = 9u
* From an empty 100 pF at -10 dBm the storage passes 0.3 V 4 to 6 us after
* RF start (Nunrect benches, section 3), when the start of the compensation
* has acted, so the low hold is read as long after RF start.
.param tlow    = 5u
.param tstair  = {2u + settle_extra}
.include common/rf.inc

.param t1 = {trf + tlow}
.param t2 = {t1 + tfirst}
.param t3 = {t2 + tstair}
.param t4 = {t3 + tstair}

VHOLD  VSTORE  0       PWL(0 0 0.5u 0.3 {t1} 0.3 {t1+20n} 1.1 {t2} 1.1 {t2+20n} 1.3
+                        {t3} 1.3 {t3+20n} 1.2)
* the core load, switched off by range 1, as in eff
RCORE  VCORE   0       600k

BKT    KT      0       v = {t1}
BKT2   KT2     0       v = {t2}
BKT3   KT3     0       v = {t3}
BKT4   KT4     0       v = {t4}

.tran {part_step} {t4 + 1n} 0 {part_step}

.control
save i(vhold) v(khalf) v(kfreq) v(kt) v(kt2) v(kt3) v(kt4)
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

let half = v(khalf)[0]
let k = 0
while k < 4
  let tend   = ends[k]
  let tbegin = tend - window
  let hold   = holds[k]
  meas tran inet avg i(vhold) from=$&tbegin to=$&tend
  echo "window $&hold $&inet"
  if half < 1.5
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
    echo "probe $&hold $&vrf $&gin $&cin"
  end
  let k = k + 1
end
.endc
.end
