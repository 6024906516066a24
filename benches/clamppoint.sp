* ----------------------------------------------------------------------------
* clamppoint.sp  Limiter clamp point with a bench current into the storage
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Storage and feed
* ----------------------------------------------------------------------------
.param ifeed = {ishunt}

CSTORE  VSTORE  0  1n
IFEED   0  VSTORE  {ifeed}

* Reference voltage and range 0
VVREF   VREFSRC  0  {vref}
RVREF   VREFSRC  VREF  10k
RRANGE  RANGE    0     10k

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
xref  VSTORE 0 PBIAS NBIAS                               nunrect_reference
xmon  VSTORE 0 VREF RANGE PBIAS NBIAS EN ENB LIMTAP      nunrect_monitor
xlim  VSTORE 0 VREF LIMTAP                               nunrect_limiter
xsw   VSTORE VCORE ENB                                   nunrect_switch
CCORE VCORE  0  1p

.nodeset v(VSTORE)=1.8

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
save all @m.xlim.xmsh.msky130_fd_pr__nfet_01v8[id]
op
let vstore_dc = v(vstore)
let shunt_dc  = @m.xlim.xmsh.msky130_fd_pr__nfet_01v8[id]
let shunt_ua  = shunt_dc*1e6
echo "shunt_ua = $&shunt_ua"

* A solution off the clamp gives no figure.
let clamped = (vstore_dc gt 1.5) and (shunt_dc gt 0.5*@ifeed[dc])
if clamped
  echo "clamp_v = $&vstore_dc"
else
  echo "clamppoint: no clamp at the operating point"
  quit 1
end
.endc

.end
