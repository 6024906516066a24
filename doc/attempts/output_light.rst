=====================================
Attempts on the output_light row
=====================================

The row asks for at least 1.5 V on the storage at -14 dBm and 915 MHz with
only the reference, monitor and limiter on it. The light bench holds VSTORE
at a few voltages and reports where the net charge current falls through
zero. At ss_cold a whole run read 1.421 V (``signoff run
signoff/nunrect.toml``, extracted, 40 ps), from holds at 1.4 V (+45 nA),
1.6 V (-388 nA) and 1.8 V. A held run at 1.5 V showed why: the lower three
stages took 0.38 V each, G4 sat at VSTORE and G6 at VAUX, which stood only
0.125 V above VSTORE, so stages 4 to 6 ran nearly uncompensated, while the
feeds of stages 1 to 4 drew about 45 nA each from the storage.

1. Attempts
===========

Each attempt below is a scratch ngspice run at ss_cold, -14 dBm and 915 MHz
on the extracted core (the device lines of the extracted netlist edited for
the attempt), 40 ps step. The first two columns are the net charge current
with VSTORE held at 1.5 V, averaged over the 0.2 us before 9 and 12 us.
The last column is efficiency_915 at ff_hot (-10 dBm, 1.2 V held) from the
eff bench's deck on the same netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - What was tried
     - 1.5 V, 9 us
     - 1.5 V, 12 us
     - Efficiency at ff_hot
   * - Circuit of the whole run (feeds of stages 1 to 4 w=1 l=2 on VSTORE)
     - +8 nA
     - +68 nA
     - 13.6% (partial whole run at 20 ps)
   * - Stage 4 fed from VAUX
     - +17 nA
     - +38 nA
     - not run
   * - Auxiliary doubler's diodes at l=0.2 (two fingers) instead of l=0.5
     - -79 nA
     - -120 nA
     - not run
   * - Both of the last two
     - -62 nA
     - -71 nA
     - not run
   * - Feeds of stages 1 to 4 at w=1 l=4 (about half the current)
     - +256 nA
     - +367 nA
     - 12.36% (signoff sim eff, extracted)
   * - Feeds at w=1 l=3
     - light bench: +206 nA at 1.4 V, -324 nA at 1.6 V (crossing 1.478 V)
     -
     - 12.98%
   * - Feeds at w=1 l=2, VSTORE pair of the detector 32 times wider than its
       VAUX side (was 4)
     - light bench: +319 nA at 1.4 V, -261 nA at 1.6 V (crossing 1.510 V)
     -
     - 13.68%

An earlier scratch run on the schematic fed each of stages 1 to 4 from the
held node two stages up (H2 to H5), through a mirror of its own on that
node, so that no feed depended on VSTORE. The chain did not start: at ss_cold
with 1.5 V held, H1 was still 0.09 V and the net current -294 nA after 12 us,
because each feed waited for the stage above it.

The last attempt is the present circuit. The light bench now also holds
1.5 V, because the current falls faster above 1.5 V than below it, so a
straight line from 1.4 to 1.6 V reads low.

2. At the solver's tighter tolerance
====================================

Every RF deck now solves at a relative tolerance of 1e-4 (failure note
1.21). The whole ``.ci/run`` on a clean clone on 2026-12-23 (``signoff run
signoff/nunrect.toml``, extracted multiplier, 40 ps) then read 1.490 V at
ss_cold: +248 nA at 1.4 V and -26 nA at 1.5 V held. tt read 1.605 V and
ff_hot 1.568 V. A scratch run of the same deck at 20 ps read +70 nA at
1.5 V and -131 nA at 1.6 V (a crossing near 1.535 V), so the figure is not
converged in step. The row is unmet and stays pending with its figure.

The cause is the top stage: at ss_cold, with the feeds of stages 5 and 6
on VAUX, VAUX stands only about 0.1 to 0.25 V above VSTORE, and stage 6
runs with a fraction of its Vb. The attempts on that node since the
present circuit (a second full-size doubler stacked on VAUX, shorter
mirror diodes, top feeds at a half and a quarter of their current, low-Vt
tail boosts) are listed with their figures in failure note 1.20; none
gave a compensation that holds at ss_cold without drifting, and none was
adopted.

3. Changes of the top stage
===========================

Four more circuits were tried on the top stage in scratch runs of the
extracted core (failure note 1.20, last list): PMOS diodes biased from
below, self-compensated top stages, smaller D2 coupling capacitors, and
weaker top feeds with smaller coupling capacitors in stages 5 and 6. None
kept efficiency_915 at ff_hot and ss_cold while settling faster. Held at
1.5 V from RF start at ss_cold and -14 dBm with no core load, the net
charge current was still rising after 16 us on the circuit (+432 nA) and
on the last two variants (+397 and +429 nA), while H3 and H4 swung by
about 0.2 V over some 10 us. The row therefore stays pending with the
figure of the whole run, and the light bench's figure is not converged in
its settle.
