# Common-gate comparator

`irilay/sizing/spice/cmp_cg.spice` holds one high-side comparator with its gate driver, and `irilay/sizing/spice/bias.spice` the bias reference that the two comparators share. Both are schematic-level subcircuits built only from the kit's 5 V devices, one MIM capacitor and one `res_xhigh_po` resistor.

## Circuit

The input is a PMOS common-gate pair. `XMP1` is diode-connected from `vout` and carries the reference current set by `XMN1`. `XMP2` has the same size and gate and its source on `rail`, so it carries that same current when the rail equals `vout` and much more or much less on either side. `XMP2` sits in its own well tied to `rail`, which keeps the pair matched and lets the rail rise above `vctl`. Its drain current is mirrored by a self-cascoded NMOS mirror (`XMND`, `XMNM`) onto the decision node `co`, where it is compared with PMOS currents from `vctl` that come through a common PMOS cascode (`XMPC`). A first inverter on `vctl` and a three-stage driver on `vout`, skewed towards a fast turn-off, drive the switch gate.

The PMOS currents on `co` come from a replica branch on `vctl` (`XMNR`, `XMR1`, `XMR2`), so they do not depend on the drop between `vout` and `vctl`. The width of `XMNM` balances them against the mirrored input current at `rail` = `vout`, which sets the static offset.

| Port | Function |
|---|---|
| `rail` | rail input, source of `XMP2`, and drain side of the switch |
| `vout` | reference input (source of `XMP1`) and driver supply |
| `gp` | switch gate, low while the rail is above `vout` |
| `vctl` | supply of the decision node, feed-forward and first inverter |
| `gnd` | ground |
| `nbias` | gate line of the shared NMOS bias mirror |

| Group | Devices (W/L in um) |
|---|---|
| input pair | `XMP1`, `XMP2` 2/1; reference sink `XMN1` 4.2/2 |
| input mirror | `XMND` + `XMNDB` 0.5/0.5 each; `XMNM` + `XMNMB` 1.87/0.5 each |
| bias lines | bias mirror output `XMNR` 4.2/2; `XMR1`, `XMR2` 1/0.5; keep-alive `XMPA` 0.5/1 |
| decision node | `XMPU` 1/0.5, cascode `XMPC` 2/0.5 |
| feed-forward | `XCF` MIM 5 x 5 um (53 fF); `XMPF`, `XMPK` 0.5/0.5; `XMPG` 6/0.5 |
| off without bias | `XMW` 0.42/1, gate on `rail` |
| first inverter (`vctl`) | P 0.6, N 0.8, L = 0.5 |
| driver (`vout`) | P 4 / N 1, P 8 / N 8, P 64 / N 24, L = 0.5 |

The keep-alive current of `XMPA` holds the input mirror biased while the rail is below `vout`, so turn-on starts from a live node. Its mirrored copy is part of the balance on `co`.

### Slope feed-forward

`XCF` couples the rail into node `f`, which sits between the diode-connected `XMPF` and `XMPK` at a standing current set by the replica. A falling rail draws current out of `f`, `XMPF` supplies it, and `XMPG` copies it twelve-fold onto `co` as an extra pull-up, which turns the switch off early. A rising rail can only starve `XMPF`, and `XMPK` takes the rest, so the effect on turn-on is bounded by the standing current and `f` returns to rest within a nanosecond. At DC no current flows through `XCF`, so the feed-forward adds no static offset.

The advance is close to constant in time, between 2.5 and 2.8 ns at 0.12 V/ns and between 2.8 and 3.2 ns at 0.06 V/ns. The equivalent turn-off offset therefore scales with the slope, about 0.3 V at 0.12 V/ns and zero at DC.

### Without bias

With `dis` high the bias branch opens and `XMO` pulls `nbias` to `gnd`, so every comparator current stops. `XMW`, whose gate is the rail, then pulls `co` to `vctl` and the driver holds `gp` at `vout`. It conducts only while the rail is at least a threshold below `vctl`, so it adds nothing near the crossing. With the bias off the gate is held at `vout` for rails up to 2.86 V (tt), 2.58 V (ss_cold) and 3.2 V (ff_hot), which covers the data phase's mid-level rails, and the storage is drained by under 2 nA.

### Bias

`bias.spice` is one branch from `vctl` through a PMOS switch (`XMS`, gate on `dis`) and a `res_xhigh_po_0p35` resistor 200 um long into a diode-connected NMOS of 4.2/2 um. It sets 1.56 to 1.68 uA over the corners. The weak pull-down on `dis` that the architecture asks for belongs to the rectifier block and is not in this subcircuit.

## Characterisation

`python3 -m irilay.sizing.comparator --write` runs two decks at each corner (tt at 27 C, ss at -40 C, ff at 85 C), each in its own folder with one ngspice thread and at most two runs at once. It writes `irilay/sizing/data/comparator_cg.json`, which records the date, the ngspice version and the command. `load()` refuses a missing, garbled or incomplete table.

- The edge deck drives a reference switch (`pfet_g5v0d10v5` W = 300 um, L = 0.5 um, nf = 12, and 150 um with nf = 6) whose source and well are on an ideal 3.3 V `vout` and whose drain is the rail. The rail is held at 0 V, ramps at 0.12 V/ns (or 0.06 V/ns) to 3.5 V, stays there 10 ns and ramps back. The same deck holds the variants without `XCF` and with `XMNR` or `XMN1` at a tenth of its width, each as its own circuit.
- The gate threshold is `vout` minus the switch's |Vgs| at 0.1 uA per square and |Vds| = 0.1 V. The effective delay is that of a hard switch with the measured on-resistance that passes the same forward charge (turn-on) or the same reverse charge (turn-off). Reverse charge counts while the rail is below `vout` and the gate is more than 0.5 V below `vout`.
- The reverse figure for the budget is slope times the effective turn-off delay squared over 2 x 45 Ohm, against 2 % of the 36.9 pC that one half cycle of 1 mA carries.
- Switching charge is the charge drawn from `vout`, `vctl` and the bias supply over one cycle, less the static current of the off and the on state. The difference between 300 and 150 um gives the part per um of switch width, and the rest is the driver's own.
- The DC deck sweeps the rail in 0.2 mV steps up and down through `vout` to find the static offset (rail minus `vout` where `gp` crosses 1.65 V), and reads the static currents at 0.3 V below and 25 mV above `vout`.

## Results

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch threshold, \|Vgs\| (V) | 0.985 | 1.160 | 0.828 |
| switch on-resistance, 300 um (Ohm) | 24.1 | 20.9 | 26.2 |
| `t_on` to threshold, with / without `XCF` (ns) | 3.15 / 4.18 | 3.02 / 3.98 | 3.24 / 4.29 |
| `t_off` to threshold, with / without `XCF` (ns) | 1.31 / 3.97 | 1.16 / 3.96 | 1.43 / 3.96 |
| effective `t_on` (ns) | 3.03 | 2.89 | 3.15 |
| effective `t_off`, with / without `XCF` (ns) | 1.17 / 3.73 | 1.04 / 3.72 | 1.27 / 3.71 |
| effective `t_off` at 0.06 V/ns (ns) | 1.23 | 1.05 | 1.36 |
| reverse charge through 45 Ohm (%) | 4.97 | 3.92 | 5.82 |
| switching charge, 300 / 150 um (pC) | 2.43 / 1.81 | 2.32 / 1.70 | 2.57 / 1.95 |
| `q_pc_per_um` (fC/um) / fixed part (pC) | 4.14 / 1.19 | 4.10 / 1.09 | 4.16 / 1.32 |
| static offset (mV) | -0.3 | -3.1 | +3.9 |
| `vctl` current, off / on (uA) | 3.59 / 9.29 | 3.24 / 8.66 | 3.94 / 9.76 |
| `vout` current (uA) | 1.65 | 1.59 | 1.72 |
| `rail` current, on (uA) | 2.23 | 2.18 | 2.31 |
| bias branch (uA) | 1.62 | 1.56 | 1.68 |
| `i_static_ua`, one comparator on, with half the bias | 14.0 | 13.2 | 14.6 |
| run time, edge deck / DC deck (s) | 23 / 88 | 20 / 153 | 21 / 94 |

The up and down sweeps give the same offset, so there is no hysteresis. The gate is fully on 25 mV above `vout` at every corner. With one comparator on and the other off, as in DC charging, the two comparators and the bias draw about 20 uA from `vctl`, `vout` and the rail together.

Note that the reference branch (1.6 uA) is drawn from `vout` and the input branch from the rail, because both are inputs of the common-gate pair. A control current measured at `vctl` alone misses about 3.9 uA for each conducting comparator, so the `dc` bench should count all three pins.

## Planted fault

The fault narrows `XMNR`, the bias mirror output that feeds the comparator's `vctl` bias lines, to a tenth of its width (0.42 um). The pull-ups on `co` then fall to a tenth while the input pair keeps its current, so the switch stays on until the rail is 147 to 160 mV below `vout`. The effective turn-off grows to 2.28 to 2.69 ns and the predicted reverse charge to 19 to 26 %, so the reverse-charge row catches it. The table's `bias_tenth` entry holds these figures for the sizing code.

Narrowing `XMN1` instead starves the reference branch, and the switch then never turns on in the edge bench. That fault would show in the PCE and DC rows, not in reverse charge.

## Against the budget

The DC row is met from the comparator's side at every corner. The static offset stays within 4 mV, the gate is fully on at the 15 to 30 mV that a conducting rail sits above `vout`, and the control current costs about 2 % of efficiency.

The turn-off budget is not met. The effective turn-off delay is 1.04 to 1.27 ns against about 0.7 ns, which predicts 3.9 to 5.8 % reverse charge against the 2 % row, with ff_hot the worst. The feed-forward removes 2.5 to 2.8 ns of a 3.7 ns intrinsic delay, and stronger feed-forward did not close the gap in our trials. A 12 um cascode (`XMPC`) brought the tt turn-off to about 0.73 ns but pushed the turn-on past 6 ns.

The turn-on is a second concern. An effective turn-on of about 3 ns is a third of the roughly 9 ns conduction window of a 3.8 V peak with `vout` near 3.5 V, so the `ac` bench should be expected to show the loss in Vout/Vpeak and PCE.

## Open points

- Mismatch is not characterised. The input mirror uses 0.5 um long devices, so the offset spread under the kit's mismatch models needs a run before the `reverse_charge_mismatch` row is trusted.
- The crossing runs (slow and cold, fast and hot at low supply) are not yet made. Every figure here is at `vout` = `vctl` = 3.3 V.
- The alternative comparator is characterised separately, and the choice between the two belongs to the sizing study.
