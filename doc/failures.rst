=========================
Nunrect design failures
=========================

Each entry gives what failed, its cause and the fix that is now in the
circuit or bench. Figures are from ``signoff sim`` or scratch ngspice runs on
the schematic at the typical corner unless a corner is named.

1. Multiplier
=============

1.1 Top stage starved of compensation
-------------------------------------
With every feed on VAUX, the auxiliary doubler could not hold VAUX more than
about 0.1 V above VSTORE once six feeds drew from it. The top replica's gate
(H5 plus Vb) then sat above VAUX, H5 was pumped above VSTORE and stage 6
stayed uncompensated, which left 6% efficiency. Two and three small
auxiliary stages in series did no better, because their uncompensated diodes
pass almost nothing at the -14 dBm amplitude. The replicas of stages 1 to 4
now take their feeds from VSTORE through a second gated mirror, only stages 5
and 6 draw on VAUX (16 nA each), and the auxiliary doubler has diodes and a
pump capacitor as large as a main stage's. At -10 dBm and 1.2 V this raised
the multiplier's output from 11.2 to 12.9 uA in a scratch run, and at
-14 dBm and 1.5 V from 0.3 to 1.2 uA. At -14 dBm and tt the top stage is
still the least compensated, and at ss_cold with 1.0 to 1.2 V held stage 4,
fed from VSTORE, is starved instead (stages bench, signoff/pending).

1.2 Compensation too slow to start
----------------------------------
Feeds of 2 nA into 0.1 pF bypass capacitors, with the D2 coupling capacitor
loading each replica node through its DC feed, needed tens of microseconds
to build Vb. The feeds are now 48 nA and the bypass capacitors 50 fF, and the
held benches settle for 7 us before they measure.

1.3 Bias loop with a dead state that turned the feeds fully on
--------------------------------------------------------------
A beta multiplier supplied from VAUX through a series switch had an operating
point with its PMOS gate node near ground and no current, which drove every
feed hard and pulled VAUX down to VSTORE. The bias now comes from a beta
multiplier on VSTORE, and pairs comparing VAUX with VSTORE steer its current
into the feed mirrors only while RF is present.

1.4 Deep n-well tied to VSTORE was forward biased at RF start
-------------------------------------------------------------
While stage 6 was still uncompensated, H5 rose above VSTORE and the p-well of
stage 6 forward biased its well junction. Each stage's deep n-well island is
now tied to that stage's own output node.

1.5 Deep n-well diode models stopped the transient
--------------------------------------------------
With area and perimeter in um2 and um, the kit's pw2dn and ps2dn models gave
currents quantised in steps of 7.6 uA and ngspice stopped with "timestep too
small". These parasitic models take m2 and m whatever the scale option, and
the schematic now gives them so.

1.6 D2 gate coupling too weak for wide diodes
---------------------------------------------
A 0.17 pF coupling capacitor against the gate of a w=20 diode passed only 63%
of the pumped swing and the multiplier delivered nothing at 1.2 V. The
coupling capacitor is now 0.4 pF, about 13 times the gate of the w=14, l=0.2
diodes.

1.7 Bias PMOS too high in threshold for a low rail
--------------------------------------------------
A pfet_01v8 of w=1 l=4 needs about 0.87 V of source-gate voltage at 8 nA, so
the rectifier's beta multiplier could not run below about 1 V. Its PMOS and
all feed mirrors are pfet_01v8_lvt, which need about 0.3 V.

1.8 Start-up device winning at 70 C
-----------------------------------
The rectifier's beta multiplier was started by the off-current of a w=2
l=0.15 pfet pulling its kick node up. At ff_hot that current beat the kill
device, the kick stayed on and fed the loop continuously. The pull-up is now
w=0.42 l=0.5 and the kill device w=1 l=0.5, and the kick node sits at 10 uV
once the loop runs at tt, ss and ff (operating point, scratch run).

1.9 Draw with RF off at the fast, hot corner
--------------------------------------------
With RF off the rectifier drew 138 to 179 nA at ff_hot, over the 100 nA
budget. Two causes were found in an operating point at ff, 70 C and 1.5 V:
the bias currents grow about 1.6 times from tt, and the off-current of the
lvt feed PMOS (about 3 nA each) biases the replicas to Vb of 0.23 to 0.27 V,
so the first stage's diodes pass 49 nA. The beta multiplier now runs at 8 nA
a branch, the detector pairs at 4 nA, and the feeds take their current from
larger mirror ratios. The same operating point now draws 100 nA, so the row
still has no margin at ff_hot (see signoff/pending).

1.10 Rectifier bias dead after a slow rise
------------------------------------------
With the weakened start-up pull-up, the rectifier's beta multiplier did not
start when the wake bench raised the storage by a ramp. The compensation
then never came up and EN rose 7.2 us after RF start at tt. The kick now
comes from VAUX, which rises by about 1 V when RF starts: a 20 fF capacitor
couples that rise onto the kick node. EN now rises 1.65 to 2.50 us after RF
start across the corners.

1.11 Feeds of stages 1 to 4 took 5 us to turn on
-------------------------------------------------
In a scratch run of the match and multiplier (VSTORE held at 1.2 V,
-10 dBm, tt) the feed of stage 1 passed 2 nA at 1.7 us and reached 42 nA
only after 5 us. Its mirror line carried 26 um2 of gate (four w=6 l=1
feeds) and was driven by the 4 nA of its detector pair. The feeds are now
w=1 l=2, the mirror diodes w=1 l=8, and the pair carries 6 nA, so the
line carries a sixth of the gate and the feed reaches 45 nA within 3 us.

1.12 Chain conducting with RF off at 1.95 V
-------------------------------------------
With RF off at ff_hot and 1.95 V the multiplier drew 120.6 nA, 61 nA of it
through the diodes of stage 1 (operating point, scratch run). The lvt
feeds leaked 2 to 4 nA each at a gate-source voltage of 1 mV, which biased
every replica to about 0.27 V, and the twelve diodes then conducted from
VSTORE to VSS. Long mirror diodes hold the lines further from the rail,
the narrow feeds leak a sixth as much, and the detector's VSTORE side is
four times wider than its VAUX side, so with VAUX 0.14 to 0.3 V below
VSTORE almost no current reaches the mirrors. The same point now draws
80 nA. The deep n-well junction diodes carry none of it: the same run
without them drew 120.60 nA against 120.61 nA.

1.13 Gate kills released too late
---------------------------------
A pull-down from each D1 gate to its anode, driven by an RF-off signal
taken from the VSTORE feed line, held the gates at their anodes for 3.7 us
after RF start at tt, because that line itself rose slowly. Lvt feeds at
l=0.5, tried for speed, leaked 44 nA each with RF off. Both were dropped.

1.14 D2 bodies on the input held node
-------------------------------------
With the body of each D2 on its stage's input held node (one p-well a
stage) the reverse conduction fell and the efficiency at ss_cold rose
from 12.5% to 13.5%, but the body effect cost D2 its forward drive, and tt
fell from 16.0% to 14.6% and ff_hot to 12.4% (held scratch runs, 7.1 us).
The bodies stay on the output held node.

1.15 Single detector tail starved the lower feeds
-------------------------------------------------
A single tail shared by both pairs, with the pair in its own p-well to
spare its gate the 2.6 V of VAUX, lifted the common source above the
VSTORE mirror line, and the feeds of stages 1 to 4 fell to 1 nA. The two
pairs keep their own tails, and the four devices with a gate on VAUX or on
VSTORE are thick-oxide nfet_g5v0d10v5 instead.

1.16 Top feeds too weak
-----------------------
With the VAUX feeds at w=1 l=4 (about 12 nA) the top stages lacked Vb and
the efficiency fell to 12.1% at ff_hot against 13.9% at w=1 l=2 (held
scratch runs). Stage 4 fed from VAUX as well took VAUX down by about
0.1 V, starved stage 6 and cost 1.3 points at tt, so stage 4 stays on
VSTORE.

1.17 Slow settle after RF start
-------------------------------
Each RF bench spent most of its run letting the D2 coupling capacitors of
stages 5 and 6 charge from their feeds. The start-up node ST, lifted by
VAUX at RF start, now also drives a boost device beside each detector
tail for about 2 us. Without the boost the efficiency at ss_cold was
still rising by 1.2 points a microsecond 7 us after RF start. With it the
efficiency at every corner lies within 0.1 point of its final value from
9.5 us on (held scratch runs at 40 ps to 16 us), and the step of 20 ps is needed at every corner: at 40 ps the held
scratch run read 0.22 point high at tt, 0.11 at ss_cold and 0.10 at
ff_hot.

1.18 Bias dead at RF start after a ramped preset
------------------------------------------------
On the wake bench (storage ramped to 1.19 V in 5 us with RF off, then
-10 dBm into 10 pF) EN never rose at tt on the extracted core, and a
diagnostic transient showed why: the start-up device fed NBR from VSTORE
with its gate on ST, so it could lift NBR only to a threshold below ST.
ST, lifted by capacitance alone, sat near 0.55 V, NBR stopped at 0.22 V
against its 0.45 V running level, and the beta multiplier was still not
running 9 us after RF start. ST therefore stayed high, the tail boosts
stayed on, Vb of stage 1 rose to 0.54 V, and the storage fell to 0.99 V
(0.72 V on the schematic) with the upper feeds out of headroom. A wider
start-up device, a larger coupling capacitor on ST and a leakier pull-up
did not change it (scratch runs, tt, schematic). The start-up device now
pulls PBR down to VSS, which needs ST only a threshold above VSS: NBR runs
at 0.40 V before RF starts, and EN rises 1.43, 1.92 and 2.79 us after RF
start at ff_hot, tt and ss_cold (signoff sim signoff/nunrect.toml wake,
extracted, 40 ps). Efficiency at ss_cold and the draw with RF off did not
move (14.74% at 915 MHz, 75.25 nA at ff_hot and 1.95 V).

1.19 Light load starved by the lower feeds
------------------------------------------
At ss_cold the light bench read 1.421 V against the 1.5 V of output_light
(whole run, extracted, 40 ps). The feeds of stages 1 to 4 drew about 45 nA
each from the storage, a load that the multiplier, with its top three
stages nearly uncompensated at -14 dBm, could not carry above 1.5 V. Halving
the feeds' current raised the net current at 1.5 V from +8 to +256 nA but
cost 1.3 points of efficiency at ff_hot. The VSTORE side of the lower
feeds' detector pair is now 32 times as wide as its VAUX side (it was four
times): at -14 dBm, with VAUX 0.12 V above VSTORE, it steers about half of
its tail to the feeds, and at -10 dBm all of it. The bench also read low
because it drew a straight line from 1.4 to 1.6 V across a current that
falls faster above 1.5 V; it now holds 1.5 V as well. output_light reads
1.536 V at ss_cold, and efficiency_915 14.20% there and 13.71% at ff_hot
(signoff sim, extracted, 40 ps). The attempts are in the attempts record
of output_light.

1.20 Held efficiency still drifting after 9 us
----------------------------------------------
The note on the slow settle (1.17) no longer holds on the present circuit.
Held runs of the eff point (915 MHz, -10 dBm, 1.2 V held, range 1, the
multiplier extracted, the bench's deck with a longer settle, one run a
corner) read the efficiency over the 200 periods that end at each
microsecond after RF start. At 40 ps it read 15.26% at 9 us, 15.11% at
13 us and 15.10% at 16 us at tt; 14.20%, 13.72% and 13.64% at ss_cold
(after a peak of 14.35% at 8 us); and 13.68%, 13.64% and 13.63% at ff_hot.
The bench's 9 us settle therefore overstated efficiency_915 by 0.56 point
at ss_cold. At 20 ps and 13 us the same runs read 15.07%, 13.58% and
13.53%, so 40 ps is also not converged at ss_cold and ff_hot (0.14 and
0.11 point).

Cause, from the same runs at tt with the feeds and held nodes probed: the
feeds of stages 5 and 6 run out of headroom under VAUX. G6 settles 6 to
15 mV below VAUX, so its feed works in triode and stage 6's Vb is VAUX
less H5 (0.38 V, against 0.46 V in stage 1). After its start overshoot
VAUX falls slowly (1.59 V at 2 us, 1.43 V at 11 us); as stage 6 loses
compensation H5 rises (1.01 V to 1.04 V), which takes more from its Vb.
The housekeeping draw stays at 0.21 uA throughout, so the drift is the
multiplier's. Three changes to single parts were tried at tt, at 80 ps unless named: a
6 by 6 um VAUX hold capacitor settled VAUX in about 6 us, but the
efficiency still fell 0.2 point from 7 to 12 us; DA1's gate on VSTORE in
place of VAUX left VAUX at 1.43 V; and without the ST boost (at 40 ps)
the efficiency at 10 us moved by 0.05 point and drifted as before. As a diagnostic, the two top feeds and their mirror were put on
an ideal 1.9 V source: at 14 us the efficiency read 15.63% at tt and
15.89% at ss_cold, against 15.03% and 13.61% on the circuit at the same
step (80 ps), so the starved top stages cost about 0.6 point at tt and
2.3 points at ss_cold. At ss_cold the efficiency then still rose slowly
at 14 us, so the lower feeds on VSTORE may hold a slow mode of their own
(not probed). A second doubler stacked on VAUX for the top feeds and
their mirror (0.2 pF pump, w=2 l=0.5 low-Vt diodes, DA2's bootstrapped
gate copied, scratch runs at 80 ps) held its output at only 1.43 V at tt
and 1.46 V at ss_cold after 14 us, no higher than VAUX, and the efficiency
fell to 14.69% and 13.40%: as in note 1.1, a small stage passes too little
at this amplitude to lift a node.

Fix in the benches: eff and the drawn core's charge bench settle for 13 us,
from which the held efficiency moved 0.08 point or less to 16 us at every
corner. Not yet fixed in the circuit: the top feeds need a node with
headroom of their own; until then the RF benches are neither settled nor
stepped as finely as a converged figure needs within the time of
continuous integration (pending items step and ci_time).

Further attempts, none adopted. Each was a scratch run of the same held
point to 16 us at 40 ps with the solver tolerance of note 1.21 (1e-4),
the extracted netlist's device lines edited; on the unchanged circuit
these runs read 15.00% at tt and 13.58% at ss_cold after 13 us, and
13.46% at ss_cold after 16 us, still falling.

- The diagnostic supply, probed every microsecond (default tolerance):
  with nothing but VAUX still moving, the efficiency at tt peaked at
  15.81% at 6 us and fell to 15.40% at 16 us while VAUX, no longer
  loaded by the top feeds, crept from 1.55 to 1.69 V. DA1's gate sits on
  VAUX, so a higher VAUX makes the auxiliary doubler conduct more in
  reverse. At ss_cold VAUX crept from 1.22 V at 1 us to 1.45 V at 16 us,
  and PBS fell with it from 0.81 to 0.66 V through the lower detector
  pair, while the efficiency rose from 15.10% at 6 us to 16.29%.
- A second full-size doubler stacked on VAUX (0.8 pF pump, w=4 l=0.5
  low-Vt diodes, gates as DA1 and DA2) for the top feeds, their mirror,
  both detector pairs and CST: its output stood at 1.98 V 3 us after RF
  start at ss_cold but fell all run, to 1.54 V at 16 us (1.51 V at tt),
  so in steady state it gives no more headroom than VAUX. The efficiency
  was 6.5% at 4 us at ss_cold (the lower stages start later behind the
  extra pump) and 15.62% at 16 us; 15.34% at tt; at ff_hot 14.16% at 4 us
  falling to 13.89%.
- The same with shorter mirror diodes (w=0.42 l=3.4, about half the gate
  area on each mirror line): 15.71% at ss_cold at 12 us, then falling to
  15.25% at 16 us; at ff_hot the stacked output rose to 2.10 V and the
  efficiency fell from 13.83% at 3 us to 12.76%. With low-Vt tail boosts
  as well, ss_cold peaked at 15.48% at 9 us and fell to 14.04%.
- Top feeds at l=8 (a quarter of their current): VAUX stood at 1.8 V,
  but the top gates charged so slowly that the efficiency read 11.8% (tt)
  and 7.8% (ss_cold) at 16 us, still rising.
- Top feeds at l=4 (half their current): flat at tt from 10 to 16 us
  (15.20% to 15.195%), but still rising at ss_cold (14.99% at 16 us) and
  only 11.91% at ff_hot, where VAUX stood at 1.70 V. With a low-Vt w=4
  boost on the top mirror's tail as well, ss_cold peaked at 14.70% at
  14 us and fell to 14.53%.

So the one auxiliary doubler settles at about VSTORE plus 0.25 V at
ss_cold under any load of the top feeds that charges their gates in a few
microseconds, a second doubler stacked on it settles no higher, and where
VAUX does stand higher the auxiliary doubler's own reverse conduction
costs efficiency. Stage 6 needs a compensation that does not draw from a
node above VSTORE (for example a top stage of PMOS diodes biased from
below); that is a change of the stage and its layout, not drawn yet.

Attempts on the top stage itself, none adopted. Each was a scratch run of
the same held point (40 ps, 1e-4), the extracted netlist's device lines of
the stage edited or replaced by schematic devices, read every microsecond
to 16 us unless named.

- A top stage of PMOS diodes (pfet_01v8, w=28 in four fingers, l=0.15, the
  n-well on VSTORE). D2's gate sat on a replica hung from VSTORE, D1's gate
  followed P6 through CB with its level from the replica through RB, and
  the replica's current was sunk to VSS through a detector pair of its
  own. At 4 nA the efficiency read 5.6 to 9.5% at the three corners after
  16 us, with the gates still falling and H5 above VSTORE. At 16 nA with a
  low-Vt start boost it read 13.90% at tt, flat from 9 us, and 13.46% at
  ss_cold at 10 us, still rising. At RF start the rise of P6's level lifts
  both gates above VSTORE through CB, and the sink pulls them back by only
  tens of mV a microsecond.
- Self-compensated top stages, with D1's gate on the stage's own output as
  in the auxiliary doubler and no replica or feed: stage 6 on VSTORE with
  stage 5 on H5 (0.5% at tt after 8 us) or on VSTORE (1.2%). H3 to H5 sat
  at VSTORE and the top stages stayed off, because a bias taken from the
  stage's own step is zero while the step is zero.
- Every D2 coupling capacitor at 10 by 10 um (0.2 pF) and at 7 by 7 um
  (0.1 pF), against 14 by 14 um. The efficiency settled sooner (at 10 um
  it moved 0.01 point from 13 to 16 us at ss_cold) but lower: 14.61% and
  13.86% at tt, 13.21% and 12.85% at ss_cold at 16 us, against 15.00% and
  13.46% on the circuit.
- Top feeds at l=4 with the coupling capacitors of stages 5 and 6 at 7 um,
  and at l=3 with them at 10 um. At ss_cold the efficiency peaked at
  15.16% and 15.12% at 10 to 11 us and then fell, to 14.44% and 13.85% at
  16 us, as H5 rose; ff_hot read 10.91% and 12.15% (13.66% on the circuit).
- At light load (ss_cold, -14 dBm, 1.5 V held from RF start, no core
  load) the net charge current was still rising at 16 us on the circuit
  (+432 nA) and on the last two variants (+397 and +429 nA), while H3 and
  H4 swung by about 0.2 V over some 10 us. The bias has a slow mode at
  light load of its own, so output_light is not converged in its settle
  on any of these circuits.

1.21 Solver tolerance coarser than the slow bias
------------------------------------------------
The held benches integrate bias nodes that move on nA differences between
feed and replica currents of a chain that carries several uA. At ngspice's
default relative tolerance (1e-3) the nonlinear solve at each time point
leaves errors that the slow nodes accumulate. The eff point at ss_cold
(915 MHz, -10 dBm, 1.2 V held, extracted, 40 ps, 13 us, scratch runs of
the bench's deck) read 13.73% at 1e-3, 13.57% at 1e-4 and 13.59% at 1e-5,
in 347, 373 and 1205 s of CPU time. At 1e-4 it read 15.00% at tt and
13.66% at ff_hot (15.11% and 13.68% at 1e-3). A tighter truncation
tolerance (trtol 1 in place of 7) changed nothing at 40 ps, where the
step stays at its maximum, and read 14.25% at 80 ps. The light bench at
ss_cold moved most: at 1e-4 its holds read +248 nA at 1.4 V and -26 nA at
1.5 V at 40 ps (a crossing near 1.49 V) and +70 nA at 1.5 V and -131 nA at
1.6 V at 20 ps (near 1.535 V), against 1.523 V from the whole run at
1e-3. Fix: every RF deck solves at a relative tolerance of 1e-4
(``common/rf.inc``) except the surge bench, whose peak moved 0.9 mV or
less at 1e-4 for three times the run time, and the convergence record is taken at that
tolerance (Nunrect benches, section 5).

1.22 Auxiliary doubler held down by its own second diode
--------------------------------------------------------
Not fixed yet. Scratch runs of the match and the extracted multiplier
alone (``signoff extract`` netlist with device lines edited, VSTORE held,
no housekeeping load, 40 ps, 1e-4, 200-period windows ending on each
microsecond to 16 or 20 us) show where the slow settle and the starved top
feed come from. On the present circuit at -10 dBm and 1.2 V the
efficiency read 15.25% at tt, 13.67% at ss_cold and 14.02% at ff_hot at
16 us, and VAUX stood 5 to 15 mV above G6 at tt and ss_cold. At -14 dBm
and 1.5 V the chain gave 1.54 uA at tt and 0.68 uA at ss_cold, still
rising.

- ST, the start-up boost node, decays over the whole run at ss_cold (0.33 V
  at 1 us, 0.08 V at 16 us), because XMKL (nfet_01v8, w=1 l=0.5, gate on
  NBR at 0.40 V) is in deep weak inversion there. The tail boosts therefore
  fade over some 15 us and the feeds move with them. A low-Vt XMKL (w=2)
  pulls ST to VSS within 1 us at every corner.
- DA2's gate GA2 follows PA through CBA and takes its level from VAUX
  through RBA, so DA2 conducts with about half the RF swing of gate drive,
  like an uncompensated diode. An ideal VAUX at VSTORE plus 0.35 V settled
  every tested point within 2 us and gave 15.88% at tt and 16.37% at
  ss_cold, and 2.55 and 2.87 uA at -14 dBm and 1.5 V.
- With RBA replaced by a diode-connected nfet_01v8_lvt (w=0.42 l=1) from
  VAUX to GA2, GA2's trough is clamped near VAUX and its peak stands about
  the RF swing above it. VAUX rose by about 0.15 V: 15.85% at tt and
  16.40% at ss_cold at 16 us, 2.43 and 2.75 uA at -14 dBm and 1.5 V, and
  the smallest stage step at ss_cold there 0.235 V. VAUX less G6 at
  ss_cold read 0.076 V at 1.2 V, 0.052 V at 1.0 V and 0.25 V at 1.8 V
  held (-10 dBm), and 0.031 V at 1.5 V and 0.079 V at 1.8 V (-14 dBm),
  still under the 0.1 V aimed at. At ff_hot the clamp charges GA2 a little
  every cycle and nothing discharges it, so GA2 climbed from 0.03 to
  0.07 V above VAUX over 16 us (0.19 V at 20 us with a clamp of w=1
  l=0.15), VAUX rose with it, DA1 and DA2 conducted more in reverse and
  the efficiency fell from 13.52% at 6 us to 12.57% at 16 us and 12.01% at
  20 us, still falling.
- Not adopted with the clamp: a 1.0 or 1.86 Mohm res_high_po from GA2 to
  VAUX beside it (the bootstrap was lost, 11.1 and 12.4% at ss_cold); two
  or three diodes from GA2 down to VAUX (no change at ff_hot); a pfet_01v8
  from VAUX to VSTORE with its gate on VSTORE as a limit (12.34% at ff_hot
  at 20 us); DA1 and DA2 at w=2 or DA1 alone at w=2 (16.58 and 16.49% at
  ss_cold, 13.29 and 13.45% at ff_hot, falling); the top feeds at half
  current (11.56% at ff_hot); DA1's gate on VSTORE (VAUX fell to 1.46 V
  and the efficiency to 14.26% at ss_cold); DA1's gate at the middle of a
  two-diode string from VAUX to VSTORE (15.79% at ss_cold); and other
  ratios of that string, in which the auxiliary doubler pulled PA's level
  down, the input amplitude fell from 0.45 to 0.28 V and the efficiency
  collapsed to 0 to 4% within 10 us at tt, ss_cold and ff_hot.
- With the clamp, DA2 at w=2 and CBA at 5 by 5 um, a sink of a few nA from
  GA2 to VSS (nfet_01v8 w=1 l=2 on NBR) gave GA2 a defined discharge. GA2
  settled within 8 us at every corner, but only 0.01 to 0.05 V above VAUX,
  and VAUX fell to about 1.41 V: 12.37% at ss_cold, 13.69% at tt and
  13.50% at ff_hot at 20 us, and 0.22 uA at -14 dBm and 1.5 V at ss_cold.

The next change to try is therefore a bootstrapped DA2 whose
gate level is set, not ratcheted: it must follow VAUX down within a
microsecond while keeping most of the RF swing, and VAUX must be held to a
fixed step above VSTORE at ff_hot and at 0 dBm, where GA2's peak would
otherwise stress DA2's gate against its body on VSTORE.

After the start fix of note 1.23 one more change aimed at the settle was
tried the same way (scratch, 40 ps, to 16 us, -10 dBm and 1.2 V held): a
low-Vt XMKL (w=2 l=0.5), which pulls ST to VSS within 1 us. At ss_cold the
efficiency still peaked at 14.61% at 9 us and fell to 13.73% at 16 us
(14.46% and 13.66% without it); tt came within 0.1 point of its 16 us
figure (15.13%) from 9 us, and ff_hot fell slowly from 14.40% at 3 us to
14.28%. Not adopted: ST's decay is not the slow mode at ss_cold.

1.23 Compensation dead for the first 20 us from an empty storage
----------------------------------------------------------------
From an empty 100 pF at -10 dBm (whole IP, range 0, core load, multiplier
extracted, 50 ps) VSTORE took 20.2 us to pass 0.3 V at ss_cold and EN
rose at 35.8 us (Nunrect benches, section 3). Cause: the feed bias is a
beta multiplier on VSTORE. Below about 0.8 V its PMOS pair passes
picoamperes into the gates on NBR, so NBR stayed near 0.02 V and the chain
ran uncompensated until the storage could carry the bias. The attempts
below were scratch runs of the match and the extracted multiplier, with
device lines added to the extracted netlist: the storage ramped from 0 to
0.3 V in 2 us with RF off, -10 dBm from 1 us later, and the mean current
into the storage from 0.5 to 5 us after RF start (40 ps). On the circuit
before the fix they read 1.91 uA at ss_cold, 4.07 uA at tt and 9.13 uA at
ff_hot.

- As a diagnostic, ideal 12 nA sources into all six D1 gates from RF start
  gave 19.5 uA at ss_cold, and EN rose 11.6 us after RF start from an
  empty 100 pF. Into the two top gates alone they gave 0.79 uA, and into
  the four lower gates alone 0.42 uA (schematic, 0.1 V held). Every stage
  must be compensated at once.
- A small diode (nfet_01v8_lvt, w=0.42 l=0.5) from each pump node to its
  own D1 gate, so that the RF swing lifts the gate at start: 4.05 uA at
  ss_cold, with G1 at only 0.19 to 0.26 V, because the swing at RF start
  is small. Not adopted: it needs a device in every stage's island and did
  less than the next two.
- A 0.2 pF MIM (10 by 10 um) from VAUX to NBR, which couples VAUX's rise at RF start onto
  NBR: NBR rose to 0.39 to 0.46 V and the loop ran. 3.55 uA at ss_cold,
  4.90 uA at tt and 9.89 uA at ff_hot.
- That MIM with two pfet_01v8_lvt (w=1 l=1) feeding G5 and G6 from VAUX,
  their gates on VSTORE, and a low-Vt nfet that pulled PBS down while ST
  was high: 5.85, 7.33 and 9.73 uA, and EN from an empty 100 pF at
  ss_cold at 21.0 us (0.3 V at 5.4 us). The PBS pull-down added 1.05 nA
  to the RF-off draw at ff_hot and 1.95 V, and output_light at ss_cold
  read 1.349 V (the 1.4 V hold at -88 nA): it turns the lower feeds on
  from the storage while ST decays, which light load cannot afford (note
  1.19). Without the pull-down the three currents were 5.85, 7.28 and
  9.12 uA.
- The pump-node diodes added to the last circuit: 7.26 uA at ss_cold. Not
  adopted, for the islands.
- The MIM and the top start feeds without the pull-down, drawn in the core:
  EN from an empty 100 pF rose at 21.1 us (ss_cold), 16.3 us (tt) and
  14.2 us (ff_hot) (``signoff sim benches/offline.toml empty``, 50 ps,
  40 us), but the held efficiency at -10 dBm and 1.2 V fell to 13.13% at
  ss_cold and 14.87% at tt (eff bench, 13 us settle, 40 ps), against 13.57%
  and 15.00% in the whole run before, and output_light at ss_cold read
  1.402 V against 1.490 V. The held benches start with the bias already
  running, and the kick lifts NBR above a running loop's level as VAUX
  rises from below VSTORE at RF start; the gated kick below, which leaves
  a running loop alone, gave the efficiency back (NBR was not probed in
  these runs).
- A gated kick (the MIM onto a node KN, and a low-Vt diode from KN to NBR
  that conducts only while NBR lies a threshold below KN), with the top
  start feeds: 5.81 uA into 0.3 V at ss_cold, 7.24 uA at tt and 8.14 uA at
  ff_hot; held efficiency 13.55% at ss_cold and 14.86% at tt, output_light
  at ss_cold 1.490 V. Without the top start feeds the gated kick gave only
  2.06 uA at ss_cold (14.99% at tt), and with the start feeds at l=4
  4.34 uA (14.97% at tt).

On the drawn core (the early bench, the eff bench at tt, 13 us settle, and
the clamp bench at ff_hot, 40 ps) the start feeds at l=1, 2 and 4 gave
5.81, 5.04 and 4.25 uA into 0.3 V at ss_cold, 14.86% (scratch), 14.97%
and 15.00% at tt, and device_voltage 1.812, 1.811 and 1.810 V at ff_hot
(1.805 V in the whole run before; the new devices' own terminal pairs
stay under 1 V).

Fix: the gated kick (XCKN, XKD) and the two top start feeds (XSF5, XSF6,
w=1 l=2), drawn in the core (DRC and LVS clean). In the whole ``.ci/run``
of commit 80d6b1b (extracted, 40 ps) early_charge read 5.04 uA at
ss_cold, 7.12 uA at tt and 8.27 uA at ff_hot, efficiency_915 13.66%,
14.97% and 14.05%, and rfoff_draw 72.2 nA at ff_hot and 1.95 V; from an
empty 100 pF EN rose at 22.2, 16.7 and 14.1 us (Nunrect benches, section
3). The fix costs margin elsewhere (pending item margin): against the run
before it, multiplier_startup read 88.5 nA against 108.8 nA (ss_cold,
0.7 V held), device_voltage 1.811 V against 1.805 V, and at ss_cold and
-14 dBm stage_step 0.034 V against 0.039 V and output_light 1.487 V
against 1.490 V. Without the top start feeds the drawn core read
stage_step 0.035 V and output_light 1.487 V at ss_cold (signoff sim), so
the gated kick carries most of those two losses.

1.24 Held benches started from an operating point that is not unique
--------------------------------------------------------------------
Every held RF bench held VSTORE at its voltage from the operating point,
and the operating point of the multiplier's bias with RF off is not
unique. With 1.2 V held at tt, the whole IP's operating point put ST at
0 V, VAUX at 0.923 V and G6 at 0.908 V; the match and multiplier alone
found ST at 0.142 V, VAUX at 0.760 V and G6 at 0.685 V, and a DC sweep of
the held source from 0 V (each point continued from the one before) a
third state, VAUX at 0.890 V. Each stayed put with the solver's current
tolerance at 1e-14 or 1e-16 A, so each is a solution and not a solver
error: the compensation's high-impedance nodes allow several. The held
figure then depends on which one the deck's circuit finds. In scratch runs
of the eff deck (915 MHz, -10 dBm, 1.2 V, range 1, extracted, 40 ps, 13 us
after RF start) the whole IP from its operating point read 13.66% at
ss_cold and 14.97% at tt (the figures of the whole run), while the
multiplier alone from its operating point plus the housekeeping's draw
read 12.73% and 14.69%; at ff_hot the two agreed (14.05% and 14.08%).

Fix in the benches: no held bench starts from an operating point. The
storage comes up from 0 V to the first hold with RF off and the carrier
starts after it. The runs here brought it up in 2 us and started the
carrier 1 us later, as in the early bench; the benches now take 0.5 us and
0.5 us, which read efficiency_915 at 14.683% (tt) and 12.744% (ss_cold)
against 14.682% and 12.740% (``signoff sim`` of the eff bench at 915 MHz
on scratch copies of the deck), for about 2 us less of the RF step in
every held run. From the 2 us start the whole IP read 10.617 uA at
ss_cold and 12.235 uA at tt, and the multiplier alone 10.784 and 12.443 uA
with the housekeeping's draw of 0.171 and 0.211 uA, so the two halves add
up to the whole within 3.4 nA (0.004 point). The eff, light and bootstrap
benches and the model's held staircase therefore run as two halves
(``scripts/held_bench.tcl``): the match and multiplier at the RF step and
the housekeeping at 10 ns, for half the CPU time of the whole IP (204
against 416 CPU seconds for this point at ss_cold). The efficiency
at ss_cold falls by 0.93 point against the operating point's start, which
lifted the compensation's nodes above where a start from an empty bias
puts them; this is part of the slow settle of note 1.20 (pending item
settle).

Not fixed in the circuit: at -14 dBm the compensation does not start
within the benches' settle from a bias at rest. With the storage ramped to
the hold with RF off, ``signoff sim`` at ss_cold read multiplier_startup
at -86, -147 and -232 nA at 0.3, 0.7 and 1.1 V (4 and 9 us settle;
445, 88.5 and 260 nA from the operating point), output_light at 1.018 V
(the net current negative at every hold from 1.4 to 1.8 V, so the figure
is extrapolated; 1.487 V from the operating point) and stage_step at
-0.002 V (0.034 V); at tt they read 79 nA, 1.648 V and 0.145 V. The
operating point had started these benches with the feeds running. With
the storage brought up in 3 us with the carrier already on, as a charge
from empty would bring it, output_light still read 1.041 V and
efficiency_915 12.78% at ss_cold (scratch copies of the decks). Scratch
runs of the match and multiplier alone at ss_cold and -14 dBm (the settle
record's deck, 40 ps, storage ramped to the hold with RF off, 30 us)
show why: held at 0.7 V, VAUX stood at 0.43 V after the ramp and crept up
to 0.66 V over 10 us, below VSTORE, so the detector pairs kept the feeds
off and the gated kick of note 1.23, which needs a fast rise of VAUX, did
not act; the net current was -224 nA at 1 us, turned positive at 15 us and
still rose at 30 us (1157 nA). Held at 0.3 V it turned positive at 13 us
and read 117 nA at 30 us. With RF off VAUX rests 0.14 to 0.3 V below
VSTORE, DA1's gate sits on VAUX, so at a weak carrier the auxiliary
doubler starts from a gate drive below its own source and takes some
10 us to lift VAUX past VSTORE. The rows stay listed in signoff/pending
with these figures; the start at -14 dBm is the next design change, and
eight attempts on it are in the attempts record of multiplier_startup.

The model's fit reads the same start: its uncompensated line runs through
the hold at 0.3 V with the compensated region's output resistance. Read
1 us after RF start, with the bias still at rest (3.75 uA at ss_cold in the
whole run of commit 27650ac), the line reached its open-circuit voltage at
0.70 V, below the 0.8 V where the model's compensated region begins, and
the model never raised EN at ss_cold (model_enable 200 us, the run's
length). The low hold is now read 5 us after RF start, when a charge from
an empty 100 pF passes 0.3 V (Nunrect benches, section 3) and the start of
note 1.23 has acted: 5.35 uA at ss_cold, and model_enable 17.05, 31.76 and
13.27 us at tt, ss_cold and ff_hot (``signoff sim`` of the model bench),
against 16.67, 22.15 and 14.10 us on transistors. The slow corner still
misses 30 us (listed in signoff/pending); the uncompensated region needs
a fit of its own.

2. Reference
============

2.1 Ringing supply current
--------------------------
Under trapezoidal integration the reference's supply current alternated
between 36 and 44 nA from sample to sample. The startup bench uses gear
integration.

2.2 Start-up that never released at ss_cold
-------------------------------------------
With eight pull-up devices, the narrow-width effect made the w=0.42 pfets
2.8 times stronger than their W/L suggests. The pull-down to pull-up ratio
fell to 0.8 at ss, START stayed high and the kick held PBIAS at 0 V. Eighteen
devices give a ratio of about 2 at ss and 5 at ff.

2.3 Latch at ff_hot with an hvt pull-up
---------------------------------------
The ratio collapses in strong inversion and the circuit latched at 1.8 uA
with the kick on. The pull-up now uses the same pfet type as the unit.

2.4 No start without the kick capacitor
---------------------------------------
At the dead point the sense currents are picoamperes and lose to junction
leakage, so the reference stayed dead for 100 us at tt and ss_cold even on a
1 ms ramp. An 8 fF MIM from START to VSTORE lifts START on a rising rail.

2.5 Bias unit needed about 1 V of gate drive
--------------------------------------------
The unit pfet_01v8 (w=1 l=4) of the bias interface needed 0.94 V of
source-gate voltage at 20 nA at tt and 1.0 V at ss, 0 C. At ss_cold's 0.95 V
the reference was supply limited at 5.3 nA with PBIAS 28 mV above VSS, and
the monitor's comparator ran on a quarter of its bias. The PMOS unit is now
pfet_01v8_lvt w=1 l=4, which needs 0.57 V there, and every PBIAS consumer
uses that unit. The unit current at ss_cold is now 16.8 nA
(``signoff sim signoff/nunrect.toml startup --corner ss_cold``).

2.6 Start-up ratio out of its window with a low-Vt pull-up
----------------------------------------------------------
With the pull-up stack changed to pfet_01v8_lvt and left at 18 devices, the
pull-down to pull-up ratio rose to 10 to 11 at every corner, above the 8 that
the loop allows. Cutting the pull-up to 7 devices brought the weak-inversion
ratio to about 4, but the reference then latched at 1.07 uA at tt and
1.85 uA at ff_hot with the kick on, because the short stack wins in strong
inversion. The pull-up is back at 18 devices and the pull-down has 8, which
gives a ratio of 3.9 to 4.3 from ff_hot to ss_cold and releases from a
forced START high at every corner (scratch runs).

3. Monitor
==========

3.1 No headroom with narrow PMOS loads
--------------------------------------
A pfet_01v8 load of w=1 l=4 needs about 0.9 V Vsg at 10 nA, which left the
input pair 15 mV of drain-source voltage at 1.1 V. The loads are now w=16
l=0.5 (0.75 V at ss_cold) and the pair is regular-Vt, which keeps the tail
near 0.1 V. The two-stage comparator of 3.7 uses pfet_01v8_lvt loads
instead.

3.2 EN chattered at the wake point
----------------------------------
On a storage rising slowly through a wake point EN rose, fell about 0.1 us
later and did so again and again, each fall a sleep about 0.2 V above the
sleep window. The edges bench (1 nF rising at 100 V/s, 20 ns step with
Gear) counted 115 edges at ff_hot and 23 at tt in range 1 and 3 at ff_hot
in range 0, and with 2 uA charging 1 nF at ff_hot EN ended low above the
wake point. The thresholds bench's 1 us step had stepped over the pulses.
The 20 nA second stage left EN near the buffer's threshold, so the tap
gates switched with little drive while their charge took about 20 mV off
TAP, more than the hold current's 7 to 9 mV of hysteresis, and the
comparator turned back. Fix: a second NBIAS unit sinks OUT while EN is
high, so EN reaches the rail within about 60 ns, and a 2 by 2 um MIM from
EN lifts TAP by about 0.2 V as EN rises. The edges bench now counts one
rise and no fall at every corner (wake_edges, wake_edges_weak). In
scratch runs the capacitor alone left 3 edges at ff_hot in range 1, and
the sink alone passed 8 mismatch samples at tt and ff_hot but at half its
current let EN fall back in some samples at tt. The sleep points moved
down by up to 3.2 mV at ff_hot and 4.1 mV at the ff_rc_high crossing
(thresholds bench without mismatch, Nunrect corner crossings).

3.3 Narrow PMOS gave more current, not less
-------------------------------------------
A w=0.5 l=4 pfet gave 21 nA, more than the w=1 unit, through the narrow-width
effect. Fractional currents now use series stacks of PBIAS units (ten
pfet_01v8_lvt w=1 l=4 for about 2 nA).

3.4 EN latched high during reference start-up
---------------------------------------------
In the first comparator the first-stage output rode up with VSTORE through
the 136 fF gate of the second stage. When NBIAS overshot to 0.585 V during
reference start-up, EN pulsed to 1.08 V and latched in the sleep-tap state
on the 1 us ramp. The present first-stage output is held low by a PBIAS
stack while the reference starts (3.7).

3.5 EN at 0.28 V at ff_hot during reference start-up
----------------------------------------------------
The comparator output sat near 0.6 VSTORE for a few microseconds and a
balanced inverter passed it through. The EN inverter now has a weak pull-up
(pfet w=0.42 l=0.5).

3.6 Threshold depended on the ramp rate
---------------------------------------
On 8 nA at ss_cold and 1.0 V the comparator read sleep0 17 mV low on a
0.1 V/ms ramp. The thresholds bench now falls at 25 V/s through the sleep
window, which reads about 4 mV low at ss_cold and under 1 mV elsewhere.

3.7 Two-stage comparator with diode loads had twice the offset
---------------------------------------------------------------
The first two-stage cut used diode loads on both sides of the first stage
and a common-source stage copying the VREF side. Only half of the
differential signal reaches the second stage, so the load mismatch counted
twice at the tap. Thirty samples at tt gave a sigma of 21 mV on wake0 and a
sleep0 of 0.947 V. The first stage now has a mirror load, and a stack of ten
PBIAS units from its output X to VSS holds X low while PBIAS is still near
VSS, which keeps OUT high during start-up. The sigma of wake0 is now 6.6 mV at
tt. The same cut with loads of l=2 also read wake0 20 mV high at ff_hot,
through channel-length modulation of the copies.

4. Limiter and switch
=====================

4.1 Clamp near 1.93 V instead of 1.80 V
---------------------------------------
Mirror copies sized by width (w=0.5 against w=1) put about 45 mV of
systematic offset at the tap through the narrow-width effect of pfet_01v8.
Every ratio is now built from identical unit devices.

4.2 Phase margin of 14 to 31 degrees at 1 nF and 200 uA
-------------------------------------------------------
Output devices at l=1 made the output resistance so high that the gate pole
fell below the crossover. The mirrors and output devices are now l=0.3 and
the shunt w=1.5, for a worst margin of 69 degrees. A series RC on the gate
was tried first and dropped, because the crossover moves from about 5 Hz to
1.4 MHz across the six loop conditions and no single zero covers them.

4.3 Overshoot from an empty storage
-----------------------------------
On a fast charge the tap lagged, partly through the amplifier's 27 fF input
load, and VSTORE peaked at 1.949 to 1.962 V at ss_cold in a scratch run. A
13.5 fF MIM from VSTORE to LIMTAP balances that load.

4.4 Switch leakage
------------------
At l=0.15 the pfet_01v8 leaks about 1.6 nA per 10 um at 1.95 V through DIBL.
The switch is drawn at l=0.17, which cuts that about a hundred times for 40%
more on-resistance.

4.5 Clamp point above 1.95 V with mismatch
------------------------------------------
With 500 uA fed into the storage, thirty samples at tt put the clamp at
1.818 to 2.044 V (sigma 56 mV), three of them above 1.95 V. The mirrors of
w=1 l=0.3 run in weak inversion and gave about 19 mV sigma at LIMTAP. Mirrors
of w=2 l=0.6 halved the spread, but the output resistance rose and the phase
margin at 1 nF and 200 uA fell to 21 degrees at ss_cold. A pair four times
wider cut the sigma only to 51 mV. The mirrors are now w=4 l=0.3 (sigma
30 mV, worst margin 55.5 degrees), LIMTAP moved from 50 to 51 units of the
string, which lowers the clamp at 500 uA from 1.871 to 1.844 V at tt, and the
tap balance capacitor grew to 54 fF for the new fast ratio. The samples now
read 1.815 to 1.930 V (``signoff sim signoff/nunrect.toml clamppoint --corner
tt``).

5. Benches
==========

5.0 Operating point inside the hysteresis
-----------------------------------------
The wake bench first preset the storage at 1.19 V through the operating
point. Inside the hysteresis both EN states solve, and at ff_hot the
operating point chose EN high, so the run gave no figure. The bench now
raises the storage from 0 V by a 10 us ramp through a bench switch and opens
the switch as RF starts.

5.1 Parameters used only inside expressions
-------------------------------------------
signoff refuses a deck that never uses an "at" parameter on its own, and it
does not see one that appears only inside an expression or a nested brace.
Each deck copies such a parameter into a local one first (for example
``.param pdbm = {pin_dbm}``).

5.2 Control-language names
--------------------------
In ngspice's control language a variable name runs on through dots, so
``x$k.g2`` reads the variable ``k.g2``. The decks write ``x{$k}.g2``. A
``>`` inside a ``let`` line is a redirection, so the loop bench uses ``gt``.

6. Layout
=========

Figures in this section are from Magic's DRC (style drc(full)) on the built
cell and from ``signoff extract signoff/nunrect_rectifier.toml
nunrect_rectifier``.

6.1 Top-plate landings too close to their capacitors
----------------------------------------------------
The coupling and bypass capacitors' top plates were brought down to metal3
landings 0.8 um below their plates. Magic flagged 78 capm.11 errors, because
a MIM must keep 1.34 um from any other metal3. The landings are now 1.6 um
below the plates.

6.2 Gate stubs against the diode strips
---------------------------------------
At l=0.2 the generator alternates the gate contacts of D1 and D2 between top
and bottom. The first stubs from these contacts were drawn with square ends
that came 0.13 um from the ends of the neighbouring drain and source strips
(met1.2). The stubs now start at the contact's centre.

6.3 Old cells drawn over
------------------------
The script loaded the cell left in ``build/layout`` by the previous run and
drew over it, which doubled the moved capacitors and gave errors between
the two copies. The script now deletes ``build/layout`` before it draws.

6.4 Replica contact offset
--------------------------
With its bottom gate contact left out, the generator shifts the replica's
diffusion off the cell's centre, so a via placed at the centre came 0.055 um
from the gate contact (met1.2). The via is placed at the strip's own centre,
read from the generated cell.

6.5 Opens found by LVS
----------------------
Four opens were found in turn: the VSS trunk met the metal4 rail without a
via; the auxiliary doubler's island sits higher than the stages', so its
input bar missed the VSTORE column line; the feed trunks ended under the G1
lines without a via; and a slip in the script cleared the resistor channel,
which left the bias resistors' ends unconnected (11 resistors against 8
after merging). Each column line now spans the input bars of both columns
it joins, and the missing vias and stubs are drawn.

6.6 Charge current short at ss_cold after extraction
----------------------------------------------------
The drawn core's charge bench gave 7.68 uA at ss_cold on the extracted
netlist, against its 10 uA limit (11.78 uA at tt, 11.84 uA at ff_hot, all at
a 20 ps step). At 40 ps the same bench gave 7.91 uA extracted, 11.13 uA on
the schematic with its former wire-load estimates and 8.57 uA on the
schematic without them. The match is tuned on those estimates, and the
extracted input capacitance is larger (the extracted efficiency at tt falls
from 14.4% at 860 MHz to 12.1% at 960 MHz), so its resonance now sits below
the band. The match was retuned once on the extracted typical netlist
(50 nH, 9 by 9 um MIM), and charge_current now reads 12.92, 12.01 and
11.73 uA at tt, ss_cold and ff_hot (the whole .ci/run, extracted, 40 ps).

6.7 Clamp bench probing a net that the extraction renames
---------------------------------------------------------
On the extracted core the clamp bench stopped with an ngspice error at
every corner, because it read each D2 gate as a net inside the stage
subcircuit (x1.g2), and the extracted cell is flat, with that net named
x1_g2. The D2 gates are now ports of the stage subcircuit, named GT1 to GT6
at the multiplier's top level, so the schematic and the extraction give
them the same name; LVS still matches and the clamp bench reads them at
every corner.


7. Model
========

7.1 Uncompensated current rising with the storage voltage
---------------------------------------------------------
The first fit drew the uncompensated line through two low holds, 0.3 and
0.6 V. In a scratch run of the model bench's held deck at tt with both
holds, the held current read 8.91 uA at 0.3 V and 9.29 uA at 0.6 V: it
rose with the storage voltage, because the feed bias begins to run between
about 0.6 and 1.0 V and lifts the gates, so a line through the two holds
has no positive output resistance, which the fit refuses. The uncompensated
line now takes the compensated line's output resistance and is set by the
0.3 V hold alone, and the 0.6 V hold is gone from the deck.

7.2 Fit points too far from the judged point at the slow corner
---------------------------------------------------------------
With the compensated line through holds at 1.0 and 1.4 V, the model's
charge current at 1.2 V read 9.58 uA against 11.41 uA on the transistors
at ss_cold, where the held current bends over that span (``signoff sim
signoff/nunrect.toml model --corner ss_cold``, extracted): 11.05 uA at 1.0
V, 11.41 uA at 1.2 V and 8.11 uA at 1.4 V, so the line through the outer
holds passed 1.8 uA below the judged point (16.0% against the 15% of
model_agreement). The same runs read 4.7% at tt and 5.6% at ff_hot. The
fit holds are now 1.1 and 1.3 V, either side of the judged point and
closer to it: reruns of the same command at each corner then read 3.7%,
9.4% and 2.1% at tt, ss_cold and ff_hot, with the model's enable time at
13.16, 15.62 and 11.98 us.

7.3 Model optimistic from an empty storage
------------------------------------------
From an empty 100 pF at -10 dBm and tt, the transistors (``make curves``,
``benches/charge_empty.sp``, extracted, 40 ps) take VSTORE to 0.5 V in
13.8 us and to the range-0 wake point in 20.6 us, with EN just under its
0.6 V count at the run's end of 22 us; the model fitted at tt reaches EN
at 13.16 us. The difference lies below 0.5 V: the transistors charge the
storage at 0.02 to 0.05 V/us between 0.1 and 0.4 V (2 to 5 uA), while the model's
uncompensated line, set by the 0.3 V hold after 1 us of carrier, gives
about 9 uA. From empty the multiplier's own hold and pump nodes charge
with the storage, which the held point does not see. Not fixed: the
model's enable time stays within model_enable's 30 us, and the datasheet
gives both curves. A fit of the low region from a start from empty would
need a transistor run of about 20 us more a corner.
