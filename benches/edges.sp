* edges.sp  EN edges while the storage rises through a wake point
* ----------------------------------------------------------------------------
.include ../circuits/nunrect.spice

* ----------------------------------------------------------------------------
* Storage rail
* ----------------------------------------------------------------------------
* The source brings the rail up with RF off and holds it while the
* reference starts. With feed 0 it then rises at 100 V/s from 20 mV under
* the wake window to its top, as in the thresholds bench. With feed 1 it is
* released at 1.20 V and 2 uA charges the storage, as a weak harvest does,
* for 500 us. The core then draws more than 2 uA, so the storage falls
* again, and edges are counted only while VSTORE is above the sleep window.
.param rsel      = {range}
.param wake_lo   = {1.14 + 0.285*range}
.param wake_hi   = {1.26 + 0.315*range}
.param sleep_top = {1.05 + 0.2625*range}
.param weak      = {feed}
.param vstart    = {weak > 0.5 ? 1.20 : wake_lo - 0.02}
.param vstop     = {weak > 0.5 ? 1.20 : wake_hi}
.param tfree     = 60u
.param tend      = {weak > 0.5 ? tfree + 500u : tfree + (wake_hi - vstart)/100}

vsrc    src      0       pwl(0 0  10u {vstart}  {tfree} {vstart}  {tend} {vstop})
rsrc    src      srcout  1k
sfeed   srcout   vstore  hold  0  feedsw
vhold   hold     0       pwl(0 1  {tfree} 1  {tfree+1n} {1 - weak})
.model feedsw sw vt=0.5 vh=0.1 ron=1 roff=1e13
iharv   0        vstore  pwl(0 0  {tfree} 0  {tfree+1n} {2u*weak})
cstore  vstore   0       1n

.include common/ports.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
xhk     vstore  vcore  en  range  vref  0  nunrect_housekeeping

* Core load
rcore   vcore  0  600k
ccore   vcore  0  1p

* constants for the control section
BKTF    KTF     0       v = {tfree}
BKST    KST     0       v = {sleep_top}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Pulses of 0.1 us must be resolved, so the step is held to 20 ns with Gear
* integration. A step of 1 us steps over them.
.options method=gear
.tran 20n {tend} 0 20n

.control
save v(vstore) v(en) v(ktf) v(kst)
run
let tfree = v(ktf)[0]
meas tran en_start_v find v(en) at=$&tfree
if en_start_v > 0.1
  echo "EN is high when the count starts, so the run gives no figure"
  quit 1
end

* scripts/edges.tcl counts the edges in this trace
let sleep_top = v(kst)[0]
let counted = (time ge tfree) * (v(vstore) gt sleep_top)
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(en) v(vstore) counted
.endc
.end
