=================================
Nunrect design review findings
=================================

The plan was reviewed before design work by reading and hand calculation
against the specification and its locked limits. A second reading of the
plan added two more cases (D1 and D2 below). Both are kept as rows of the
project's own configuration. The table below keeps each
finding with its severity, the change made to the circuit or the benches, and
the run that covers it. "Result so far" names the run that gave each figure.
All results are schematic figures at the typical corner from
``signoff sim signoff/nunrect.toml BENCH --corner tt`` unless stated. The
corner runs are made by ``signoff run`` in continuous integration.

1. Findings
===========

The findings and their cover are as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 15 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - The top stages need gate bias above VSTORE, and a fixed-ratio bias
       string does not follow the threshold, so efficiency_915 falls at
       ss_cold and output_light at ff_hot.
     - High
     - Each D1 gate is the node of a diode-connected replica of its diode
       (same length and body) standing on the anode's held node and fed
       48 nA. Each D2 gate follows its pumped anode through a 0.4 pF
       capacitor and takes the level of its stage's D1 gate. VAUX comes from
       an auxiliary doubler on VSTORE and feeds the top two replicas. All six
       stages sit in isolated p-wells with bodies on their own held nodes.
     - stages bench (row stage_step), efficiency_915 and output_light at
       every corner
     - From the whole .ci/run of commit d3dea45 (signoff run
       signoff/nunrect.toml, extracted multiplier, 40 ps): efficiency_915
       13.57% at ss_cold and 15.00% at tt. stage_step 0.039 V and
       output_light 1.490 V, both at ss_cold and -14 dBm, where stage 6
       has no feed headroom under VAUX, so both are listed (failure notes
       1.20 and 1.22). The first schematic gave 13.2% and 15.8%, and
       stage 4 went negative at ss_cold before it took headroom of its
       own.
   * - R2
     - A 20 nA one-stage limiter cannot be stable at 1 nF and fast enough at
       0 dBm; the string's own poly adds a pole at LIMTAP.
     - High
     - The tail is an nfet driven by LIMTAP itself (7 nA at 1.2 V, 0.34 to
       1.7 uA at 1.8 V). Speed-up capacitors of 1 pF and 2 pF hold the tap
       ratio. The shunt is w=1.5 l=0.15.
     - limiter_stability at 1 nF, 100 nF and 10 uF with 5 uA and 200 uA;
       storage_clamp
     - Worst phase margin 69.3 degrees (ss_cold, 1 nF, 200 uA); highest
       VSTORE 1.834 V (ss_cold).
   * - R3
     - The wake bench at 1.19 V starts inside the hysteresis, and a wake
       point below 1.19 V has no EN-low state there.
     - Medium
     - The operating point holds the storage at 1.19 V with RF off, the run
       releases it as RF starts, and gives no figure if EN is above 0.1 V
       then. The range 0 wake point is aimed at 1.20 to 1.23 V.
     - wake bench, every corner; thresholds bench
     - Nominal wake point 1.217 V (tt), 1.217 V (ss_cold), 1.219 V (ff_hot).
       With an operating-point preset the ff_hot run started with EN high,
       so the bench now raises the storage by a ramp; EN is then below
       30 nV at the start of RF at every corner and enable_rise reads 1.71
       to 2.50 us.
   * - R4
     - A light-load run from an empty storage costs 15 to 60 CPU minutes.
     - Medium
     - output_light holds VSTORE at 1.4, 1.5, 1.6, 1.7 and 1.8 V and reports the zero
       crossing of the net charge current. multiplier_startup holds 0.3, 0.7
       and 1.1 V. The from-empty start is ``make from-empty``, outside CI.
     - light and bootstrap benches; ``make from-empty``
     - multiplier_startup at least 418 nA (ss_cold, 1.1 V); the tt run of
       ``make from-empty`` is recorded in the bench notes.
   * - R5
     - With RF off, compensated diodes would drain the storage.
     - Medium
     - Pairs comparing VAUX with VSTORE steer the feed current into the
       mirrors only while RF holds VAUX above VSTORE.
     - rfoff bench (row rfoff_draw, at most 100 nA at 1.0, 1.2 and 1.5 V)
     - 99.7 nA at ff_hot and 1.5 V, 35 nA at tt; the margin at ff_hot is
       small (see the failure notes).
   * - R6
     - EN follows VSTORE on a 1 us ramp before anything holds it low.
     - Medium
     - EN carries 206 fF to VSS and the buffer defaults low. A stack of
       PBIAS units holds the comparator's first-stage output low while the
       reference starts (R13).
     - enable_quiet at 1 us and 1 ms, both ranges, with a real gate on EN
     - Highest EN 15.0 mV (ss_cold, 1 us, range 1; ramp bench at tt,
       ss_cold and ff_hot).
   * - R7
     - A two-point model fit at 0.8 and 1.6 V misses the judged point.
     - Medium
     - The compensated line is fitted through holds at 1.1 and 1.3 V,
       either side of the judged 1.2 V and closer to it than the 1.0 and
       1.4 V first built, which gave 16.0% at ss_cold (failure note 7.2);
       the uncompensated region is fitted apart, from a hold at 0.3 V
       (failure note 7.1).
     - model_agreement at every corner
     - 3.7%, 9.4% and 2.1% at tt, ss_cold and ff_hot (``signoff sim
       signoff/nunrect.toml model --corner CORNER``, extracted, 40 ps).
   * - R8
     - A model-moving fault against model_agreement is refitted away.
     - Medium
     - The slip planted is the match's shunt MIM typed 19 by 19 um in
       place of 9 by 9 um (``tests/faults/match_shunt.patch``), against
       model_enable_tt, a project row that reads model.enable_us at tt
       alone with model_enable's 30 us, so the fault reruns one corner. The
       compensation-tap slip of the plan lies in the drawn core, whose
       whole-circuit benches run its extraction, so it would be a layout
       patch; a schematic slip moves the model through the same benches.
       Two further slips were started as candidates (the shunt at 12 by
       12 um, and the lower feeds' gates on PBR in the layout script) and
       stopped before they gave a figure, because the first was caught.
     - planted fault against model_enable_tt
     - With the slip, EN never rises in the model (200 us, the run's
       length) and the transistors give -0.24 uA at 1.2 V; without it
       13.16 us (the faults check of the whole ``.ci/run`` of commit
       d3dea45, extracted).
   * - R9
     - The quiescent bench in range 0 sits on the wake trip point.
     - Medium
     - The iq row runs in range 1, and the bench prints EN.
     - iq bench
     - 211.3 nA with EN at 0 V.
   * - D1
     - When 0 dBm charges an empty 1 nF, the limiter may have no bias until
       the reference settles, and VSTORE passes 1.95 V.
     - High
     - The limiter's tail is driven by LIMTAP and it uses no reference bias,
       so it clamps whether the reference runs or not.
     - surge bench (row surge_clamp, at most 1.95 V, every corner)
     - Highest VSTORE 1.846 V (ss_cold), 1.831 V at tt and 1.815 V at
       ff_hot, from the whole .ci/run on a clean clone (extracted
       multiplier, surge bench at 80 ps); VSTORE passes 1.7 V 24 to 27 us
       after RF starts (signoff sim surge, the same step).
   * - D2
     - A peak detector on P(6) cannot hold VAUX 0.2 to 0.3 V above VSTORE.
     - Medium
     - VAUX comes from an auxiliary doubler standing on VSTORE with its own
       0.8 pF pump capacitor from RFIN, as large as a main stage's.
     - stages bench (VAUX at each hold), rfoff bench
     - VAUX 1.56 V with VSTORE held at 1.2 V at -10 dBm (tt), 1.36 V at
       -14 dBm.
   * - R10
     - At ss_cold (0.95 V) the reference gives 5.3 nA against its 20 nA
       unit, with PBIAS 28 mV above VSS, because its pfet_01v8 unit (w=1
       l=4) needs about 1 V of source-gate voltage.
     - High
     - The PMOS unit is pfet_01v8_lvt w=1 l=4 (0.57 V at ss_cold), and the
       monitor's PBIAS stacks and the startup bench's mirrors use the same
       unit. The start-up keeps its ratio at 3.9 to 4.3 with 18 pull-up and
       8 pull-down devices.
     - startup bench: reference_current (at least 15 nA, every corner),
       reference_current_mismatch (10 samples, tt), reference_startup,
       reference_draw
     - reference_current 16.8 nA at ss_cold, 21.6 nA at tt, 30.6 nA at
       ff_hot. With 10 samples at tt the lowest is 16.7 nA.
       reference_startup at most 11.7 us (ss_cold, 1 us ramp).
       reference_draw 41.2 nA at tt.
   * - R11
     - With RF off and VSTORE at 1.95 V the multiplier and its bias drew
       120.6 nA at ff_hot (42.9 nA at tt), over the 100 nA budget, and
       99.7 nA at 1.5 V. The lvt feeds leaked 2 to 4 nA each, which biased
       every replica to about 0.27 V, and 61 nA then ran through the diodes
       of stage 1.
     - High
     - The feed mirrors' diodes are w=1 l=8 and the feeds w=1 l=2, so the
       lines sit further from the rail and each feed leaks a sixth as much,
       and each detector's VSTORE side is four times wider than its VAUX
       side. The deep n-well junction diodes left the schematic when the
       core was drawn, after a run at ff_hot and 1.95 V with and without
       them (match and multiplier, operating point and 20 us transient)
       read 120.61 and 120.60 nA.
     - rfoff bench (row rfoff_draw, at most 100 nA at 1.0, 1.2, 1.5, 1.8
       and 1.95 V, every corner)
     - At most 72.2 nA over 1.0 to 1.95 V and the three corners (ff_hot,
       1.95 V), 44.0 nA at tt, from the whole .ci/run on a clean clone (signoff run signoff/nunrect.toml, extracted multiplier, 40 ps).
   * - R12
     - At ss_cold with 1.0 V held, stage 4 stepped -0.085 V at -14 dBm,
       because its replica is fed from VSTORE and H3 plus Vb lies above it.
       efficiency_915 had 0.6 point of margin at ss_cold at a converged
       step before any layout parasitic.
     - High
     - Three changes were tried on the match and multiplier with VSTORE
       held (failure notes 1.14 to 1.16): stage 4 fed from VAUX, the D2
       bodies on the input held node, and weaker VAUX feeds. Each cost more
       at another corner than it gained, so the feeds stay as they were and
       the settle was made faster instead (feed boost, failure note 1.17).
       The aim of 14% at every corner before layout was missed at ss_cold
       and ff_hot by about 0.1 point (13.9% at 20 ps, held scratch runs).
     - stages bench (row stage_step), eff at every corner on the extracted
       core, doc/attempts/stage_step.rst
     - Not met. From the whole .ci/run on a clean clone on 2026-12-23
       (signoff run signoff/nunrect.toml, extracted multiplier, 40 ps, eff
       settled for 13 us, solver at a relative tolerance of 1e-4):
       efficiency_915 15.00% at tt, 13.57% at ss_cold and 13.66% at
       ff_hot; efficiency_band at least 11.39% (ff_hot, 860 MHz);
       output_light 1.490 V and stage_step 0.039 V at ss_cold and -14 dBm,
       both missed and listed (stage 6, with 1.8 V held). At the former
       tolerance of 1e-3 the previous whole run read 15.11%, 13.73% and
       13.68%, output_light 1.523 V and stage_step 0.055 V, all met; the
       bias start-up (failure note 1.18) and the wider VSTORE side of the
       lower feeds' detector (failure note 1.19) had brought those. The 14%
       aim is met at tt and missed at ss_cold and ff_hot by about 0.4
       point. The top feeds run out of headroom under VAUX (failure note
       1.20); a diagnostic run with them on an ideal supply read 0.6 point
       more at tt and 2.3 points more at ss_cold. The attempts since on
       that node (a second stacked doubler, shorter mirrors, smaller top
       feeds, boosts) are in failure note 1.20; none was adopted.
   * - R13
     - The monitor's comparator is a single-stage symmetrical OTA, not the
       specification's two-stage comparator.
     - Medium
     - First stage with an NMOS pair and a low-Vt PMOS mirror load, then a
       common-source PMOS stage against one NBIAS unit, ahead of the
       inverter buffer. A stack of ten PBIAS units holds the first-stage
       output low while PBIAS is near VSS, so EN stays low during start-up.
     - wake_range0, sleep_range0, wake_range1, sleep_range1 (30 samples,
       every corner), enable_quiet, iq, enable_rise
     - Wake and sleep points within 1.200 to 1.233 V, 0.988 to 1.015 V,
       1.500 to 1.541 V and 1.235 to 1.266 V over 30 samples at each corner;
       sigma of wake0 7.0 mV at tt. Highest EN 16.5 mV on the ramps. iq
       211.3 nA. enable_rise 1.87, 2.41 and 1.42 us at tt, ss_cold and
       ff_hot (the whole .ci/run of commit 9d9645c on a clean clone,
       extracted multiplier, 40 ps). In a scratch run at ss_cold with
       VSTORE held at 0.9 V, EN fell with VREF 3 mV below the sleep0 tap.
   * - R14
     - The limiter carries PBIAS and NBIAS ports that nothing inside uses,
       and row D2 gave 0.3 pF for the auxiliary pump against the circuit's
       0.8 pF.
     - Low
     - The limiter's ports are VSTORE, VSS, VREF and LIMTAP, and every
       instance follows. Row D2 gives 0.8 pF.
     - loop, iq, clamppoint and the whole-circuit benches
     - limiter_stability 55.5 degrees at worst (ss_cold, 1 nF, 200 uA).
   * - R15
     - A whole run cost 199 to 265 CPU minutes at a step that was not
       converged, about 100 to 135 minutes on 2 cores, before the drawn
       core and the model.
     - High
     - The feed lines and a start-up boost bring the compensation to its
       final state in about 9 us at every corner. The light and stages
       benches settle once and then step their held voltage in one run,
       the stages bench simulates only the match and the multiplier, the
       wake bench presets the storage in 8 us instead of 15, and bootstrap
       settles for 4 us below 1 V, where the feed bias cannot run.
     - benches/README.rst (CPU of each bench from the whole run)
     - Not met. A whole .ci/run on a clean clone on 2026-12-23, alone on
       the machine (RF benches at 40 ps and a solver tolerance of 1e-4,
       surge at 80 ps and the default tolerance, eff and charge settled for
       13 us, KLU, extracted multiplier), used 203.5 CPU minutes in 30.8
       minutes on 8 cores; by run folder eff takes 58, surge 32, bootstrap
       22, light 20, stages 20 and wake 20 minutes over the three corners.
       The tighter tolerance costs about 7% on a held bench; on the surge
       bench it cost three times as much and is not needed there. A settle
       of 6 us and the clamp bench at 80 ps were tried earlier and are not
       converged (pending items ci_time and step).
   * - R16
     - The eff point at 40 ps read 13.16% at ss_cold against 12.59% at
       20 ps, so the step of every RF bench was not converged.
     - High
     - The step is set once in common/rf.inc and scaled by the
       configuration's timing include, and ``make convergence`` reruns each
       RF bench at its main condition at half the step and with every
       settle 3 us longer. Every RF deck but surge solves at a relative
       tolerance of 1e-4, because at ngspice's default of 1e-3 the held figures were
       not converged in the tolerance (failure note 1.21). A whole run at
       20 ps does not fit the time of continuous integration, so the RF
       benches run at 40 ps, and the surge bench at 80 ps.
     - ``make convergence`` at every corner; scratch runs of the eff point
       at relative tolerances of 1e-3, 1e-4 and 1e-5; held runs of the eff
       point to 16 us at every corner
     - Not met (pending item step). ``make convergence`` at every corner
       on 2026-12-23, at 1e-4 (Nunrect benches, section 5):
       storage_clamp, device_voltage and surge_clamp are converged, and
       eff and charge at tt; efficiency_915 moved 0.11 point at ff_hot at
       half the step and 0.12 point at ss_cold with the longer settle.
       output_light at ss_cold read 1.490 V, 1.535 V at half the step and
       1.601 V with the longer settle, and stage_step 0.039, 0.044 and
       0.081 V, so both rows now miss at ss_cold in the whole run and are
       listed. At ss_cold the efficiency read 13.73% at 1e-3, 13.57% at
       1e-4 and 13.59% at 1e-5. The top feeds settle slowly (failure
       note 1.20), so the held figures depend on the settle; a converged
       step and settle for every held bench does not fit the 200 CPU
       minutes of a whole run with the present circuit.
   * - R17
     - At 0 dBm VAUX reaches 2.6 V, and the start-up pull-up from VAUX and
       the detector devices with a gate on VAUX and their body on VSS held
       2.2 to 2.6 V, above the 1.95 V of the 1.8 V devices. device_voltage
       read only the diodes and a few auxiliary pairs.
     - High
     - The start-up pull-up hangs from VSTORE, and the four detector
       devices are thick-oxide nfet_g5v0d10v5. device_voltage now reads
       every terminal pair of every 1.8 V device of the multiplier, and
       thick_device_voltage every pair of the four thick-oxide ones.
     - clamp bench (rows device_voltage, at most 1.95 V, and
       thick_device_voltage, at most 5.5 V, every corner)
     - device_voltage at most 1.806 V (ff_hot) and thick_device_voltage
       at most 2.535 V (ff_hot), from the whole .ci/run on a clean clone (signoff run signoff/nunrect.toml, extracted multiplier, 40 ps).
   * - R18
     - From an empty 100 pF at -10 dBm (range 0, core load) the storage
       creeps at about 0.8 uA while the chain runs uncompensated, because
       the feed bias cannot run from a low VSTORE, and EN rose at 38.3 us
       at ss_cold. model_enable passes only because the model is too fast
       below 0.5 V.
     - High
     - Fixed at -10 dBm; open at -14 dBm from a bias at rest. The rise of
       VAUX at RF start kicks the feed bias's loop
       through a 0.2 pF MIM and a gating diode that leaves a running loop
       alone, and two start feeds driven by VAUX less VSTORE lift the top
       gates before the mirrors run (failure note 1.23, with the attempts).
     - early bench (project row early_charge, the charge into 0.3 V reached
       by a ramp with RF off, at least 4 uA from 0.5 to 5 us after RF
       start, every corner, drawn core); make from-empty (100 pF at
       -10 dBm to EN, each corner, outside CI)
     - Before the fix (make from-empty, extracted, 50 ps): EN at 35.8 us at
       ss_cold, 21.8 us at tt and 15.2 us at ff_hot. After it (whole .ci/run of commit 80d6b1b,
       extracted, 40 ps): early_charge 5.04 uA at ss_cold, 7.12 uA at tt
       and 8.27 uA at ff_hot; make from-empty's point (50 ps):
       EN at 22.2 us at ss_cold, 16.7 us at tt and 14.1 us at ff_hot
       (Nunrect benches, section 3). The fix costs margin on other rows,
       listed in signoff/pending (margin). At -14 dBm VAUX rises too slowly
       to kick: with the held benches brought up by a ramp with RF off
       (R20), multiplier_startup reads -87 to -230 nA at ss_cold in the
       whole .ci/run of commit 8804893, and scratch runs turn positive only
       13 to 15 us after RF start (failure note 1.24; eight attempts in the
       attempts record of multiplier_startup). Listed in signoff/pending.
   * - R19
     - The held figures settle over tens of microseconds, and the top feeds
       run out of headroom under VAUX (VAUX less G6 under 20 mV at ss_cold
       and -10 dBm).
     - High
     - Open. Scratch runs traced the slow part to the start-up boost node
       ST, which decays for about 15 us at ss_cold, and the low VAUX to
       DA2, whose gate drive is only part of the RF swing. A clamped
       bootstrap of DA2's gate lifts VAUX by about 0.15 V and gives 2.4 to
       2.8 uA at -14 dBm and 1.5 V, but ratchets up at ff_hot, where the
       efficiency then falls (failure note 1.22). Not adopted. A low-Vt
       XMKL that ends the ST boost within 1 us left the slow fall at
       ss_cold as it was (14.61% at 9 us to 13.73% at 16 us), so ST is not
       the slow mode there. The start feeds of R18 draw from VAUX as well.
     - make settle (one point of every held bench at each corner, 40 us at
       20 ps, outside CI)
     - Present circuit at ss_cold (make settle, extracted, 20 ps): eff
       within 0.1 point of its 40 us figure (13.47%) only from 14 us,
       bootstrap still rising at 40 us, VAUX less G6 8 to 9 mV at
       -10 dBm (Nunrect benches, section 6). Listed in signoff/pending
       (settle, headroom).
   * - R20
     - Held figures are read before they settle, and output_light's
       straight line from 1.6 to 1.8 V runs across the limiter's knee.
     - Medium
     - Open in part. The light bench now holds 1.7 V as well, so its
       crossing is read between two holds of the multiplier's own. The
       held benches started from an operating point, which is not unique
       for the compensation's bias and had put the feeds running: from
       that start efficiency_915 read 0.93 point higher at ss_cold than
       from a start with the bias at rest (failure note 1.24). No held
       bench starts from an operating point now; the storage comes up with
       RF off and the carrier starts 0.5 us later. Each held bench is
       still to settle for as long as the settle record shows at every
       corner, once the compensation settles fast; the settle record was
       not rerun from the new start.
     - light bench (row output_light); make convergence and make settle
     - Whole .ci/run of commit 80d6b1b: output_light 1.666 V at tt (read
       between the 1.6 and 1.7 V holds; 1.605 V with the straight line to
       1.8 V before), 1.487 V at ss_cold and 1.570 V at ff_hot. Whole
       .ci/run of commit 8804893, from the ramp: efficiency_915 12.74% at
       ss_cold (13.66% before), output_light 1.650 V at tt and 1.027 V at
       ss_cold, where the compensation has not started (R18). Listed in
       signoff/pending (step, and the rows output_light, stage_step,
       multiplier_startup and model_enable).
   * - R21
     - The landing run of commit 2192426 took 7,035 s of CI's 7,200 s on
       a machine about three times slower than one where the thresholds
       bench takes 6 CPU seconds a sample.
     - High
     - Open in part. The held benches run as two halves whose currents
       add: the match and multiplier at the RF step, the housekeeping at
       10 ns (failure note 1.24), for half their CPU time, and their ramp
       with RF off takes 1 us. The budget of 150 CPU minutes on the 6 s
       machine follows a compensation that settles in a few microseconds.
     - CPU time of the whole .ci/run, recorded in Nunrect benches,
       section 1
     - Whole .ci/run of commit 3c7b6a5 on a clean clone with nothing else
       running (2026-12-24): 240.7 CPU minutes in 38.0 minutes on 8 cores,
       at 6.2 s a thresholds sample, about 233 minutes at 6 s a sample,
       above both 150 and 200 (the surge bench now stops at 32 us; the
       early bench, the 1.7 V light hold and the model bench add to it).
       After the halves: the whole .ci/run of commit 27650ac with nothing
       else running used 196.9 CPU minutes in 32.1 minutes at 6.4 s a
       sample, about 185 minutes at 6 s; that of commit 8804893 used 196.1
       minutes in 34.3 minutes at 6.9 s a sample while scratch runs shared
       the machine for about a third of it, about 171 minutes at 6 s; that
       of commit aa96270 used 211.9 minutes in 35.7 minutes on a slower
       machine (7.7 s a sample), about 165 minutes at 6 s; that of commit
       a4c83c9 188.2 minutes in 31.1 minutes at 6.3 s a sample, about 179
       at 6 s; that of commit 9d9645c, with the edges bench, 225.0 minutes
       in 37.1 minutes on a slower machine, about 169 at 6 s. Under 200,
       above 150; listed in signoff/pending (ci_time).
   * - R22
     - EN chattered at the wake point on a slowly rising storage, sleeping
       0.2 V high.
     - High
     - Output sink while EN is high, lift capacitor from EN to TAP.
     - wake_edges, wake_edges_weak
     - One rise, no fall, every corner (whole .ci/run).
