* ----------------------------------------------------------------------------
* nunrect_limiter.spice  Shunt limiter with tap-driven adaptive tail
* ----------------------------------------------------------------------------
.subckt nunrect_limiter VSTORE VSS VREF LIMTAP

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* Adaptive tail
* The tail takes no reference bias, so the clamp holds while the reference is
* still starting. LIMTAP is VSTORE/3, so this device runs in weak inversion and
* its current rises about a hundredfold from 1.2 V to 1.8 V: 7 nA at 1.2 V, and
* 0.34 to 1.7 uA at 1.8 V from ss_cold to ff_hot. A length of 1 um keeps the
* corner spread low.
XMT   TAIL   LIMTAP  VSS     VSS     sky130_fd_pr__nfet_01v8      w=2.5  l=1    ad=0.725  as=0.725  pd=5.58  ps=5.58

* Input pair
* Low-Vt devices keep TAIL above 0.12 V, which leaves the tail saturated.
XM1   D1     LIMTAP  TAIL    VSS     sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XM2   D2     VREF    TAIL    VSS     sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58

* Mirror loads
* The VREF side feeds the pull-down through a half-size copy, which halves
* the draw of that branch while VSTORE is below the clamp. The mirrors run
* in weak inversion and set most of the offset, so they are wide for matching
* and kept at l=0.3 for the output resistance.
XM3   D1     D1      VSTORE  VSTORE  sky130_fd_pr__pfet_01v8      w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2
XM4   D2     D2      VSTORE  VSTORE  sky130_fd_pr__pfet_01v8      w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2
XM5   D3     D2      VSTORE  VSTORE  sky130_fd_pr__pfet_01v8      w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=1
XM6   D3     D3      VSS     VSS     sky130_fd_pr__nfet_01v8      w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=1

* Output stage
* Short output devices hold the output resistance to a few Mohm, which puts
* the gate pole above the crossover at 1 nF and 200 uA. The gain that is left
* (about 50 at the clamp) holds 500 uA at 1.85 V.
XM7   GATE   D1      VSTORE  VSTORE  sky130_fd_pr__pfet_01v8      w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2
XM8   GATE   D3      VSS     VSS     sky130_fd_pr__nfet_01v8      w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
* Sinks 500 uA with 1.57 V on its gate at ss_cold, within the amplifier's
* swing at 1.84 V. The narrow gate (about 3 fF with its overlaps) keeps the
* output pole high.
XMSH  VSTORE GATE    VSS     VSS     sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Tap balance
* ----------------------------------------------------------------------------
* LIMTAP sits at 51/150 of the string, while the speed-up capacitors alone
* divide by 3 and the amplifier adds about 27 fF to VSS. This 54 fF from
* VSTORE brings the fast ratio to 0.34, so the clamp point does not rise on a
* fast charge. The bottom plate sits on VSTORE.
XCBAL VSTORE LIMTAP  sky130_fd_pr__cap_mim_m3_1  w=5.2  l=5.2

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
CW1   TAIL   VSS  2f
CW2   D1     VSS  2f
CW3   D2     VSS  2f
CW4   D3     VSS  2f
CW5   GATE   VSS  3f
.ends nunrect_limiter
