* light.sp  Output under light load at -14 dBm
* ----------------------------------------------------------------------------
* The storage is held at 1.4, 1.5, 1.6, 1.7 and 1.8 V in turn, with only the
* reference, monitor and limiter on it. It comes up from 0 V to the first
* hold in 0.5 us with RF off, and the carrier starts 0.5 us after. The first
* hold settles the compensation; each later step settles for tstair. Each
* hold logs the mean current into the storage over its last 200 periods as
* "window VHOLD AMPS"; scripts/held_bench.tcl runs the deck as its two
* halves, adds their currents and reports the voltage where the net charge
* current falls through zero (scripts/crossing.tcl). The hold at 1.5 V sits
* at the row's limit: the current falls faster above it than below, and a
* straight line from 1.4 to 1.6 V read 1.42 V at ss_cold where a hold at
* 1.5 V still gave a positive current.
* The hold at 1.7 V keeps the crossing the multiplier's: the limiter
* conducts at 1.8 V, and a straight line from 1.6 to 1.8 V at tt ran from
* +0.45 uA to -16.3 uA and read the limiter's knee.
* ----------------------------------------------------------------------------
.param pdbm    = {pin_dbm}
.param rsel    = 1
.param trf     = 1u
.param tsettle = {trf + 9u}
.param tstair  = {2u + settle_extra}
.include common/rf.inc

.param tw = {200/freq}
.param t1 = {tfirst + tw}
.param t2 = {t1 + tstair + tw}
.param t3 = {t2 + tstair + tw}
.param t4 = {t3 + tstair + tw}
.param t5 = {t4 + tstair + tw}

VHOLD  VSTORE  0       PWL(0 0 0.5u 1.4 {t1} 1.4 {t1+20n} 1.5 {t2} 1.5 {t2+20n} 1.6
+                        {t3} 1.6 {t3+20n} 1.7 {t4} 1.7 {t4+20n} 1.8)
BKSTAIR KSTAIR 0       v = {tstair}

.tran {part_step} {t5 + 1n} 0 {part_step}

.control
save i(vhold) v(kfreq) v(kfirst) v(kstair)
run
let period = 1/v(kfreq)[0]
let window = 200*period
let tend   = v(kfirst)[0] + window
foreach hold 1.4 1.5 1.6 1.7 1.8
  let tbegin = tend - window
  meas tran inet avg i(vhold) from=$&tbegin to=$&tend
  echo "window $hold $&inet"
  let tend = tend + v(kstair)[0] + window
end
.endc
.end
