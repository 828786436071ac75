# Irilay

Irilay draws the power path of a wearable sensor node on a two-wire conductive-yarn network, on SKY130's 5 V devices (`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`). It holds layout primitives, and the node's rectifier and power-on reset built from them.

## Build and test

On a fresh machine with the tools below, from the project root:

```
make          # draw every layout, netlist and bench deck, then run signoff on each configuration
make test     # the same build, one CACE parameter, the unit tests, and the same sign-off
```

Both first make their own Python environment in `.venv` (the project with its test and characterisation extras, CACE among them) when it is missing or older than `pyproject.toml`, and run every Python step in it, so they need nothing installed by hand beyond the tools below. `make env` makes that environment alone. It is made from Python 3.11 with tkinter, which CACE imports: the first `python3.11`, `python3.12` or `python3` on PATH that is 3.11 or newer and has tkinter, or the one named by `BASE_PYTHON=PATH`. Debian's own `python3.11` has no tkinter, so a Python built with Tk is needed there, and `make env` stops with a message, before it makes anything, when it finds none. CI uses Python 3.11.7. `make cace` runs the CACE parameter on its own and prints its report, which names the CACE version and the run.

`.ci/run` checks the tools and Debian packages, runs `make test`, then prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches at three corners, planted faults |
| Magic 8.3 | drawing (the kit's device generators) and extraction |
| xschem 3.4 | symbols, schematics and their netlists |
| ngspice 45 | benches |
| netgen, KLayout | used by `signoff` |
| Python 3.11 with tkinter, and numpy, spicelib, klayout, pytest | the library, the guard-ring check and the tests |
| CACE 2.13 | characterisation datasheets in `cace/` (installed by `make test`) |

The kit is found through `PDK_ROOT` (`$PDK_ROOT/sky130A`). `signoff` is the sign-off and nothing here repeats its checks. The last line of its run is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Layout

| Path | Contents |
|---|---|
| `irilay/kit.py` | device names, layers and the rules the generators need |
| `irilay/magic.py` | Magic Tcl writer and batch runner |
| `irilay/xschem.py` | symbol, schematic and netlist writer |
| `irilay/primitives/` | one module for each primitive |
| `irilay/checks/rings.py` | the guard-ring check, the one layout check of our own |
| `irilay/sweep.py` | the parameter sweep that `signoff/primitives.toml` judges |
| `irilay/blocks/` | the rectifier, its comparator and its bias, and the power-on reset (`doc/por.md`), as device lists of kit devices, written as xschem views and netlists by the build; the bias and the rectifier's small cells are also drawn, as rows of devices with a routing channel (`rows.py`, placed by `placement.py`), the chosen comparator and the reset as tiers of such rows joined by metal4 trunks, with resistors and PNPs below (`tiers.py`), and the rectifier's top cell from them and from the switch and MIM primitives (`rectifier_layout.py`) (`doc/rectifier.md`) |
| `irilay/sizing/` | device tables, the comparator candidates, the rectifier's schematic benches and its sizing (`doc/rectifier_sizing.md`), and the reset's threshold budget (`doc/por.md`) |
| `irilay/measure/` | bench post scripts (switch on-resistance, MIM capacitance and resistor value against their hand figures, the rectifier's efficiency and reverse charge from its raw file, the drawn comparator against its design point) and the rectifier's deck writers |
| `irilay/views/` | CACE corner files and the report of a CACE run |
| `benches/primitives/` | bench schematics, the decks netlisted from them, and their hand figures |
| `benches/rectifier/` | the rectifier's testbenches and the decks netlisted from them, and the comparator's own two decks with their schematic reference |
| `benches/por/` | the reset's testbenches and the decks netlisted from them |
| `cace/` | CACE datasheets, their templates and post-processing scripts |
| `xschem/`, `netlist/` | generated symbols, schematics and netlists, committed and compared with each build |
| `signoff/` | sign-off configurations, locked limits and `pending`, the list of what is not met yet |
| `tests/` | unit tests; `tests/faults/` holds the planted faults |
| `doc/` | design notes and the design review |

Layouts (GDS and `.mag`) are written to `build/` only.

## Primitives

Every primitive is a Python class whose constructor takes its parameters, checks them against the kit, and refuses bad input with a `ValueError` before anything is written.

```python
from irilay.primitives.switch import PowerSwitch
from irilay import magic

switch = PowerSwitch("p", w=300, finger_w=25, l=0.5)
magic.run(switch.layout(), "build/gds", "build/runs")
```

| Primitive | Parameters | Ports |
|---|---|---|
| `Transistor` | type `n` or `p`, total W, L, fingers | `d g s b` |
| `GuardRing` | `substrate` or `nwell`, inner box width and height, ring width | `tap` |
| `PowerSwitch` | type, total W, finger W, L | `d g s b`, and `sub` (outer substrate ring) for `p` |
| `InterdigitatedPair` | type, finger W, L, fingers per side (even), pattern `ABAB` or `ABBA`, dummies | `da db ga gb s b` |
| `CommonCentroidPair` | type, finger W, L, 2 x 2 or 4 x 4 units, dummy ring | `da db ga gb s b` |
| `RatioedMirror` | type, finger W, L, ratio (n, m) of identical units, dummies | `in out s b` |
| `MimArray` | unit W and L (2 to 30 um), rows, columns, dummy ring | `top bottom` |
| `Resistor` | `res_xhigh_po` width (0.35, 0.69, 1.41, 2.85 or 5.73 um), length of each segment, segments | `p n b` (b: substrate ring) |

Widths and lengths are in um, on a 10 nm step. A transistor's fingers are strapped on metal 2 (drains above, sources below) with the gates strapped on metal 1 at both ends, and it sits in its body-tap ring. A power switch is a transistor with wide straps, and a PMOS switch has an outer substrate ring. Cells named `sw_` are power switches and `cmp_` comparators, and `make rings` fails any of them drawn without its guard rings (`doc/ring_check.md`).

After a change to a generator, `make views` refreshes the committed views.
