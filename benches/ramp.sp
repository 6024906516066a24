* ramp.sp  EN held low while the storage rail ramps up
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

* ----------------------------------------------------------------------------
* Storage rail
* ----------------------------------------------------------------------------
* The rail rises from 0 V to 90% of the wake point of the range and is then
* held for 200 us, long enough for the reference to start. A 10 ohm source
* keeps the 1 us ramp sharp at the IP.
.param vtop  = {1.08 + 0.27*range}
.param thold = {ramp_s + 200u}

vsrc    src     0  pwl(0 0  {ramp_s} {vtop}  {thold} {vtop})
rsrc    src     vstore  10
cstore  vstore  0       10p

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
rrf     rf  0  50

vref    vrefsrc  0  {vref}
rref    vrefsrc  vref  10k

* RANGE is tied to VSS in range 0 and to VSTORE in range 1.
rlow    range  0       {10k + 1e12*range}
rhigh   range  vstore  {10k + 1e12*(1 - range)}

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
xip  rf vstore vcore en range vref 0  nunrect

* Core load
rcore   vcore  0  600k
ccore   vcore  0  1p

* Next stage on EN
xgaten  enload  en  0       0       sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xgatep  enload  en  vstore  vstore  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.tran {ramp_s/200} {thold} 0 {ramp_s/50}

.control
save v(vstore) v(en)
run
meas tran enable_max max v(en)
meas tran tpeak max_at v(en)
meas tran vpeak find v(vstore) at=$&tpeak
let vend = v(vstore)[length(v(vstore)) - 1]
echo "enable_max_v = $&enable_max"
echo "vstore_at_peak_v = $&vpeak"
echo "vstore_end_v = $&vend"
.endc
.end
