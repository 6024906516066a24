=========================================
Attempts on the multiplier_startup row
=========================================

The row asks for at least 10 nA of net charge into VSTORE held at 0.3, 0.7
and 1.1 V at -14 dBm and 915 MHz, with the compensation biasing itself.
Since the held benches bring the storage up by a ramp with RF off (failure
note 1.24), the bias is at rest when the carrier starts, and at ss_cold the
row reads -86, -147 and -232 nA after its settle of 4 us below 1 V and
9 us at 1.1 V (``signoff sim signoff/nunrect.toml bootstrap --corner
ss_cold``, 2026-12-24, commit 27650ac, extracted, 40 ps); at tt it reads
121, 79 and 1298 nA.

1. Why it misses
================

With RF off VAUX rests 0.14 to 0.3 V below VSTORE. The detector pairs
steer the feed bias into the feeds only once VAUX stands above VSTORE by
enough to overcome their 4:1 (top feeds) and 32:1 (lower feeds) width
ratios, about 50 and 130 mV in weak inversion (estimated, not simulated),
and the gated kick of failure note 1.23 needs a fast rise of VAUX. At -14 dBm the input swing at ss_cold
is about a third of a volt, below the low-Vt diodes' threshold there, so
the auxiliary doubler lifts VAUX by only some 20 mV a microsecond, and the
feeds start about 12 us after RF start. The scratch run of the match and
multiplier alone (the settle record's deck ``benches/settle_core.sp``,
ss_cold, -14 dBm, VSTORE ramped to 0.7 V with RF off, 40 ps, windows of
200 periods ending on each microsecond) read -224 nA at 1 us, turned
positive at 15 us and read 326 nA at 20 us and 1157 nA at 30 us.

2. Attempts
===========

Each attempt is the scratch run above on the extracted multiplier with its
device lines edited (2026-12-24, a run of ``signoff sim`` a variant, 20 us;
the last two columns give the window's net current).
"Positive from" is the first microsecond whose window gives a positive net
current.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - What was tried
     - Positive from
     - At 10 us
     - At 20 us
   * - The drawn circuit, for reference
     - 15 us
     - -54 nA
     - 326 nA
   * - A start diode on the auxiliary pump (nfet_01v8_lvt w=2 l=0.5 from PA
       to VSTORE, gate on VSTORE), so that PA's trough is clamped a
       threshold below VSTORE while DA1, gated by VAUX, is still off
     - 16 us
     - -51 nA
     - 252 nA
   * - The same start diode at w=7, half as wide as DA1
     - 17 us
     - -48 nA
     - 165 nA
   * - VAUX's hold capacitor at 6 by 6 um (0.07 pF) in place of 12 by 12 um,
       so that the weak doubler lifts VAUX sooner
     - 14 us
     - -60 nA
     - 255 nA
   * - VAUX's hold capacitor removed
     - 14 us
     - -55 nA
     - 171 nA
   * - Both auxiliary diodes, DA1 and DA2, as native nfet_03v3_nvt devices
       of the same size (l=0.5), bodies on VSTORE as now, so that the
       auxiliary doubler conducts at this swing
     - 1 us, but not held
     - +42 nA
     - -19 nA
   * - The same with the native devices' bodies on VSS, since a native
       device has no p-well of its own to isolate
     - 2 us, but not held
     - +32 nA
     - -51 nA
   * - The feed bias's PMOS pair (XMP1, XMP2) hung from VAUX in place of
       VSTORE, low-Vt auxiliary diodes as drawn
     - 18 us
     - -31 nA
     - 36 nA
   * - The same PMOS pair on VAUX with the native auxiliary diodes (bodies
       on VSTORE)
     - 1 us, but not held
     - +36 nA
     - -15 nA

None of them starts the compensation within the row's settle. The
auxiliary doubler is itself uncompensated at this swing, so neither its
pump's level nor its load sets the time, and a smaller VAUX capacitance
gains a microsecond at the cost of the ripple that the top feeds see at
-10 dBm (not run). With native auxiliary diodes VAUX stood 0.55 V above
G6 from the first microsecond, yet the net current stayed between -51 and
+44 nA for 20 us and the top gates did not rise. NBR was not probed; the
likely reading is that at 0.7 V the feed bias, a beta multiplier on
VSTORE, passes almost nothing however the detector pairs steer it (failure
note 1.23), so a VAUX that rises early does not by itself start the feeds,
while the native diodes conduct back at the pump's trough. Hanging the
feed bias from VAUX did not help either: with low-Vt auxiliary diodes
VAUX rises no sooner, and with native ones the held efficiency at tt,
-10 dBm and 1.2 V fell from 15.00% to about -0.1% over 16 us (the same
scratch deck at -10 dBm, match and multiplier only), so the native
diodes' reverse conduction rules them out as drawn.

3. Next direction
=================

The attempts show that at -14 dBm neither an earlier VAUX nor a feed bias
hung from it starts the compensation within a few microseconds on this
circuit. Not tried yet: a start path of its own, for example a small
native-device detector on RFIN that charges the top gates' coupling
capacitors directly during the first microseconds and stops once VAUX
clears VSTORE, so that the auxiliary doubler keeps its low-Vt diodes; its
reverse conduction at -10 dBm and the RF-off draw at ff_hot and 1.95 V
would have to be shown against efficiency_915 and rfoff_draw.
