* ----------------------------------------------------------------------------
* nunrect_reference.spice  Beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------
.subckt nunrect_reference VSTORE VSS PBIAS NBIAS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* Unit devices of the bias interface, so PBIAS and NBIAS are the gates of
* w=1 l=4 devices carrying the core current. The PMOS unit is low-Vt because
* a regular pfet_01v8 needs about 1 V of Vsg at 20 nA in the slow, cold
* corner, and the reference must run from 0.95 V there (0.57 V for this one).
XMP1 PBIAS  PBIAS  VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 NBIAS  PBIAS  VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 NBIAS  NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Eight unit fingers at the same length as XMN1, so ln(8) sets the gate-source
* difference across every corner.
XMN2 PBIAS  NBIAS  SOURCE VSS    sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration, 3.6 Mohm in 32 legs of 111 um
* The total length sets 20 nA at tt and 27 C. Legs are kept short enough for a
* serpentine inside the core outline.
XR1   SOURCE R1     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR2   R1     R2     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR3   R2     R3     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR4   R3     R4     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR5   R4     R5     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR6   R5     R6     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR7   R6     R7     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR8   R7     R8     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR9   R8     R9     VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR10  R9     R10    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR11  R10    R11    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR12  R11    R12    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR13  R12    R13    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR14  R13    R14    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR15  R14    R15    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR16  R15    R16    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR17  R16    R17    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR18  R17    R18    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR19  R18    R19    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR20  R19    R20    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR21  R20    R21    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR22  R21    R22    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR23  R22    R23    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR24  R23    R24    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR25  R24    R25    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR26  R25    R26    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR27  R26    R27    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR28  R27    R28    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR29  R28    R29    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR30  R29    R30    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR31  R30    R31    VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR32  R31    VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=111

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* START compares a PBIAS copy (pull-up, about 1/100 of a unit) with an NBIAS
* copy (pull-down, about 1/23 of a unit). Below its working point the loop
* carries several times more current in its PBIAS side than in its NBIAS side,
* so START rises and XMK pulls PBIAS down. At the working point both sides
* carry the same current, START sits near VSS and only the pull-up current
* flows (0.15 to 0.37 nA). The pull-up is the unit's pfet type, so the ratio of
* the two copies stays at 3.9 to 4.3 across the corners, inside the 1 to 8
* window that the loop allows. A shorter pull-up stack latches the loop in
* strong inversion with the kick on.

* sense pull-up, 18 x w=0.42 l=8 in series
XMU1  UP1    PBIAS  VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2  UP2    PBIAS  UP1    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3  UP3    PBIAS  UP2    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU4  UP4    PBIAS  UP3    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU5  UP5    PBIAS  UP4    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU6  UP6    PBIAS  UP5    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU7  UP7    PBIAS  UP6    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU8  UP8    PBIAS  UP7    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU9  UP9    PBIAS  UP8    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU10 UP10   PBIAS  UP9    VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU11 UP11   PBIAS  UP10   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU12 UP12   PBIAS  UP11   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU13 UP13   PBIAS  UP12   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU14 UP14   PBIAS  UP13   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU15 UP15   PBIAS  UP14   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU16 UP16   PBIAS  UP15   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU17 UP17   PBIAS  UP16   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU18 START  PBIAS  UP17   VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense pull-down, 8 x w=0.42 l=8 in series
XMD1  START  NBIAS  DOWN1  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2  DOWN1  NBIAS  DOWN2  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3  DOWN2  NBIAS  DOWN3  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4  DOWN3  NBIAS  DOWN4  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD5  DOWN4  NBIAS  DOWN5  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD6  DOWN5  NBIAS  DOWN6  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD7  DOWN6  NBIAS  DOWN7  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD8  DOWN7  NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick
* XMK is short enough to pull PBIAS down at 0.95 V in the slow corner. The
* capacitor lifts START with the rail, because at the dead point the sense
* currents are only picoamperes and lose to junction leakage. Its bottom plate
* is on VSTORE.
XMK   PBIAS  START  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK   START  VSTORE sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
* Stack nodes are shared diffusion and carry no wire.
CWPBIAS  PBIAS  VSS 3f
CWNBIAS  NBIAS  VSS 3f
CWSOURCE SOURCE VSS 2f
CWSTART  START  VSS 2f

.ends nunrect_reference
