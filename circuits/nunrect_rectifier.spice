* ----------------------------------------------------------------------------
* nunrect_rectifier.spice  Threshold-compensated six-stage Dickson multiplier
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Doubler stage
* ----------------------------------------------------------------------------
* The D2 gate G2 follows P through CB and takes its DC level from G1 through
* RB, so D2 runs half a stage step less compensated than D1. Its reverse
* current at the trough of P is what limits Vb, so this is deliberate.
.subckt nunrect_stage RFIN HIN P HOUT G1 G2 BLO BHI VSS
XCP   P     RFIN   sky130_fd_pr__cap_mim_m3_1 w=20   l=20      ; 0.8 pF, bottom plate on RFIN
XD1   P     G1     HIN  BLO  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.2 nf=2
+     ad=2.03 as=4.06 pd=14.6 ps=29.2                             ; best conversion of l=0.2 to 0.5
XD2   HOUT  G2     P    BHI  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.2 nf=2
+     ad=2.03 as=4.06 pd=14.6 ps=29.2
XREP  G1    G1     HIN  BLO  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2
+     ad=0.12 as=0.12 pd=1.42 ps=1.42                            ; D1 replica, Vb about 0.45 V at 48 nA (tt)
XCBP  G1    HIN    sky130_fd_pr__cap_mim_m3_1 w=5    l=5       ; 50 fF
XCB   G2    P      sky130_fd_pr__cap_mim_m3_1 w=14   l=14      ; about 13x the D2 gate
XRB   G1    G2     VSS  sky130_fd_pr__res_high_po w=0.35 l=100     ; 100 kohm, RB*CB about 40 ns
.ends nunrect_stage

* ----------------------------------------------------------------------------
* Multiplier
* ----------------------------------------------------------------------------
.subckt nunrect_rectifier RFIN VSTORE VSS

* every stage in isolated p-wells, bodies on their own held nodes; G is the
* D1 gate (replica) and GT the D2 gate of each stage
X1    RFIN  VSS    P1   H1     G1  GT1   VSS  H1     VSS  nunrect_stage
X2    RFIN  H1     P2   H2     G2  GT2   H1   H2     VSS  nunrect_stage
X3    RFIN  H2     P3   H3     G3  GT3   H2   H3     VSS  nunrect_stage
X4    RFIN  H3     P4   H4     G4  GT4   H3   H4     VSS  nunrect_stage
X5    RFIN  H4     P5   H5     G5  GT5   H4   H5     VSS  nunrect_stage
X6    RFIN  H5     P6   VSTORE G6  GT6   H5   VSTORE VSS  nunrect_stage

* hold capacitors
* Half the pump's size. A stage passes about 14 fC a cycle at -10 dBm, so the
* ripple on a held node stays near 36 mV, and the efficiency moved by less
* than 0.1 point against 0.8 pF.
XCH1  H1    VSS    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCH2  H2    VSS    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCH3  H3    VSS    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCH4  H4    VSS    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCH5  H5    VSS    sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ----------------------------------------------------------------------------
* Auxiliary doubler and VAUX
* ----------------------------------------------------------------------------
* One doubler on VSTORE drives only the two top feeds. VAUX must clear
* the top replica (H5 plus Vb plus the feed's headroom). DA1's gate sits on
* VAUX, a full aux step of compensation, because nothing slower than the
* pump can bias it at RF start. With RF off VAUX falls below VSTORE and both
* diodes block.
XCPA  PA    RFIN   sky130_fd_pr__cap_mim_m3_1 w=20   l=20      ; 0.8 pF, as a main stage
XDA1  PA    VAUX   VSTORE VSTORE sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5
+     ad=4.06 as=4.06 pd=28.6 ps=28.6                            ; VAUX 0.35 V over VSTORE at -10 dBm
XDA2  VAUX  GA2    PA   VSTORE sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5
+     ad=4.06 as=4.06 pd=28.6 ps=28.6
XCBA  GA2   PA     sky130_fd_pr__cap_mim_m3_1 w=12   l=12
XRBA  VAUX  GA2    VSS  sky130_fd_pr__res_high_po w=0.35 l=200
XCHA  VAUX  VSS    sky130_fd_pr__cap_mim_m3_1 w=12   l=12

* ----------------------------------------------------------------------------
* Feed bias
* ----------------------------------------------------------------------------
* A weak-inversion beta multiplier on VSTORE (K=2, about 8 nA a branch) sets
* the feed current, so Vb follows each diode's own threshold rather than a
* fixed share of VSTORE. Pairs comparing VAUX with VSTORE steer that current
* into the feed mirrors only while RF holds VAUX above VSTORE. With RF off it
* is dumped to VSTORE, the feeds stop and the twelve diodes block.
XMP1  NBR   PBR    VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+     ad=0.58 as=0.58 pd=4.6 ps=4.6                              ; lvt runs it from 0.8 V
XMP2  PBR   PBR    VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+     ad=0.58 as=0.58 pd=4.6 ps=4.6
XMN1  NBR   NBR    VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2
+     ad=1.16 as=1.16 pd=8.6 ps=8.6                              ; deep weak inversion
XMN2A PBR   NBR    NR   VSS  sky130_fd_pr__nfet_01v8 w=4 l=2
+     ad=1.16 as=1.16 pd=8.6 ps=8.6
XMN2B PBR   NBR    NR   VSS  sky130_fd_pr__nfet_01v8 w=4 l=2
+     ad=1.16 as=1.16 pd=8.6 ps=8.6
XRBM1 NR    NR1    VSS  sky130_fd_pr__res_high_po w=0.35 l=800     ; 3 Mohm in all
XRBM2 NR1   NR2    VSS  sky130_fd_pr__res_high_po w=0.35 l=800
XRBM3 NR2   NR3    VSS  sky130_fd_pr__res_high_po w=0.35 l=800
XRBM4 NR3   VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=800

* start-up and feed boost
* ST rises with the storage through the capacitance of XMSU's drain and
* XMST's gate, and CST couples VAUX's rise at RF start onto it. XMST then
* pulls PBR down, so the PMOS pair drives NBR up from its dead state; it
* needs ST only a threshold above VSS, where a device feeding NBR itself
* would stop a threshold below ST (failure note 1.18). XMTB and XMTBS add to
* both detector tails until XMKL, once the loop runs, pulls ST down. The
* boost charges the D2 coupling capacitors of the top stages about three
* times faster than the steady feeds could.
XCST  ST    VAUX   sky130_fd_pr__cap_mim_m3_1 w=3    l=3       ; 20 fF against a few fF on ST
XMSU  ST    VSTORE VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+     ad=0.12 as=0.12 pd=1.42 ps=1.42                            ; from VSTORE, never VAUX
XMKL  ST    NBR    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMST  PBR    ST    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+     ad=0.12 as=0.12 pd=1.42 ps=1.42

* start from a low storage voltage
* From an empty storage the loop above cannot lift NBR in time: below about
* 0.8 V the PMOS pair passes picoamperes into the gates on NBR, and the
* chain charged an empty 100 pF uncompensated for the first 20 us at
* ss_cold (failure note 1.23). CKN couples VAUX's rise at RF start onto KN,
* and XKD passes it on to NBR only while NBR lies more than a threshold
* below KN. The loop therefore starts at the storage voltage that RF finds,
* and a loop that already runs is not kicked (a kick straight onto NBR cost
* 0.44 point of held efficiency at ss_cold). With RF off VAUX falls and
* takes KN below VSS, where XKD's junction to the substrate catches it.
* XSF5 and XSF6 feed the top gates from VAUX, driven by VAUX less VSTORE,
* before the mirrors run; with RF off VAUX falls below VSTORE and both stop.
XCKN  KN    VAUX   sky130_fd_pr__cap_mim_m3_1 w=10   l=10      ; 0.2 pF against the gates on NBR
XKD   KN    KN     NBR  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+     ad=0.12 as=0.12 pd=1.42 ps=1.42                            ; small, as XMST
XSF5  G5    VSTORE VAUX VAUX sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6                              ; 5.0 uA into 0.3 V at ss_cold; l=1 cost 0.1 point at tt
XSF6  G6    VSTORE VAUX VAUX sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6

* RF detector pairs
* The devices whose gate sits on VAUX are thick-oxide, because VAUX reaches
* 2.6 V at 0 dBm. With RF off VAUX sits 0.14 to 0.3 V below VSTORE and
* almost nothing reaches the mirrors. The VAUX pair's VSTORE side is four
* times wider, so at -14 dBm the 0.12 V that VAUX stands above VSTORE still
* steers most of its tail to the top feeds. The VSTORE pair's is 32 times
* wider: at -14 dBm it steers only about half of its tail to the lower
* feeds, whose draw is then a load on the storage that light load cannot
* afford, and at -10 dBm, with VAUX 0.35 V above VSTORE, all of it.
XMT   TAIL  NBR    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2
+     ad=0.58 as=0.58 pd=4.6 ps=4.6                              ; half a branch, 4 nA
XMTB  TAIL  ST     VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+     ad=0.58 as=0.58 pd=4.6 ps=4.6
XMGA  PBA   VAUX   TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMGB  VSTORE VSTORE TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
+     ad=1.16 as=1.16 pd=8.6 ps=8.6

XMTS  TAILS NBR    VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=2
+     ad=0.87 as=0.87 pd=6.6 ps=6.6                              ; 6 nA
XMTBS TAILS ST     VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+     ad=0.58 as=0.58 pd=4.6 ps=4.6
XMGAS PBS   VAUX   TAILS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1
+     ad=0.15 as=0.15 pd=1.6 ps=1.6
XMGBS VSTORE VSTORE TAILS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1
+     ad=4.64 as=4.64 pd=32.6 ps=32.6                            ; 32 times XMGAS

* feed mirrors
* The replicas of stages 1 to 4 sit below VSTORE and take their feed from it.
* Stages 5 and 6 need VAUX. The mirror diodes are long (l=8), so their gate
* lines sit far enough from the rail that the short feeds leak only about
* 1 nA each with RF off at 70 C, and the feeds' small gates let the lines
* settle within about 2 us of RF start.
XMPD  PBA   PBA    VAUX VAUX sky130_fd_pr__pfet_01v8_lvt w=1 l=8
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPS  PBS   PBS    VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8
+     ad=0.29 as=0.29 pd=2.6 ps=2.6

* feeds, about 45 nA below VSTORE and 25 nA from VAUX
* A few nA would do for Vb, but CB and the bypass capacitor must charge within
* a few microseconds of RF start.
XMF1  G1    PBS    VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMF2  G2    PBS    VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMF3  G3    PBS    VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMF4  G4    PBS    VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMF5  G5    PBA    VAUX VAUX sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6
XMF6  G6    PBA    VAUX VAUX sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+     ad=0.29 as=0.29 pd=2.6 ps=2.6

* ----------------------------------------------------------------------------
* Wells
* ----------------------------------------------------------------------------
* One deep n-well island a stage, tied to the stage's own output so that
* neither p-well is ever forward biased against it. The junctions of the
* islands come from the layout's extraction, which gives their capacitance
* but no junction diode, so their leakage is not simulated.
.ends nunrect_rectifier
