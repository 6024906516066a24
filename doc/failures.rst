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
With every feed on VAUX, the first auxiliary doubler could not hold VAUX more
than about 0.1 V above VSTORE once six feeds drew from it. The top replica's
gate (H5 plus Vb) then sat above VAUX, H5 was pumped above VSTORE and stage 6
stayed uncompensated, which left 6% efficiency. The replicas of stages 1 to 4
now take their feeds from VSTORE through a second gated mirror, only stages 5
and 6 draw on VAUX, and the auxiliary doubler has w=5 diodes and 0.3 pF of
pump capacitance. VAUX now settles near 1.57 V with VSTORE at 1.2 V.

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
coupling capacitor is now 0.4 pF, about eight times the gate of the w=14
diodes.

1.7 Bias PMOS too high in threshold for a low rail
--------------------------------------------------
A pfet_01v8 of w=1 l=4 needs about 0.87 V of source-gate voltage at 8 nA, so
the rectifier's beta multiplier could not run below about 1 V. Its PMOS and
all feed mirrors are pfet_01v8_lvt, which need about 0.3 V.
