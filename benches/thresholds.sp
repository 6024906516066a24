* thresholds.sp  Monitor wake and sleep points in both ranges
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Storage rail
* ----------------------------------------------------------------------------
* The rail climbs from 0 V, so the reference starts on its own and has
* 200 us to settle above both wake points. It then falls through the sleep
* window at 25 V/s and rises through the wake window at 100 V/s, and moves at
* 4 V/ms elsewhere. The sleep window is the slower one because at 1.0 V in
* the slow, cold corner the reference gives the comparator only 8 nA, and
* at 100 V/s its delay there would read 17 mV low.
.param range = 0
.param vtop     = {1.35 + 0.35*range}
.param vbot     = {0.90 + 0.25*range}
.param sleep_hi = {1.06 + 0.26*range}
.param sleep_lo = {0.94 + 0.24*range}
.param wake_lo  = {1.12 + 0.28*range}
.param wake_hi  = {1.28 + 0.32*range}
.param fall     = 25
.param rise     = 100
.param fast     = 4000

.param t1 = 50u
.param t2 = 250u
.param t3 = {t2 + (vtop - sleep_hi)/fast}
.param t4 = {t3 + (sleep_hi - sleep_lo)/fall}
.param t5 = {t4 + (sleep_lo - vbot)/fast}
.param t6 = {t5 + (wake_lo - vbot)/fast}
.param t7 = {t6 + (wake_hi - wake_lo)/rise}
.param t8 = {t7 + (vtop - wake_hi)/fast}

vsrc  src  0  pwl(0 0  {t1} {vtop}  {t2} {vtop}  {t3} {sleep_hi}  {t4} {sleep_lo}
+                {t5} {vbot}  {t6} {wake_lo}  {t7} {wake_hi}  {t8} {vtop})
rsrc    src     vstore  1k
cstore  vstore  0       1n

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
vref    vrefsrc  0  {vref}
rref    vrefsrc  vref  10k

* RANGE is tied to VSS in range 0 and to VSTORE in range 1.
rlow    range  0       {10k + 1e12*range}
rhigh   range  vstore  {10k + 1e12*(1 - range)}

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
xref  vstore 0 pbias nbias                                  nunrect_reference
xmon  vstore 0 vref range pbias nbias en enb limtap         nunrect_monitor
xsw   vstore vcore enb                                      nunrect_switch

* Core load
rcore   vcore  0  600k
ccore   vcore  0  1p

* Next stage on EN
xgaten  enload  en  0       0       sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xgatep  enload  en  vstore  vstore  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
save v(vstore) v(en)

* Range 0
tran 1u 6.85m
let edge = v(en) - 0.5*v(vstore)
meas tran wake0 find v(vstore) when edge=0 rise=1 td=5.14m
meas tran sleep0 find v(vstore) when edge=0 fall=1 td=250u
set wake0_v = $&wake0
set sleep0_v = $&sleep0

* Range 1, same sample
alterparam range = 1
reset
tran 1u 8.09m
let edge = v(en) - 0.5*v(vstore)
meas tran wake1 find v(vstore) when edge=0 rise=1 td=5.96m
meas tran sleep1 find v(vstore) when edge=0 fall=1 td=250u

echo "wake0_v = $wake0_v"
echo "sleep0_v = $sleep0_v"
echo "wake1_v = $&wake1"
echo "sleep1_v = $&sleep1"
.endc
.end
