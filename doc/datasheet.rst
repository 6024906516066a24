=====================================================
Nunrect UHF energy-harvesting front end: datasheet
=====================================================

SKY130, six-stage threshold-compensated Dickson multiplier, 860 to 960 MHz.

1. Description
==============

Nunrect converts the carrier of a dock reader anywhere in 860 to 960 MHz
into charge on the storage capacitor of a battery-assisted RFID logger.
One fixed L-match (a 50 nH coil of Q 15 outside the drawn core and a
0.17 pF MIM shunt) raises the 50 ohm antenna port to the input of a
six-stage Dickson multiplier of nfet_01v8_lvt diodes. Each diode's gate is
held a bias above its anode by a diode-connected replica of its own kind,
fed a few nA from a feed bias that runs only while RF is present, so the
RF swing need not overcome the full threshold at any corner. The top two
stages take their feeds from VAUX, the output of a small auxiliary doubler
above VSTORE.

A beta-multiplier reference, a hysteretic monitor with two storage windows
(range 0: wake 1.2 V, sleep 1.0 V; range 1: wake 1.5 V, sleep 1.25 V), a
shunt limiter near 1.8 V and a pfet_01v8 load switch to the core rail run
from the same storage rail. The storage rail spans 0 to 1.95 V, and the
temperature range is 0 to 70 C.

The blocks and the nets between them are shown below.

::

   RF (50 ohm) --[50 nH, Q 15]--+-- RFIN --> multiplier, 6 stages ---------+--------- VSTORE (storage)
                                |             ^ Vb per D1 gate (replicas)  |    |        |        |
                           0.17 pF MIM        +-- feeds <-- VAUX (doubler) |    |        |        |
                                                                   reference monitor  limiter  load switch
                                                                   PBIAS,    EN, ENB  shunt    VSTORE -> VCORE
                                                                   NBIAS     (RANGE,  (LIMTAP) (ENB)
                                                                             VREF)

Each block is one hand-written SPICE subcircuit under ``circuits/``, and
the top level ``nunrect`` is ``circuits/nunrect.spice``. The multiplier
cell ``nunrect_rectifier`` is drawn in Magic (section 6); the match,
reference, monitor, limiter and switch are schematics.

2. Ports
========

The IP has the following ports. Levels refer to VSS.

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Port
     - Direction
     - Range
     - Function
   * - RF
     - input
     - -14 to 0 dBm available, 860 to 960 MHz, 50 ohm
     - antenna
   * - VSTORE
     - inout
     - 0 to 1.95 V
     - storage capacitor and supply of the IP
   * - VCORE
     - output
     - VSTORE less the switch drop while EN is high
     - core rail
   * - EN
     - output
     - VSS or VSTORE
     - core enable, high from the wake point until the sleep point
   * - RANGE
     - input
     - tied to VSS (range 0) or to VSTORE (range 1)
     - storage window
   * - VREF
     - input
     - 0.6 V, gate load only
     - reference voltage, supplied by the system
   * - VSS
     - ground
     - 0 V
     - substrate and ground

3. Electrical characteristics
=============================

The table below gives every row of the specification and of the project's
own configuration, with its limit, the figure at the typical corner, the
worst figure with its corner and condition, and where the figure comes
from. "Extracted" means the whole IP with the multiplier extracted from its
layout (capacitance only) and every other block from its schematic;
"schematic" means the blocks that the bench holds, all from their
schematics; "model" means the real-number model fitted at that corner. All
figures come from the whole ``.ci/run`` runs on clean clones (``signoff
run signoff/nunrect.toml`` and ``signoff run
signoff/nunrect_rectifier.toml``) named in the README's results, at tt (27 C, 1.2 V), ss_cold (0 C, 0.95 V,
passives high) and ff_hot (70 C, 1.95 V, passives low). The RF benches
run at a 40 ps step; section 8 says which figures are converged in step
and settle.

.. list-table::
   :header-rows: 1
   :widths: 17 27 12 14 18 12

   * - Row
     - Conditions
     - Limit
     - Typical (tt)
     - Worst (corner)
     - From
   * - efficiency_915
     - -10 dBm, 915 MHz, VSTORE held at 1.2 V
     - at least 12%
     - 14.68%
     - 12.74% (ss_cold)
     - extracted
   * - efficiency_band
     - as above, 860 and 960 MHz
     - at least 7%
     - 13.35% (860 MHz)
     - 10.72% (ss_cold, 960 MHz)
     - extracted
   * - efficiency_stretch
     - as efficiency_915, typical
     - at least 20% (stretch)
     - 14.68%
     - 14.68%, missed by 5.32 points
     - extracted
   * - output_light
     - -14 dBm, 915 MHz, loaded by reference, monitor and limiter only
     - at least 1.5 V
     - 1.646 V
     - 1.026 V (ss_cold), missed, pending
     - extracted
   * - multiplier_startup
     - -14 dBm, VSTORE held at 0.3, 0.7 and 1.1 V
     - at least 10 nA
     - 76 nA (0.7 V)
     - -230 nA (ss_cold, 1.1 V), missed, pending
     - extracted
   * - storage_clamp
     - 0 dBm, core disabled, 1 nF from 1.7 V
     - at most 1.95 V
     - 1.800 V
     - 1.804 V (ss_cold)
     - extracted
   * - enable_rise
     - -10 dBm, range 0, 10 pF from 1.19 V, 600 kohm and 1 pF on VCORE
     - at most 5 us
     - 1.87 us
     - 2.41 us (ss_cold)
     - extracted, whole circuit
   * - main_function_tt
     - VCORE with 600 kohm and 1 pF on it, -10 dBm, range 0, 10 pF from
       1.19 V, typical
     - at least 1.14 V
     - 1.805 V
     - 1.805 V
     - extracted, whole circuit
   * - main_function
     - as main_function_tt, every corner
     - at least 1.14 V
     - 1.805 V
     - 1.786 V (ff_hot)
     - extracted, whole circuit
   * - enable_quiet
     - no RF, 1 us and 1 ms ramps to 90% of each wake point
     - at most 0.1 V
     - 16.3 mV (1 us, range 1)
     - 16.5 mV (ss_cold, 1 us, range 1)
     - extracted, whole circuit
   * - wake_range0
     - 30 mismatch samples
     - 1.14 to 1.26 V
     - 1.200 to 1.229 V
     - 1.200 to 1.233 V
     - schematic
   * - sleep_range0
     - 30 mismatch samples
     - 0.95 to 1.05 V
     - 0.988 to 1.013 V
     - 0.988 to 1.015 V
     - schematic
   * - wake_range1
     - 30 mismatch samples
     - 1.425 to 1.575 V
     - 1.501 to 1.536 V
     - 1.500 to 1.541 V
     - schematic
   * - sleep_range1
     - 30 mismatch samples
     - 1.1875 to 1.3125 V
     - 1.235 to 1.265 V
     - 1.235 to 1.266 V
     - schematic
   * - wake_edges (project)
     - EN edges, 1 nF rising at 100 V/s through each wake window
     - one rise, no fall
     - 1 edge
     - 1 edge (every corner, both ranges)
     - schematic
   * - wake_edges_weak (project)
     - EN edges, 2 uA into 1 nF from 1.20 V, range 1
     - one rise, no fall
     - 1 edge
     - 1 edge (every corner)
     - schematic
   * - iq
     - reference, monitor and limiter, 1.2 V, 27 C
     - at most 500 nA
     - 211.3 nA
     - 211.3 nA (tt only)
     - schematic
   * - limiter_stability
     - storage 1 nF to 10 uF, 5 and 200 uA
     - at least 45 degrees
     - 70.7 degrees (1 nF, 200 uA)
     - 55.4 degrees (ss_cold, 1 nF, 200 uA)
     - schematic
   * - reference_startup
     - VSTORE ramped in 1 us and 1 ms
     - at most 50 us
     - 8.21 us (1 us)
     - 11.65 us (ss_cold, 1 us)
     - schematic
   * - model_enable
     - model, empty 100 pF, -10 dBm, range 0
     - at most 30 us
     - 16.98 us
     - 31.75 us (ss_cold), missed, pending
     - model
   * - model_agreement
     - model against transistors, -10 dBm, 1.2 V
     - at most 15%
     - 5.08%
     - 9.49% (ss_cold)
     - model against extracted
   * - model_enable_tt (project)
     - as model_enable, typical
     - at most 30 us
     - 16.98 us
     - 16.98 us
     - model
   * - rfoff_draw (project)
     - RF off, 1.0 to 1.95 V
     - at most 100 nA
     - 44.0 nA (1.95 V)
     - 72.2 nA (ff_hot, 1.95 V)
     - extracted
   * - device_voltage (project)
     - every 1.8 V device, clamp condition
     - at most 1.95 V
     - 1.800 V
     - 1.811 V (ff_hot)
     - extracted
   * - thick_device_voltage (project)
     - thick-oxide devices, clamp condition
     - at most 5.5 V
     - 2.413 V
     - 2.413 V (tt)
     - extracted
   * - surge_clamp (project)
     - 0 dBm into an empty 1 nF
     - at most 1.95 V
     - 1.826 V
     - 1.837 V (ss_cold)
     - extracted
   * - stage_step (project)
     - each stage's step, -10 and -14 dBm, 1.0 to 1.8 V held
     - at least 0.05 V
     - 0.145 V
     - -0.002 V (ss_cold, -14 dBm), missed, pending
     - extracted
   * - reference_draw (project)
     - reference at 1.2 V
     - at most 45 nA
     - 41.2 nA
     - 41.2 nA (tt)
     - schematic
   * - reference_current (project)
     - unit current
     - at least 15 nA
     - 21.57 nA
     - 16.76 nA (ss_cold)
     - schematic
   * - reference_current_mismatch (project)
     - unit current, 10 samples at tt
     - at least 15 nA
     - 16.74 nA lowest
     - 16.74 nA
     - schematic
   * - clamp_mismatch (project)
     - clamp point with 500 uA, 30 samples at tt
     - at most 1.95 V
     - 1.926 V highest
     - 1.926 V
     - schematic
   * - charge_current (drawn core)
     - multiplier alone behind the match, -10 dBm, VSTORE ramped to 1.2 V
       with RF off and held
     - at least 10 uA
     - 12.45 uA
     - 10.79 uA (ss_cold)
     - extracted
   * - early_charge (drawn core)
     - multiplier alone behind the match, -10 dBm, VSTORE ramped to 0.3 V
       with RF off, mean from 0.5 to 5 us after RF start
     - at least 4 uA
     - 7.12 uA
     - 5.04 uA (ss_cold)
     - extracted

4. Typical performance curves
=============================

The curves below come from the points of ``make curves``, which runs the
eff bench at the points shown and the charge of an empty 100 pF on
transistors, then draws the pictures with ``scripts/plot_curves.tcl``
(``make plots``). The points were run as the target's own ``signoff sim``
command lines, a few at a time, and the pictures drawn by ``make plots``. Every point is the
whole IP with the multiplier extracted, VSTORE held at 1.2 V and range 1
(the eff bench's 13 us settle and 200-period window, 40 ps), unless the
plot says otherwise. The runs were made on 2026-12-23 on the circuits
before the start fix of failure note 1.23, with the held point started
from an operating point, and were not rerun since. The held benches now
bring the storage up with RF off before the carrier starts (failure note
1.24): at 915 MHz the whole run of commit 8804893 reads 14.68% at tt,
12.74% at ss_cold and 14.08% at ff_hot, against 15.00%, 13.57% and 13.66%
in the run behind these curves, so the slow corner's curve lies about
0.8 point lower than drawn.

Efficiency against frequency at -10 dBm, at the three corners, with the
band marked:

.. image:: eff_frequency.png

At typical the efficiency peaks at 15.00% at 915 MHz and stays at or
above 12.50% from 840 to 980 MHz. Across the band the lowest figure is
11.39% (ff_hot, 860 MHz), against the 7% of efficiency_band. The fast
corner's curve lies higher in frequency (13.49% at 980 MHz against 10.01%
at 840 MHz) and the slow corner's lower (12.48% at 840 MHz, 10.11% at
980 MHz), as the multiplier's input capacitance moves with the corner.
The points at 860, 915 and 960 MHz at ss_cold and ff_hot are those of the
whole signoff run of that time (the same bench and conditions); every
other point is from ``make curves``.

Efficiency against available power at 915 MHz, typical corner:

.. image:: eff_power.png

Only three powers were run (-16, -10 and -4 dBm), so the curve shows
the trend, not the peak. With VSTORE held at 1.2 V the efficiency is
15.00% at -10 dBm and 12.91% at -4 dBm, where the held voltage lies far
below the multiplier's best load point. At -16 dBm the multiplier can no
longer hold 1.2 V against the housekeeping draw: the net current into the
storage is about -0.11 uA (-0.53% of the available power), so at that
power the storage settles below 1.2 V (output_light gives the light-load
storage voltage at -14 dBm).

The charge of an empty 100 pF at -10 dBm, 915 MHz, range 0, from RF start
until EN rises, on transistors (``benches/charge_empty.sp``, whole IP with
600 kohm and 1 pF on VCORE, extracted, tt) and in the model fitted at tt:

.. image:: charge_empty.png

The curve was drawn on the circuit before the start fix of failure note
1.23 and was not redrawn after it. On transistors VSTORE passes 0.5 V 13.8 us after RF start, 1.0 V at
18.2 us and the range-0 wake point (1.219 V without mismatch) at 20.6 us;
EN stood at 0.59 V and rising when the 22 us run ended, so it had not yet
reached the 0.6 V that the bench counts as a rise, and the run printed no
enable time. The model curve comes from an earlier fit at tt, whose 0.3 V
hold was read after 1 us of carrier. That fit
reached EN at 13.16 us, optimistic by about 9 us, nearly all of it below
0.5 V, where its uncompensated line gave two to four times the current
that the transistors delivered while their own nodes were still charging
from empty (failure note 7.3). The present fit of section 7.3 reaches EN
at 16.98 us at tt. The transistor curve comes from ``make curves``.

5. Operation
============

5.1 Storage windows
-------------------

RANGE selects the window. EN rises when VSTORE passes the wake point and
falls when VSTORE drops below the sleep point, and between the two it keeps
its state. Each edge regenerates, so EN reaches the rail within about
60 ns and rises once: with the storage rising at 100 V/s through either
wake window, or 2 uA charging 1 nF through the range-1 wake point, EN
gives one rise and no fall at every corner (wake_edges and
wake_edges_weak, schematic). The sleep point holds for a storage that
falls slowly, as in the thresholds bench (25 V/s). In range 0 the monitor
answers a faster fall late, because the tap gates have little drive with
VSTORE near 1.0 V, so a storage that the core draws down within
microseconds can be put to sleep well below 0.95 V. The load switch
connects VCORE to VSTORE while EN is high.
The points are taps of one 10 Mohm res_high_po string compared with VREF,
so they scale with VREF and need no trim: the 30-sample mismatch figures
of section 3 lie within 5% of nominal at every corner.

.. list-table::
   :header-rows: 1

   * - RANGE
     - Wake
     - Sleep
   * - VSS (range 0)
     - 1.2 V
     - 1.0 V
   * - VSTORE (range 1)
     - 1.5 V
     - 1.25 V

5.2 Start-up
------------

From an empty storage the compensation starts with the carrier. VAUX
rises at RF start, a 0.2 pF capacitor and a gating diode pass that rise
onto the feed bias's loop while the loop is dead (a running loop is left
alone), and two start feeds driven by VAUX less VSTORE lift the top gates
before the mirrors run. The charge into a storage ramped to 0.3 V with RF
off is at least 4 uA from 0.5 to 5 us after RF start at -10 dBm
(early_charge), and from an empty 100 pF EN rises 16.7 us after RF start
at tt, 22.2 us at ss_cold and 14.1 us at ff_hot
(``make from-empty``, extracted, 50 ps, outside CI; failure note 1.23).
The multiplier still charges the storage at -14 dBm with a low storage
(multiplier_startup, at least 10 nA at 0.3, 0.7 and 1.1 V held). The
reference starts by itself on
any ramp from 1 us to DC (reference_startup), and the monitor holds EN
low while its bias starts (enable_quiet). From a storage just below the
range-0 wake point, EN rises within the times of enable_rise after RF
starts at -10 dBm; from an empty 100 pF, the model's enable time is
model_enable.

5.3 Clamp
---------

The limiter turns its nfet_01v8 shunt on when VSTORE passes about 1.8 V.
Its amplifier's tail is driven by the string's own tap, so the clamp holds
whether or not the reference has started: at 0 dBm the storage stays at or
below 1.95 V from a 1 nF preset at 1.7 V (storage_clamp) and from an empty
1 nF (surge_clamp), with every 1.8 V device within 1.95 V
(device_voltage). The clamp holds for a storage of 1 nF or more, and the
limiter is stable from 1 nF to 10 uF (limiter_stability). A smaller
storage charged from empty at 0 dBm overshoots, and with 10 pF VSTORE
rises above 1.95 V.

5.4 RF off
----------

With RF off the feed bias stops, and the multiplier and its bias draw at
most the figure of rfoff_draw from VSTORE anywhere from 1.0 V to 1.95 V.
The reference, monitor and limiter draw the figure of iq at 1.2 V.

6. Drawn core
=============

The multiplier cell ``nunrect_rectifier`` is drawn by
``layout/nunrect_rectifier.tcl`` from the kit's device generators
(``make layout``). Its six stages are identical columns in a row under the
RFIN spine, each with its pump capacitor's metal3 bottom plate on the
spine and its two diodes in one deep n-well island tied to the stage's
output; the auxiliary doubler is a seventh column, and the feed bias lies
underneath.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Cell size
     - 247.9 um by 245.8 um (60,955 um2)
   * - Pins (metal labels in the top cell)
     - RFIN, VSTORE, VSS
   * - MIM
     - 5,503 um2, about 11.3 pF with perimeter
   * - DRC
     - zero errors (``signoff run signoff/nunrect_rectifier.toml``)
   * - LVS
     - match (netgen); Magic extracts no deep n-well junction diode

.. image:: nunrect_rectifier.png

The picture is generated by ``make picture``
(``scripts/layout_picture.py``).

7. Model
========

7.1 What it models
------------------

``model/nunrect.sv`` is a real-number SystemVerilog model of the whole
harvester as seen from the storage (Icarus Verilog, ``iverilog -g2012``).
It gives the net charge current into VSTORE against the storage voltage,
the available input power, the frequency and the range, and the monitor's
EN. Its equations, in the order of the file:

- the RF amplitude at the multiplier input, ``vrf``, scaled from its
  fitted value ``vrf0`` by the match's voltage gain against frequency (the
  50 ohm source, the pad, the coil with its Q-15 loss, the shunt MIM and
  the multiplier's fitted input conductance and capacitance) and by the
  square root of the power;
- the compensated multiplier above ``v_bias`` (0.8 V) as an open-circuit
  voltage and an output resistance, ``(voc_high + 12 (vrf - vrf0) - V) /
  rout_high``, and the uncompensated region as a second line through
  ``voc_low`` with ``rout_low``; the larger of the two holds above
  ``v_bias``, and the current is held at zero where both run negative;
- the housekeeping draw, ``ihk0 + ghk V``, and the limiter's shunt,
  ``i_clamp exp((V - v_clamp) / v_slope)``;
- the monitor's wake and sleep points for each range, with hysteresis.

The core's own load is not modelled: a logger bench adds the current that
its core draws from VCORE while EN is high.

7.2 Ports and units
-------------------

The module ``nunrect_model`` has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Unit
     - Meaning
   * - vstore
     - input real
     - V
     - storage voltage
   * - pin_dbm
     - input real
     - dBm
     - available RF power; below -40 dBm the RF is taken as off
   * - freq
     - input real
     - Hz
     - carrier frequency
   * - range
     - input logic
     - 0 or 1
     - storage window, as the RANGE pin
   * - icharge
     - output real
     - A
     - net charge current into the storage, positive when charging
   * - en
     - output logic
     - 0 or 1
     - the monitor's EN

The task ``load_parameters(path)`` must be called once before use. The
parameter file is one ``name value`` a line, in SI units, with ``#``
comments; a missing, repeated or unknown name, or a line that is not a
name and a number, stops the simulation with the file and line.

7.3 Parameters
--------------

The parameters are fitted at each corner by the model's command bench
(``scripts/model_bench.tcl``, run by ``signoff`` as the bench ``model``).
It makes its own transistor runs at that corner on the extracted
multiplier. The held staircase (``benches/model_held.sp``) is one
transient at 915 MHz and -10 dBm, 40 ps (the eff bench's step), run as the
two halves of the held benches. VSTORE comes up to 0.3 V in 0.5 us with RF
off and the carrier starts 0.5 us later. The 0.3 V hold (the uncompensated
region) is read 5 us after RF start, when a charge from empty passes
0.3 V, and VSTORE is then held at 1.1 V for 9 us (the compensation
settles) and at 1.3 and 1.2 V for 2 us each. Each hold is read as the mean
current over its last 200 periods. The bench also runs an RF-off sweep of
the draw from 0 to 1.95 V (``benches/model_draw.sp``) and the thresholds
bench without mismatch. ``scripts/model_fit.tcl`` draws the compensated
line through the 1.1 and 1.3 V holds and the uncompensated one through
the 0.3 V hold, each with the multiplier's current (net current plus
draw). The 1.2 V hold is the judged point, which the fit never reads. The
parameters below come from ``signoff sim signoff/nunrect.toml model`` at
each corner, the run whose figures section 3 gives, and are those of its
``model.params`` files.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - ss_cold
     - ff_hot
   * - vrf0
     - RF amplitude at the multiplier input (V)
     - 0.487
     - 0.519
     - 0.481
   * - g_in, c_in
     - multiplier input conductance (mS) and capacitance (pF)
     - 0.598, 0.397
     - 0.497, 0.426
     - 0.609, 0.365
   * - voc_high, rout_high
     - compensated line: open-circuit voltage (V), output resistance (kohm)
     - 2.885, 140.5
     - 2.241, 106.4
     - 3.298, 172.4
   * - voc_low, rout_low
     - uncompensated line: open-circuit voltage (V), output resistance
       (kohm, set equal to rout_high by the fit)
     - 1.288, 140.5
     - 0.872, 106.4
     - 1.819, 172.4
   * - ihk0, ghk
     - housekeeping draw: intercept (nA) and slope (nA/V)
     - -109.0, 302.1
     - -50.0, 212.1
     - -548.1, 812.6
   * - v_clamp, v_slope
     - limiter: voltage where the shunt carries 1 uA (V), and its slope (mV
       for a factor e)
     - 1.727, 11.5
     - 1.750, 1.8
     - 1.631, 53.1
   * - wake0, sleep0
     - range-0 thresholds (V), without mismatch
     - 1.218, 1.001
     - 1.217, 1.003
     - 1.221, 1.001
   * - wake1, sleep1
     - range-1 thresholds (V), without mismatch
     - 1.523, 1.250
     - 1.521, 1.250
     - 1.526, 1.251

The fixed parameters are freq0 (915 MHz), pin0_dbm (-10 dBm), v_bias
(0.8 V, the storage voltage above which the compensated line may hold) and
i_clamp (1 uA). The housekeeping line is drawn through the RF-off draw at
1.0 and 1.4 V, so its intercept is not a current at 0 V. At ff_hot the
draw above the line grows from lower voltages (leakage and the limiter's
early conduction), hence the lower v_clamp and the wider slope.

7.4 Use
-------

A logger team compiles the model with its own bench, for example::

    iverilog -g2012 -o bench.vvp model/nunrect.sv my_logger_bench.sv
    vvp -n bench.vvp

and calls ``dut.load_parameters("model.params")`` at time zero. The model
has no state but EN, so its bench integrates ``icharge`` into the storage
capacitance itself, as ``model/nunrect_bench.sv`` does (forward Euler,
1 ns steps). To fit a parameter file at a corner::

    signoff sim signoff/nunrect.toml model --corner tt --out build/model

which leaves ``model.params`` in the run folder under
``build/model/spec/model/``.

The model is fitted at 915 MHz and -10 dBm. Away from that point only the
RF amplitude moves (through the match and the square root of power), with
the fit point's output resistance, so its charge current is an estimate,
not a transistor figure, at other powers and frequencies.

8. Verification
===============

``.ci/run`` installs what it uses and runs ``make test``: the Tcl unit
tests (``tests/``), the pending list, the layout build, and ``signoff
run`` on each configuration in ``signoff/``. ``signoff`` is the project's
sign-off command; it runs every bench at every corner, holds each figure
to its limit, checks the drawn core's DRC and LVS, and plants each fault
in a copy of the project. Only a verdict of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list
``signoff/pending``.

The verdict is SIGNOFF OPEN. The items that stay pending, with their
reasons and figures, are listed below; the full reasons are in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Item
     - Reason
   * - output_light
     - 1.026 V at ss_cold, -14 dBm, against at least 1.5 V (whole run of
       commit 9d9645c): with the storage brought up to the first hold with
       RF off, the compensation has not started within the bench's settle,
       so the net current is negative at every hold (failure note 1.24).
       The top stage also lacks feed headroom under VAUX there (failure
       notes 1.20 and 1.21). Attempts in Attempts on the output_light row.
   * - stage_step (project row)
     - -0.002 V at ss_cold, -14 dBm, against at least 0.05 V, for the same
       cause; attempts in Attempts on the stage_step row.
   * - multiplier_startup
     - -87, -148 and -230 nA at 0.3, 0.7 and 1.1 V held, ss_cold, -14 dBm,
       against at least 10 nA: from a bias at rest the compensation starts
       only some 13 to 15 us after RF start at this power and corner, after
       the bench's settle (failure note 1.24). Eight attempts in Attempts on
       the multiplier_startup row.
   * - model_enable
     - 31.75 us at ss_cold against at most 30 us: the model's
       uncompensated line, fitted through the one hold at 0.3 V with the
       compensated region's output resistance, crosses 0.3 to 0.9 V more
       slowly than the transistors, whose compensation runs there; on
       transistors EN rises at 22.15 us.
   * - mim_overlap
     - tool: the extraction adds a metal4-to-metal3 overlap capacitance
       across every MIM capacitor (about 0.45 pF over the core), although
       the capacitor's own top plate lies between the two; the match was
       retuned on that extraction.
   * - settle, headroom, step
     - The compensation settles over tens of microseconds and the top
       feeds lack headroom under VAUX, so the held RF benches are not all
       converged in step and settle at every corner (Nunrect benches,
       section 5, and failure notes 1.20 and 1.22).
   * - margin
     - The start fix of failure note 1.23 cost some rows margin, measured
       on the benches as they stood before failure note 1.24.
   * - ci_time
     - The whole ``.ci/run`` of commit 9d9645c used 225.0 CPU minutes on a
       machine slower than for the runs before, about 169 minutes at 6 s a
       thresholds sample (165 to 185 over the three quiet runs before it):
       under the 200 that a run may never exceed, above the 150 aimed at
       (Nunrect benches, section 1).

Three planted faults are run: a start-up slip in the reference (the
start-up device's drain on the wrong gate line), caught by
reference_startup; a well tie slip in the drawn core, caught by LVS; and a
typing slip in the match's shunt MIM (19 by 19 um in place of 9 by 9 um),
which moves the model and is caught by model_enable_tt. The project has no
logic, so there is no logic fault.
