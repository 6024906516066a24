=====================================
Attempts on the stage_step row
=====================================

The row asks every stage to take at least 0.05 V with VSTORE held at 1.0,
1.2, 1.5 and 1.8 V at -10 and -14 dBm. The top stage is the one that misses,
because its replica gate (H5 plus Vb) must sit above VSTORE and only VAUX can
feed it. Each attempt below was a scratch ngspice run of the multiplier and
match at tt, 27 C, schematic, with VSTORE held, averaged over 200 periods
after 7 us. iout is the multiplier's output current.

1. Attempts
===========

The attempts made so far are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What was tried
     - -10 dBm, 1.2 V held
     - -14 dBm, 1.5 V held
   * - One auxiliary doubler (w=5 diodes, 0.3 pF pump), stages 4 to 6 fed
       from VAUX at 16 nA
     - iout 9.41 uA, VAUX 1.343 V, Vb of stage 6 0.146 V
     - iout 0.10 uA, VAUX 1.537 V, Vb of stage 6 0.037 V
   * - Two and three small auxiliary doublers in series (w=2, 0.15 pF each)
     - iout 8.99 and 8.97 uA, VAUX 1.335 V, Vb of stage 6 0.136 V
     - iout 0.04 and 0.06 uA, VAUX 1.537 V, Vb of stage 6 0.017 and 0.022 V
   * - One auxiliary doubler as large as a main stage (w=14, 0.8 pF), stages
       5 and 6 fed from VAUX at 16 nA
     - iout 12.87 uA, VAUX 1.560 V, Vb of stage 6 0.405 V
     - iout 1.22 uA, VAUX 1.650 V, Vb of stage 6 0.149 V

Three more attempts were made on the feed bias, each a scratch run of the
match and multiplier with VSTORE held (20 ps step). The efficiency columns
are at -10 dBm, 915 MHz and 1.2 V held after 7.1 us, and the step columns
at -14 dBm and ss_cold from a staircase of 1.8, 1.5, 1.2 and 1.0 V.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What was tried
     - Efficiency at tt, ss_cold, ff_hot
     - Stage 4 at ss_cold, -14 dBm, 1.0 V
   * - Stage 4 fed from VAUX (16 nA) with the other feeds unchanged
     - 14.8%, 12.1%, not run; VAUX fell by about 0.1 V
     - not run
   * - Every D2 body on its stage's input held node
     - 14.6%, 13.5%, 12.4%
     - step 0.06 to 0.08 V, Vb 0.31 to 0.36 V
   * - Present circuit: long mirror diodes, narrow feeds and a start-up
       boost of both detector tails
     - 15.4%, 13.9%, 13.9% (settled, 11 us)
     - see the stages bench in the whole run

The third attempt of the first table was the circuit of the previous whole
run. In ``signoff run`` it gave stage
steps of at least 0.14 V at -10 dBm at tt and ff_hot. At -14 dBm and tt,
stage 6 steps only 0.027 to 0.055 V with 1.0 to 1.5 V held. At ss_cold the
worst stage is stage 4 (-0.085 V at -14 dBm and -0.079 V at -10 dBm, both
with 1.0 V held): its replica is fed from VSTORE, and H3 plus Vb then comes
too close to VSTORE for the feed. The row stays pending.

2. Present result
=================

After the bias start-up repair and the wider VSTORE side of the lower feeds'
detector (failure notes 1.18 and 1.19), the whole ``.ci/run`` on a clean
clone (``signoff run signoff/nunrect.toml``, extracted multiplier, 40 ps)
gave a smallest stage step of 0.055 V at ss_cold and -14 dBm, 0.133 V at
ff_hot and 0.159 V at tt, so the row is met, with 5 mV of margin at ss_cold.

3. At the solver's tighter tolerance
====================================

Every RF deck now solves at a relative tolerance of 1e-4 (failure note
1.21). The whole ``.ci/run`` on a clean clone on 2026-12-23 (``signoff run
signoff/nunrect.toml``, extracted multiplier, 40 ps) then read a smallest
step of 0.039 V at ss_cold and -14 dBm, from stage 6 with 1.8 V held, the
hold that follows the 9 us settle: stage 6's Vb read 0.128 V, with VAUX at
1.912 V, 0.11 V above VSTORE. The other stages took 0.33 to 0.37 V there,
and at the later holds (1.5, 1.2 and 1.0 V) stage 6 took 0.107 to 0.151 V.
tt read 0.158 V and ff_hot 0.131 V. The row is unmet and stays pending
with its figure. The attempts on the top stage's feed node since the
present circuit are listed with their figures in failure note 1.20.

4. Changes of the top stage
===========================

The four circuits of failure note 1.20's last list (PMOS diodes biased
from below, self-compensated top stages, smaller D2 coupling capacitors,
weaker top feeds) were scratch runs of the eff point and of light load at
ss_cold. The PMOS stage settled at 13.90% at tt against 15.00%, and the
self-compensated stages never started. Held at 1.8 V from RF start at
ss_cold and -14 dBm, G6 stood 0.18 V above H5 after 12 us both on the
circuit and with the weaker top feeds, and VAUX 0.10 and 0.13 V above
VSTORE.
No circuit was adopted, and the row stays pending with its figure.
