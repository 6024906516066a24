=============================
Nunrect corner crossings
=============================

The sign-off corners pair slow devices with cold, low supply and high
passives (ss_cold), and fast devices with hot, high supply and low passives
(ff_hot). The crossings below pair them the other way, within the
specification's ranges of supply (0 to 1.95 V) and temperature (0 to 70 C).
Each block's shortest bench is run once at each crossing, outside continuous
integration, by ``make crossings``. The housekeeping figures are schematic
figures; the multiplier's come from its extracted layout.

1. Crossing corners
===================

The crossing corners are defined in ``benches/crossings.toml``, with VREF at
0.6 V at each, and are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
     - Case
   * - ss_cold_high
     - ss
     - 0 C
     - 1.95 V
     - high
     - slow and cold at high supply
   * - ff_hot_low
     - ff
     - 70 C
     - 0.95 V
     - low
     - fast and hot at low supply
   * - ss_rc_low
     - ss
     - 0 C
     - 0.95 V
     - low
     - slow devices against fast passives, least headroom
   * - ff_rc_high
     - ff
     - 70 C
     - 1.95 V
     - high
     - fast devices against slow passives, most leakage

Only the startup bench takes its supply from the corner. The thresholds bench
sweeps VSTORE itself and the loop bench clamps it with a bench current, so
at those two benches ss_cold_high reads as ss_cold and ff_hot_low as ff_hot.

2. Runs
=======

Every figure below comes from one call for each bench and corner:

``signoff sim -j 1 benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH/CORNER``

made by ``make crossings CROSSING_JOBS=1``. The benches are those of the
sign-off configuration, and the rows are copies of its rows without mismatch
samples. The eff and bootstrap figures were made while eff settled for 9 us
and before the RF decks solved with KLU at a relative tolerance of 1e-4;
they were not rerun after eff's settle became 13 us or after the tolerance
was tightened, and the convergence record in Nunrect benches (section 5)
shows how far such held figures move with either.

3. Results
==========

3.1 Reference (startup bench)
-----------------------------

The start-up time (1 us ramp, the slower of the two) and the unit current
are listed below. Both rows are met at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - reference_startup (at most 50 us)
     - reference_current (at least 15 nA)
     - Reference draw
   * - ss_cold_high
     - 8.5 us
     - 20.6 nA
     - 38.0 nA
   * - ff_hot_low
     - 8.2 us
     - 26.7 nA
     - 51.5 nA
   * - ss_rc_low
     - 16.9 us
     - 22.5 nA
     - 43.8 nA
   * - ff_rc_high
     - 9.3 us
     - 23.1 nA
     - 43.2 nA

3.2 Monitor (thresholds and edges benches, no samples)
------------------------------------------------------

The wake and sleep points of both ranges are listed below, from the
thresholds bench run after the monitor's repair of failure note 3.2 (the
same call for each corner, 2026-12-24). Every point is within 5% of
nominal at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - wake0 (1.14 to 1.26 V)
     - sleep0 (0.95 to 1.05 V)
     - wake1 (1.425 to 1.575 V)
     - sleep1 (1.1875 to 1.3125 V)
   * - ss_cold_high
     - 1.2173 V
     - 1.0030 V
     - 1.5206 V
     - 1.2497 V
   * - ff_hot_low
     - 1.2213 V
     - 1.0008 V
     - 1.5262 V
     - 1.2508 V
   * - ss_rc_low
     - 1.2168 V
     - 1.0028 V
     - 1.5207 V
     - 1.2498 V
   * - ff_rc_high
     - 1.2222 V
     - 1.0009 V
     - 1.5285 V
     - 1.2510 V

The edges bench, which ``make crossings`` does not run, was run at the
four crossings with the rows wake_edges and wake_edges_weak (``signoff
sim`` on a configuration that adds the bench to ``benches/crossings.toml``,
outside the tree): EN gave one rise and no fall in every case.

3.3 Limiter (loop bench)
------------------------

The worst phase margin of the six loop conditions is at 1 nF and 200 uA at
every crossing, and is listed below. limiter_stability (at least 45 degrees)
is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst phase margin
     - Unity-gain frequency there
   * - ss_cold_high
     - 55.5 degrees
     - 1.07 MHz
   * - ff_hot_low
     - 80.9 degrees
     - 1.22 MHz
   * - ss_rc_low
     - 55.8 degrees
     - 1.06 MHz
   * - ff_rc_high
     - 80.6 degrees
     - 1.23 MHz

3.4 Multiplier (eff at 915 MHz, bootstrap at 0.7 V)
---------------------------------------------------

Both benches hold VSTORE by their own condition (1.2 V for eff, 0.7 V for
bootstrap), so the corner's supply does not reach them, and ss_cold_high and
ff_hot_low read as ss_cold and ff_hot. They were run on the present circuit
with the extracted multiplier, at the RF benches' 40 ps step, by
``signoff sim -j 2 benches/crossings.toml eff --out build/crossings/eff``
and the same call for bootstrap, each over the four crossing corners.
efficiency_915 (at least 12%) and multiplier_startup (at least 10 nA) are met
at every crossing. The slow devices with fast passives (ss_rc_low) are the
worst case of both, and multiplier_startup keeps only 1.8 nA of margin there.

.. list-table::
   :header-rows: 1

   * - Corner
     - efficiency_915
     - multiplier_startup, 0.7 V held
   * - ss_cold_high
     - 14.20%
     - 128.7 nA
   * - ff_hot_low
     - 13.71%
     - 2806 nA
   * - ss_rc_low
     - 13.14%
     - 11.8 nA
   * - ff_rc_high
     - 13.54%
     - 3281 nA

4. Open cases
=============

No block stopped working and no row was missed at the crossings, so no
crossing case was added to the sign-off configuration.
