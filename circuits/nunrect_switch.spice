* ----------------------------------------------------------------------------
* nunrect_switch.spice  PMOS load switch from storage to core
* ----------------------------------------------------------------------------
.subckt nunrect_switch VSTORE VCORE ENB

* Eight fingers of 6 um
* At 0.15 um the off current of pfet_01v8 rises steeply with VSTORE (DIBL),
* so the gate is drawn at 0.17 um, which cuts the leakage about fiftyfold
* for 40% more on-resistance. About 7 mV drop at 10 uA with VSTORE = 1.0 V
* at ss_cold, and about 0.1 pF of gate for the monitor's buffer.
XMSW  VCORE  ENB  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8  w=48  l=0.17  nf=8  ad=6.96  as=8.7  pd=50.32  ps=62.9

* Wire-load estimate
* The cell has no VSS port, so the gate wire is tied to VSTORE instead.
CW1   ENB    VSTORE  3f
.ends nunrect_switch
