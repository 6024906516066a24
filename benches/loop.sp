* ----------------------------------------------------------------------------
* loop.sp  Limiter loop gain at the clamp, broken at LIMTAP
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Storage and clamped current
* ----------------------------------------------------------------------------
* The bench source pushes ishunt into the storage, so the limiter clamps
* VSTORE near 1.8 V with the shunt carrying that current less the
* housekeeping draw.
CSTORE  VSTORE  0  {cstore}
IFEED   0  VSTORE  {ishunt}

* Reference voltage and range 0
VVREF   VREFSRC  0  {vref}
RVREF   VREFSRC  VREF  10k
RRANGE  RANGE    0     10k

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
xref  VSTORE 0 PBIAS NBIAS                               nunrect_reference
xmon  VSTORE 0 VREF RANGE PBIAS NBIAS EN ENB TAPMON      nunrect_monitor
xlim  VSTORE 0 VREF TAPLIM                               nunrect_limiter
xsw   VSTORE VCORE ENB                                   nunrect_switch

* Idle core
* The core gets its capacitance only, so that the bench current stays in
* the limiter's loop.
CCORE  VCORE  0  1p

* ----------------------------------------------------------------------------
* Loop break at LIMTAP
* ----------------------------------------------------------------------------
* The inductor closes the loop at DC and opens it for AC, where the
* capacitor drives the limiter's input alone. The monitor's tap is then
* loaded by its own string and capacitors only.
LBREAK  TAPMON  TAPLIM  1e9
CBREAK  TAPLIM  DRIVE   1e3
VDRIVE  DRIVE   0       dc 0 ac 1

.nodeset v(VSTORE)=1.8

.control
save all @m.xlim.xmsh.msky130_fd_pr__nfet_01v8[id]

* Operating point
op
let vstore_dc = v(vstore)
let shunt_dc = @m.xlim.xmsh.msky130_fd_pr__nfet_01v8[id]
echo "vstore_v = $&vstore_dc"
let shunt_ua = shunt_dc*1e6
echo "shunt_ua = $&shunt_ua"

* The figure is judged only at a real clamp: VSTORE near 1.8 V with the
* shunt conducting. Otherwise a search that cannot succeed voids the run.
let clamped = (vstore_dc gt 1.7) and (vstore_dc lt 1.95) and (shunt_dc gt 0.1*@ifeed[dc])
set clamp_ok = $&clamped

* Loop gain
ac dec 20 1e-3 1e9
let loopgain = -v(tapmon)/v(taplim)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
if $clamp_ok
  meas ac f_first when gain_db=0 fall=1
  meas ac f_last when gain_db=0 fall=last
  meas ac phase_first find phase_deg when gain_db=0 fall=1
  meas ac phase_last find phase_deg when gain_db=0 fall=last
  let margin = 180 + phase_first
  if phase_last lt phase_first
    let margin = 180 + phase_last
  end
  let unity_khz = f_first/1e3
  echo "unity_khz = $&unity_khz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop: no clamp at the operating point"
  meas ac unreachable when gain_db=1e6
  echo "phase_margin_deg = $&unreachable"
end
.endc

.end
