# Boosted common-gate comparator

`irilay/blocks/cmp_cgb.py` holds candidate A of the comparator study, `cmp_cgb`, a continuous-time common-gate comparator with slope feed-forward whose input stage is biased high only for a fixed time after each turn-on. It is a `DrivenComparator`, built only from the kit's 5 V devices and MIM capacitors, with bias taken from units and fractions of units on `nbias`.

The design misses its main target. On the comparator bench it turns off 3.1 to 3.6 ns late, not early, and inside the rectifier it gives 56 to 65 % reverse charge. The circuit, the figures and every attempt are recorded below so that the study can compare it with candidate B and reuse what was learnt.

## Circuit

The input is the first comparator's zero-offset PMOS common-gate pair. `M2` is diode-connected from `vout`, and `M1` has the same size and gate with its source on `rail`, so the decision node `sense` rises when the rail is above `vout`. Each side sinks half a unit through an NMOS cascode (`MC1`, `MC2`). `sense` is the driver input. The driver is a three-stage inverter chain on `vdrv`, skewed for a fast turn-off (`gp` rising). `drive1` (low while the switch conducts) and `on` (high while it conducts) are nets of that chain, which the rest of the cell senses by gates only.

| Port | Function |
|---|---|
| `rail` | source of `M1`, bottom plate of `CF`, drain side of the switch |
| `vout` | source of `M2` and of the `ref` hold capacitor |
| `gp` | switch gate, low while the rail is above `vout` |
| `vctl` | supply of the bias replica, feed-forward, one-shot and hysteresis |
| `gnd` | ground |
| `nbias` | gate line of the shared bias mirror |
| `vdrv` | supply of the driver chain only (`sense` to `gp`) |

### Boost

While `on` is high and the one-shot runs, six units are added under each cascode (`BR1`/`BS1` with `U12` to `U17`, `BR2`/`BS2` with `U22` to `U27`), so the input stage runs at about 10 uA a side instead of 0.8 uA. The boost is the same on both sides, so it adds no offset. The one-shot is the node `ramp`, held at `vctl` by `OP` while the switch is off and discharged by one unit through `ON` from turn-on. The boost switches `BR1` and `BR2` have their gates on `ramp`, so the boost fades as `ramp` falls. On the bench at tt the units' drains still sit at 0.55 V at the falling crossing, about 8 ns after turn-on, so the boost is still on when it is needed. At DC the switch stays on, `ramp` sits at 0 V, and only the low bias remains.

### Slope feed-forward

`CF` (a 4 x 4 um MIM capacitor between `rail` and `f`) draws current from the diode `FF` while the rail falls. `FG` copies it twice into the diode `GD`, and `GM` copies that eight times onto `sink1` as extra pull-down on `sense`, so the switch starts to turn off before the crossing. `f` idles at the replica's current (`FR1`, `FR2`, `FRS`, about 0.04 uA), and `FK` takes the charge that a rising rail pushes into `f`. `FE`, gated by `drive1`, lets `FG` draw only while the switch conducts, because a linear capacitor from the rail with a gain of 16 otherwise draws about 14 uA over the whole falling half cycle (attempt 6). `GL`, a quarter unit on `g`, swallows `FG`'s standing current, so `GM` carries nothing at DC and the static offset needs no matched current on the `vout` side.

### Hysteresis, bias loss

`H1` and `H2` add a small current from `vctl` into `sense` while `on` is high and `sense` is near the driver's threshold. With `nbias` at 0 V, `NB1` to `NB3` hold `sense` low, so the driver keeps `gp` at `vout`.

The cascodes have their gates on the replica node `r1` (about 2.6 V), not on `vctl`. With the gates on `vctl`, `sink1` followed `sense` up to about 1.9 V at every turn-on, and a probe showed 20 of the 45 uA in `M1` going into that node's capacitance.

Every PMOS body outside the driver is `vctl`. The MIM capacitor `CF` is the one entry with two signal nets, written `("c", name, top, W, L, bottom)`, which the class turns into a MIM capacitor between `f` and `rail`. A layout of this cell would need a MIM capacitor whose bottom plate is not `gnd`.

| Group | Devices (W/L in um, MIM in um) |
|---|---|
| input pair | `M1`, `M2` P 12/0.5; cascodes `MC1`, `MC2` N 0.42/0.5 (gate `r1`); low bias `U11`, `U21` N 2.1/2 (half a unit); `ref` hold `RC` P 4/4 |
| hysteresis | `H1` P 0.84/2 (gate `ref`), `H2` N 0.42/0.5 (gate `on`) |
| boost | `BR1`, `BS1`, `BR2`, `BS2` N 2/0.5; units `U12` to `U17`, `U22` to `U27` |
| one-shot | `OP` P 0.42/0.5, `ON` N 0.42/0.5, unit `U31`, `CR` MIM 3 x 3 |
| replica | `FR1` P 1/0.5, `FR2` P 4/0.5, `FRS` N 0.42/8, decoupling `RD` N 2/2 |
| feed-forward | `CF` MIM 4 x 4 (`f` to `rail`); `FF` P 1/0.5, `FK` P 4/0.5, `FE` P 2/0.5, `FG` P 2/0.5, `GD` N 1/0.5, `GM` N 8/0.5, `GL` N 1.05/2 |
| bias loss | `NB1` P 0.42/8, `NB2` N 0.42/2, `NB3` N 0.42/0.5 |
| driver (`vdrv`) | P 4 / N 0.42, P 4 / N 12, P 64 (nf 4) / N 12 (nf 2), L = 0.5 |

The cell has 50 devices and 19 internal nets. `sense`, `drive1`, `on` and `ramp` swing nearly rail to rail every cycle. `tail1`, `tail2`, `boost1`, `boost2`, `ramp1`, `fs`, `g`, `hyst` and `f` move every cycle by less. The study's placement estimate puts 197 fF of wiring on the 19 nets.

## Bench

The bench drives `pfet_g5v0d10v5` W = 280 um, L = 0.5 um, nf = 14 with its source and well on an ideal 3.4 V `vout`. The gate is reached through a 0 V source. The cell's `vout`, `vctl` and `vdrv` are separate 3.4 V sources, and the cell's `rail` pin has its own 0 V source. Bias comes from the block's bias cell (`build/netlist/rectifier_bias.spice`, `dis` at 0 V) on its own 3.4 V source. Every internal net carries 9 fF to `gnd`. Each run has its own folder, one ngspice thread and `set no_auto_gnd`, with at most three runs at once.

- `ac`: `rail` is max(0, 3.8 sin wt) at 13.56 MHz through 10 Ohm, 24 cycles at a 20 ps step, measured over the last 12. Delays run from the rail's crossing of `vout` to `gp` crossing `vout` minus the switch threshold (0.985, 1.160 and 0.828 V at tt, ss_cold and ff_hot, from `doc/comparator_cg.md`). Reverse charge is counted while the rail is below `vout` and `gp` is more than 0.5 V below `vout`.
- `dc`: the source rises to `vout` + 20 mV in 2 us and holds for 10 us, then sweeps from 50 mV below `vout` to 50 mV above and back, 20 us each. Through the 10 Ohm and the switch, the held rail sits 13 to 14 mV above `vout`.
- `off`: `dis` high, so `nbias` is 0 V, and the rail ramps from 0 to 3.4 V in 10 us.

The bench's generator is kept in `build/cand/cmp_cgb/bench.py`, not in the repository. The figures below are from `python3 build/cand/cmp_cgb/bench.py final ac dc off` on 2026-12-23, on an uncommitted tree at 77e3484.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| turn-on delay (ns) | 4.72 | 4.17 | 5.10 |
| turn-off, after the crossing (ns) | 3.29 | 3.57 | 3.10 |
| bench reverse charge, of forward (%) | 49.0 | 52.0 | 47.6 |
| `vctl` / `rail` / `vout` pin, rectifying (uA) | 2.91 / 4.39 / 4.33 | 2.88 / 4.32 / 4.36 | 2.99 / 4.43 / 4.34 |
| counted in full, rectifying (uA) | 11.63 | 11.57 | 11.76 |
| bias cell (uA) | 1.70 | 1.63 | 1.75 |
| `vdrv` charge / switch gate charge a cycle (pC) | 2.53 / 1.56 | 2.24 / 1.59 | 2.94 / 1.61 |
| static, switch on at DC, `vctl` / `rail` / `vout` (uA) | 0.35 / 0.84 / 0.84 | 0.23 / 0.77 / 0.77 | 0.42 / 0.91 / 0.91 |
| hold at +20 mV: gate on, edges | on, 0 | on, 0 | on, 0 |
| first turn-on in the up sweep (mV) | -8.0 | -5.7 | -10.7 |
| turn-off in the down sweep (mV) | -10.5 | -7.7 | -13.4 |
| edges in the two sweeps | 26 | 18 | 24 |
| bias off: `gp` for rails up to 3.4 V (V) | 3.40 | 3.40 | 3.40 |
| bias off: largest pin current (nA) | 20 | 20 | 20 |

One boost and one turn-on happen each cycle, with no extra edges. The bias-off pin current includes the rail ramp's displacement current through `CF`, about 12 nA by hand.

## In the rectifier

`python3 -m irilay.sizing.candidates study cmp_cgb --out build/study/cmp_cgb` built the rectifier with this cell and the study's wiring estimate. `signoff sim build/study/cmp_cgb/rectifier.toml ac burst --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/study/cmp_cgb/runs/ac` ran on 2026-12-23 on the same uncommitted tree.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| `ac` PCE (%) | 48.7 | 52.5 | 53.1 | >= 70 |
| `ac` vout_ratio | 0.845 | 0.852 | 0.848 | >= 0.82 |
| `ac` reverse charge (%) | 65.2 | 63.3 | 59.9 | <= 2 |
| `ac` drift (%) | -1.14 | -0.58 | -1.27 | within 1 |
| `ac` onset drop (mV) | 109 | 93 | 94 | <= 30 |
| `ac` `vctl` pin (uA) | 7.14 | 7.27 | 7.12 | |
| `ac` rail and `vout` branches, both comparators (uA) | 16.34 | 14.60 | 18.28 | |
| `ac` counted in full, `full_ua` (uA) | 23.48 | 21.87 | 25.40 | |
| `burst` PCE (%) | 51.9 | 54.6 | 55.7 | >= 70 |
| `burst` reverse charge (%) | 61.3 | 60.7 | 56.2 | <= 2 |

Counted in full, the two comparators and the bias draw 21.9 to 25.4 uA. Taking off 2.2 uA for the bias and the ready detector (the architecture's figure, not measured here) leaves 10.6, 9.8 and 11.6 uA a comparator at tt, ss_cold and ff_hot, against 11.6, 11.6 and 11.8 uA on the bench. `signoff sim build/study/cmp_cgb/rectifier.toml dc data resume --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/study/cmp_cgb/runs/dc`, run the same day, met its rows at every corner and in both polarities.

| Row | Range over the corners | Limit |
|---|---|---|
| dc efficiency (%) | 98.08 to 98.62 | >= 93 |
| dc control current (uA) | 3.48 to 5.50 | <= 40 |
| data leakage (uA) | 0.00005 to 0.033 | <= 1 |
| resume drop (mV) | 7.9 to 8.5 | <= 30 |

The same command with `dcstart start` and `--out build/study/cmp_cgb/runs/start` read a DC start of 1.19 to 1.36 us and a cold start of 2.20 to 2.57 us, both against 20 us. The `settle` bench was not run.

## Attempts

Every figure in this list is from the bench above at tt on 2026-12-23, on the uncommitted tree, unless named otherwise.

1. First draw: `M1`, `M2` 2/1, one unit a side, three boost units a side, the feed-forward as in `cmp_cg` (5 x 5 um `CF`, six-fold `FG`) lifting `ref`. The turn-on took 6.8 ns and the turn-off 5.5 ns late, with 9.2 uA in full. `sense` swings from 0 V to the rail, and at a few uA its 20 fF or so make both edges slow.
2. Wider pair (4/1), two units on the one-shot. The ramp fell below the boost switches' threshold within 3 ns, because it shares charge with the unit's drain node at turn-on. The switch then stayed on through the falling half cycle.
3. Boost on the rail side only, as a switched offset (8/1 pair, 3 x 3 um `CF`, ten-fold `FG`). The turn-off stayed 5.9 ns late. A boost offset large enough to matter would also turn the switch off just after each DC turn-on, so the boost was made equal on both sides again.
4. Equal boost of four units, a 3 x 3 um `CR` and a 4 x 4 um `CF` into `ref`. The switch no longer turned off before the rail had fallen far. With the boost on the `vout` side, the feed-forward into `ref` must outrun about 9 uA before `ref` moves, which it never did.
5. A PMOS clamp on `sense` to shorten its swing. `M1` simply supplied the clamp (4.9 uA from the rail), and the turn-off stayed 5.2 ns late.
6. Feed-forward moved to a pull-down on `sink1` through an NMOS mirror, with half a unit of low bias. The turn-off improved to 3.2 ns late, but `vctl` drew 14.3 uA (20.9 uA in full), because the eight-fold copy runs while the rail falls all the way to 0 V.
7. `FG` gated by `drive1`, its standing current matched on `sink2` through a switch gated by `on`, and a 2 x 2 um MIM capacitor from `rail` to `sense`. This gave 9.6 uA in full, a turn-on of 4.5 ns and a turn-off 4.3 ns late. The capacitor on `sense` was later tried on attempt 9's circuit and gave no faster turn-on (5.26 against 5.27 ns).
8. Gains of 8 and 16, boost of six units, a 4 x 4 um `CF`. The turn-off came 4.0, 3.5 and 3.2 ns late for 10.1, 11.5 and 11.9 uA.
9. Gain moved into the NMOS mirror (`FG` 2/0.5, `GM` 8/0.5) to unload `f`, with a stronger driver. This gave a turn-off 2.1 ns late at 11.7 uA, but a turn-on of 5.3 ns. A 6 x 6 um `CF` did no better (2.2 ns late, 13.6 uA).
10. A 12/0.5 pair, a 4 x 4 um `ref` hold and a five-stage driver. No gain (turn-on 5.0 to 5.8 ns, turn-off 2.2 to 2.5 ns late).
11. Cascode gates on `r2`, then `r1`, after the probe on `sink1` described above. On `r2` the boost was starved (8.4 uA, 3.1 ns late). On `r1` with 2 um boost switches the turn-off came 2.3 ns late for 12.5 uA.
12. `FR2` and `FK` at 4/0.5 and a 0.04 uA replica. At all three corners the turn-off came 2.4 to 2.5 ns late with 12.2 uA in full, but DC failed. At tt `sense` parked near the driver's threshold, drawing 48 uA from `vdrv`, and at ff_hot the switch chattered in the hold (151 edges). The cause was the standing current's switch on `sink1` (gated by `drive1`) and its match on `sink2` (gated by `on`), which turn at different points and form negative feedback near the threshold.
13. Both standing-current switches on `on`, and hysteresis. At ff_hot the hold still chattered (144 to 168 edges). A probe showed 2.4 uA in `GM` against 0.49 uA in its match, because two mirrors in series do not track the replica across corners.
14. The drawn design. `GL` swallows the standing current, so nothing needs matching. DC holds at every corner, but the feed-forward's early part is lost in `GL`, and the turn-off is 3.1 to 3.6 ns late.

## Misses

- Turn-off is late at every corner (3.1 to 3.6 ns on the bench), not early. Reverse charge in the rectifier is 56 to 65 % against 2 %, and PCE is 49 to 56 % against 70 %. The onset drop (93 to 109 mV) and the settled drift at tt and ff_hot miss as well.
- Turn-on takes 4.2 to 5.1 ns against about 3 ns.
- The DC thresholds are 6 to 11 mV below `vout` (the switch turns on early). The slow sweeps show 18 to 26 edges, a burst of turn-ons near the threshold while the rail rises, with hysteresis of only 2 to 3 mV.
- The floating MIM capacitor `CF` needs a table entry outside the first comparator's format, and a layout capacitor with its bottom plate off `gnd`.

What limits the design is the swing of `sense`. It moves from near the rail to the driver's threshold, and the driver's first PMOS needs about 1 V of overdrive from a 3.4 V `vdrv`, so the turn-off must move about 20 fF through 1.5 to 2 V. Even with 10 uA of boost this takes close to 2 ns before the driver. The feed-forward's input is the rail's slope while the switch conducts, only 0.06 to 0.09 V/ns, and a linear capacitor from the rail costs its charge over the whole swing unless it is gated. A candidate in this family would need a decision node with a swing of a few hundred millivolts, or a driver input with its threshold near the rail.
