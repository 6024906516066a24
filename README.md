# Nunrect

Nunrect is a UHF energy-harvesting front end for SKY130. It converts the
carrier of a dock reader (860 to 960 MHz) into charge on the storage
capacitor of a battery-assisted RFID logger, through a fixed L-match and a
threshold-compensated six-stage Dickson multiplier of nfet_01v8_lvt diodes.
A reference, a hysteretic monitor, a shunt limiter and a load switch run from
the same storage rail (VSTORE, 0 to 1.95 V, 0 to 70 C).

## 1. Block diagram

The blocks and the nets between them are shown below.

```
 RF (50 ohm) --[coil, Q 15]--+-- RFIN --> multiplier, 6 doubler stages -------+------------- VSTORE (storage)
                             |              ^ Vb per diode (replicas)          |    |        |         |
                           C_match          +-- feeds <-- VAUX (aux doubler)  |    |        |         |
                                                                          reference monitor limiter  load switch
                                                                         PBIAS,NBIAS EN,ENB  shunt    VSTORE -> VCORE
                                                                                  (RANGE,VREF)(LIMTAP)  (ENB)
```

Each block is one hand-written subcircuit under `circuits/`, and the top
level `nunrect` (ports RF VSTORE VCORE EN RANGE VREF VSS) is
`circuits/nunrect.spice`.

| Cell | File | Contents |
|---|---|---|
| nunrect_match | `circuits/nunrect_match.spice` | 50 nH coil with the loss of Q 15 at 915 MHz, 0.2 pF MIM shunt |
| nunrect_rectifier | `circuits/nunrect_rectifier.spice` | six doubler stages, one replica per D1 gate, auxiliary doubler for VAUX, RF-gated feed bias, deep n-well islands |
| nunrect_reference | `circuits/nunrect_reference.spice` | weak-inversion beta multiplier (K=8, 3.6 Mohm res_high_po, pfet_01v8_lvt unit) with start-up |
| nunrect_monitor | `circuits/nunrect_monitor.spice` | 10 Mohm string with range taps, transmission-gate tap selection, two-stage comparator, buffer |
| nunrect_limiter | `circuits/nunrect_limiter.spice` | one-stage amplifier with a tail driven by LIMTAP, nfet_01v8 shunt |
| nunrect_switch | `circuits/nunrect_switch.spice` | pfet_01v8 load switch, w=48 l=0.17 |

## 2. Results

Nothing is drawn yet, so every figure below is from the schematic, and the
rows that the specification judges on the extracted core are not signed off
by these figures. The RF rows come from one whole `signoff run signoff/nunrect.toml`
on a clean clone, at the tt, ss_cold and ff_hot corners, made before the
two-stage comparator, the low-Vt bias unit and the limiter's wider mirrors
went in. The rows of the reference, monitor and limiter (and the wake bench's
rows) were rerun after those changes, one bench at a time with
`signoff sim signoff/nunrect.toml BENCH --corner CORNER` at tt, ss_cold and
ff_hot (wake at tt and ss_cold only). "Worst" is the worst corner and
condition of the row, and `signoff/pending` lists every row not yet met, with
its figure, and every part not built yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| efficiency_915 | at least 12% | 13.2% | ss_cold, 915 MHz, schematic (15.8% at tt) |
| efficiency_band | at least 7% | 10.7% | ss_cold, 960 MHz, schematic |
| efficiency_stretch | at least 20% (stretch) | 15.8% | tt, 915 MHz, schematic |
| output_light | at least 1.5 V | 1.61 V | ss_cold, schematic |
| multiplier_startup | at least 10 nA | 418 nA | ss_cold, 1.1 V held, schematic |
| storage_clamp | at most 1.95 V | 1.800 V | ss_cold, clamp bench, schematic (tt and ff_hot not rerun, at most 1.834 V in the whole run) |
| enable_rise | at most 5 us | 2.56 us | ss_cold, wake bench, schematic (2.03 us at tt; ff_hot not rerun, 1.71 us in the whole run) |
| main_function_tt | at least 1.14 V | 1.798 V | tt, wake bench, schematic |
| main_function | at least 1.14 V | 1.798 V | tt, wake bench, schematic (1.811 V at ss_cold; ff_hot not rerun, 1.801 V in the whole run) |
| enable_quiet | at most 0.1 V | 15.0 mV | ss_cold, 1 us ramp, range 1, ramp bench, schematic |
| wake_range0 | 1.14 to 1.26 V | 1.202 to 1.233 V | 30 samples at each corner, thresholds bench, schematic |
| sleep_range0 | 0.95 to 1.05 V | 0.988 to 1.014 V | 30 samples at each corner, thresholds bench, schematic |
| wake_range1 | 1.425 to 1.575 V | 1.502 to 1.540 V | 30 samples at each corner, thresholds bench, schematic |
| sleep_range1 | 1.1875 to 1.3125 V | 1.235 to 1.267 V | 30 samples at each corner, thresholds bench, schematic |
| iq | at most 500 nA | 211.3 nA | tt, 1.2 V, range 1, iq bench, schematic |
| limiter_stability | at least 45 degrees | 55.5 degrees | ss_cold, 1 nF, 200 uA, loop bench, schematic |
| reference_startup | at most 50 us | 11.7 us | ss_cold, 1 us ramp, startup bench, schematic |
| model_enable, model_agreement | at most 30 us, at most 15% | not built | |

The project adds rows of its own, with the following figures. rfoff_draw,
surge_clamp and stage_step come from the whole run, the others from the
`signoff sim` runs named above.

| Row | Limit | Worst | Where |
|---|---|---|---|
| rfoff_draw | at most 100 nA | 99.7 nA | ff_hot, 1.5 V, schematic |
| device_voltage | at most 1.95 V | 1.52 V | tt, 0 dBm, schematic |
| surge_clamp | at most 1.95 V | 1.877 V | ss_cold, empty 1 nF at 0 dBm, schematic |
| stage_step | at least 0.05 V | -0.085 V | ss_cold, -14 dBm, 1.0 V held, schematic (pending) |
| reference_draw | at most 45 nA | 41.2 nA | tt, startup bench, schematic |
| reference_current | at least 15 nA | 16.8 nA | ss_cold, startup bench, schematic (21.6 nA at tt, 30.6 nA at ff_hot) |
| reference_current_mismatch | at least 15 nA | 16.7 nA | tt, 10 samples, startup bench, schematic |
| clamp_mismatch | at most 1.95 V | 1.930 V | tt, 500 uA, 30 samples, clamppoint bench, schematic (1.815 V at least) |

## 3. Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make` | runs the whole harvester at typical (schematic) and prints its efficiency at 860, 915 and 960 MHz and its enable time |
| `make test` | the test command of continuous integration: the Tcl unit tests, the pending list and `signoff run signoff/nunrect.toml` |

`make from-empty` runs the start from an empty storage at -14 dBm at each
corner. It takes about 100 us of carrier a corner and is kept out of
continuous integration. `make crossings` runs the shortest bench of the
reference, monitor and limiter at the corner crossings of
`benches/crossings.toml`, also outside continuous integration.

## 4. Ports

The IP has the following ports.

| Port | Direction | Function |
|---|---|---|
| RF | input | antenna, -14 to 0 dBm available, 50 ohm |
| VSTORE | inout | storage capacitor and supply of the IP |
| VCORE | output | core rail, VSTORE through the load switch while EN is high |
| EN | output | core enable, high between wake and sleep |
| RANGE | input | VSS for range 0 (wake 1.2 V, sleep 1.0 V), VSTORE for range 1 (wake 1.5 V, sleep 1.25 V) |
| VREF | input | 0.6 V from the bench, gate load only |
| VSS | ground | substrate and ground |

## 5. Tools

The project needs the following tools on PATH.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | every bench, with the SKY130 models under `$PDK_ROOT/sky130A` |
| tclsh with tcllib | the bench post step `scripts/crossing.tcl` and the unit tests (tcltest) |
| make, patch, rsync | the Makefile, planted faults and the copy of the locked limits |

`.ci/run` installs the Debian packages that are missing (tcl, tcllib, make,
patch, rsync) and then calls `make test`. The locked limits are copied into
`signoff/nunrect.limits.toml` and are never edited here.

## 6. Further documents

- `doc/design_review.rst`: findings of the plan's review and the run that covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `benches/README.rst`: what each bench does, what it costs, and the record of the from-empty run.
- `doc/crossings.rst`: the housekeeping benches at the corner crossings.
- `doc/attempts/stage_step.rst`: the attempts made on the stage_step row.
