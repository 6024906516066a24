* ----------------------------------------------------------------------------
* nunrect_monitor.spice  Hysteretic storage monitor with range taps
* ----------------------------------------------------------------------------
.subckt nunrect_monitor VSTORE VSS VREF RANGE PBIAS NBIAS EN ENB LIMTAP

* ----------------------------------------------------------------------------
* Divider string
* ----------------------------------------------------------------------------
* One segment per tap interval, in units of 66.67 kohm (150 units, 10 Mohm).
* Each length is (N*66667 - 964)/994.9 um, so the 964 ohm of head and end
* of every instance is counted and the tap ratios hold for short segments.
* LIMTAP is at 51 units, not 50, to keep the limiter's mismatch spread below
* 1.95 V at 500 uA.
XR51  LIMTAP  VSS     VSS  sky130_fd_pr__res_high_po  w=0.35  l=3416.5
XR60  WAKE1   LIMTAP  VSS  sky130_fd_pr__res_high_po  w=0.35  l=602.1
XR72  SLEEP1  WAKE1   VSS  sky130_fd_pr__res_high_po  w=0.35  l=803.1
XR75  WAKE0   SLEEP1  VSS  sky130_fd_pr__res_high_po  w=0.35  l=200.06
XR90  SLEEP0  WAKE0   VSS  sky130_fd_pr__res_high_po  w=0.35  l=1004.2
XR150 VSTORE  SLEEP0  VSS  sky130_fd_pr__res_high_po  w=0.35  l=4019.5

* Speed-up capacitors
* Bottom plates (second terminal) sit on VSTORE and VSS, so their parasitic
* loads no tap.
XCTOP  LIMTAP  VSTORE  sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCBOT1 LIMTAP  VSS     sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCBOT2 LIMTAP  VSS     sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4

* ----------------------------------------------------------------------------
* Tap selection
* ----------------------------------------------------------------------------
* RANGE inverter
XMRN  RANGEB  RANGE  VSS     VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMRP  RANGEB  RANGE  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

* Wake tap while EN is low, sleep tap while EN is high
* Gates of 1 um keep the leakage from the idle tap low at 70 C.
XMW0N WAKE0   WAKESEL  SEL0  VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMW0P WAKE0   EN       SEL0  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMS0N SLEEP0  EN       SEL0  VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMS0P SLEEP0  WAKESEL  SEL0  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMW1N WAKE1   WAKESEL  SEL1  VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMW1P WAKE1   EN       SEL1  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMS1N SLEEP1  EN       SEL1  VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMS1P SLEEP1  WAKESEL  SEL1  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42

* Window chosen by RANGE
XMR0N SEL0    RANGEB  TAP  VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMR0P SEL0    RANGE   TAP  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMR1N SEL1    RANGE   TAP  VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMR1P SEL1    RANGEB  TAP  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42

* Tap lift
* As EN rises it lifts TAP by about 0.2 V through this capacitor, against
* some 20 mV that the tap gates take off TAP as they switch, so TAP stays
* above VREF until the sleep tap has taken over. Bottom plate on EN.
XCLIFT TAP    EN      sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* OUT is high (EN low) while TAP is below VREF.

* Tail, one unit of NBIAS (20 nA)
XMT   TAIL  NBIAS  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58

* First stage
* The pair is regular-Vt for a tail near 0.15 V. The low-Vt mirror needs
* about 0.45 V at ss_cold, which leaves the pair 0.25 V at VSTORE = 0.9 V.
* The mirror is large because it sets most of the offset, about 3.5 mV
* sigma at the tap with the string.
XM1   LOADT  TAP    TAIL    VSS     sky130_fd_pr__nfet_01v8      w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2   X      VREF   TAIL    VSS     sky130_fd_pr__nfet_01v8      w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM3   LOADT  LOADT  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XM4   X      LOADT  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Second stage
XM5   OUT    X      VSTORE  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM6   OUT    NBIAS  VSS     VSS     sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Output sink
* A second NBIAS unit sinks OUT while EN is high, so the buffer regenerates
* and EN reaches the rail within about 60 ns. Without it EN rested near the
* buffer's threshold, the tap gates switched with little drive, and the
* comparator turned back. The sleep point moves down by up to 4 mV.
XMK1  OUT    EN     SINK    VSS     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMK2  SINK   NBIAS  VSS     VSS     sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Start-up clamp
* While the reference starts, PBIAS is near VSS and this stack holds X low,
* so OUT stays high however NBIAS overshoots. Without it X rides up with
* VSTORE through the gate of XM5 and EN can latch high in the sleep-tap
* state. Once PBIAS runs, the stack draws at most about 2 nA from X (a tenth
* of a unit), and less near the trip point.
XMC1  CLAMP1  PBIAS  X       VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC2  CLAMP2  PBIAS  CLAMP1  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC3  CLAMP3  PBIAS  CLAMP2  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC4  CLAMP4  PBIAS  CLAMP3  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC5  CLAMP5  PBIAS  CLAMP4  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC6  CLAMP6  PBIAS  CLAMP5  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC7  CLAMP7  PBIAS  CLAMP6  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC8  CLAMP8  PBIAS  CLAMP7  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC9  CLAMP9  PBIAS  CLAMP8  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMC10 VSS     PBIAS  CLAMP9  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Hold current
* About 2 nA from PBIAS (ten units in series) is fed into LOADT while EN is
* low and dropped once EN rises. It gives the comparator about 7 mV of
* hysteresis at the tap.
XMH1  HOLD1   PBIAS  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH2  HOLD2   PBIAS  HOLD1   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH3  HOLD3   PBIAS  HOLD2   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH4  HOLD4   PBIAS  HOLD3   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH5  HOLD5   PBIAS  HOLD4   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH6  HOLD6   PBIAS  HOLD5   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH7  HOLD7   PBIAS  HOLD6   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH8  HOLD8   PBIAS  HOLD7   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH9  HOLD9   PBIAS  HOLD8   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMH10 HOLDS   PBIAS  HOLD9   VSTORE  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMHS  LOADT   EN     HOLDS   VSTORE  sky130_fd_pr__pfet_01v8      w=1  l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* Weak pull-up
* While the reference starts at ff_hot, OUT can sit near 0.6 VSTORE for a
* few microseconds, and an even inverter then lifts EN to about 0.3 V.
XMB1  EN   OUT  VSS     VSS     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMB2  EN   OUT  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42

* Local complement for the tap gates
* The tap gates get their own small inverter, so their two edges arrive
* together and their charge kicks on TAP partly cancel. ENB is slowed by the
* 0.1 pF gate of the load switch.
XMB3  WAKESEL  EN  VSS     VSS     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMB4  WAKESEL  EN  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* Switch driver
XMB5  ENB  EN  VSS     VSS     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMB6  ENB  EN  VSTORE  VSTORE  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94

* EN hold-down
* About 200 fF to VSS against a few fF of coupling to VSTORE, so EN stays
* under 0.1 V on a fast ramp before the pull-down has any gate drive.
XCEN  EN  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
CW1  TAP      VSS  3f
CW2  SEL0     VSS  2f
CW3  SEL1     VSS  2f
CW4  RANGEB   VSS  2f
CW5  TAIL     VSS  2f
CW6  LOADT    VSS  3f
CW7  X        VSS  2f
CW8  OUT      VSS  2f
CW9  EN       VSS  4f
CW10 ENB      VSS  3f
CW11 WAKESEL  VSS  2f
CW12 HOLDS    VSS  1f
CW13 WAKE0    VSS  2f
CW14 SLEEP0   VSS  2f
CW15 WAKE1    VSS  2f
CW16 SLEEP1   VSS  2f
CW17 SINK     VSS  1f
.ends nunrect_monitor
