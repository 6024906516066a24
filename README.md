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
| nunrect_reference | `circuits/nunrect_reference.spice` | weak-inversion beta multiplier (K=8, 3.6 Mohm res_high_po) with start-up |
| nunrect_monitor | `circuits/nunrect_monitor.spice` | 10 Mohm string with range taps, transmission-gate tap selection, comparator, buffer |
| nunrect_limiter | `circuits/nunrect_limiter.spice` | one-stage amplifier with a tail driven by LIMTAP, nfet_01v8 shunt |
| nunrect_switch | `circuits/nunrect_switch.spice` | pfet_01v8 load switch, w=48 l=0.17 |

## 2. Ports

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

## 3. Results

The table below holds the figures of the current schematic. Each names its
bench, corner and netlist. The figures at every corner come from the whole
sign-off run; `signoff/pending` lists every row not yet met, with its figure,
and every part not built yet. Nothing is drawn yet, so no figure is from an
extracted netlist.

RESULTS_TABLE

## 4. Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make` | runs the whole harvester at typical (schematic) and prints its efficiency at 860, 915 and 960 MHz and its enable time |
| `make test` | the test command of continuous integration: the Tcl unit tests, the pending list and `signoff run signoff/nunrect.toml` |

`make from-empty` runs the start from an empty storage at -14 dBm at each
corner. It takes about 100 us of carrier a corner and is kept out of
continuous integration.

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
- `benches/README.rst`: what each bench does and what it costs.
