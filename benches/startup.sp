* ----------------------------------------------------------------------------
* startup.sp  Reference start-up on a rising VSTORE
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param ramp   = {ramp_s}
.param tdelay = 1u
.param tafter = 100u
.param tend   = {tdelay + ramp}
.param tstop  = {tend + tafter}
.param tstep  = {min(1u, max(50n, ramp/1000))}

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------
VSUPPLY SUPPLY 0 PWL(0 0 {tdelay} 0 {tend} {vdd})
RSUPPLY SUPPLY VSTORE 100
CSTORE  VSTORE 0      10p

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
VIDD VSTORE VREFSUPPLY 0
XREF VREFSUPPLY 0 PBIAS NBIAS nunrect_reference

* ----------------------------------------------------------------------------
* Next stage: six unit mirrors on each bias line
* ----------------------------------------------------------------------------
* The first mirror of each line drives 1 Mohm to the other rail through an
* ammeter, so its current is the measured output. The rest carry real drain
* current like the monitor and limiter inputs they stand for.
XSOURCE1 PDRAIN  PBIAS VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VSOURCE  PDRAIN  PLOAD 0
RSOURCE  PLOAD   0     1meg
XSOURCE2 0       PBIAS VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOURCE3 0       PBIAS VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOURCE4 0       PBIAS VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOURCE5 0       PBIAS VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOURCE6 0       PBIAS VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSINK1   NDRAIN  NBIAS 0      0      sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VSINK    NLOAD   NDRAIN 0
RSINK    VSTORE  NLOAD 1meg
XSINK2   VSTORE  NBIAS 0      0      sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK3   VSTORE  NBIAS 0      0      sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK4   VSTORE  NBIAS 0      0      sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK5   VSTORE  NBIAS 0      0      sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK6   VSTORE  NBIAS 0      0      sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* The operating point is taken with the supply at 0 V, where every node sits at
* 0 V, so the run starts from a settled state. The step is 50 ns on the fast
* ramp and 1 us on the slow one. Gear integration keeps the supply-pin current
* free of trapezoidal ringing.
.option method=gear
.save i(VSOURCE) i(VSINK) i(VIDD) v(PBIAS) v(NBIAS) v(VSTORE)
.tran {tstep} {tstop}

.control
run

* window
* The 100 us after the ramp (tafter) is repeated here, because the control
* block cannot read parameters.
let last     = length(time) - 1
let stop     = time[last]
let rampend  = stop - 100u
let observed = stop - rampend

* settling of each output
* A dead reference also sits still, so an output that ends under 5 nA (a
* quarter of the unit current) counts as never settled: it is given the whole
* observed time, which fails the row.
let settle = 0
foreach probe VSOURCE VSINK
  let current = i($probe)
  let final   = current[last]
  let excess  = abs(current - final) - 0.1 * abs(final)
  let outside = (excess gt 0) * (time ge rampend)
  let leaving = vecmax(time * outside)
  let span = 0
  if leaving gt 0
    let entering = vecmin(time + (time le leaving))
    let above    = vecmax(excess * (time eq leaving))
    let below    = vecmin(excess * (time eq entering) + (time ne entering))
    let span     = leaving + (entering - leaving) * above / (above - below) - rampend
  end
  if leaving ge stop
    let span = observed
  end
  if final lt 5e-9
    let span = observed
  end
  if span gt settle
    let settle = span
  end
end

* figures
let settle_us = settle * 1e6
let iout_na   = i(VSOURCE)[last] * 1e9
let isink_na  = i(VSINK)[last] * 1e9
let idd_na    = i(VIDD)[last] * 1e9
let iunit_na  = min(iout_na, isink_na)
let vpbias_v  = v(PBIAS)[last]
let vnbias_v  = v(NBIAS)[last]
echo "settle_us = $&settle_us"
echo "iout_na = $&iout_na"
echo "isink_na = $&isink_na"
echo "iunit_na = $&iunit_na"
echo "idd_na = $&idd_na"
echo "vpbias_v = $&vpbias_v"
echo "vnbias_v = $&vnbias_v"
.endc

.end
