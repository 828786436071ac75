# Power-on reset

The reset holds the node's digital core in reset (`rst_n` low) until `vdd`, the storage node, rises through 2.6 V, and asserts it again on the way down after at least 100 mV of hysteresis on a slow fall. The comparator needs microseconds to respond, so a faster fall asserts reset lower, and one that takes `vdd` below the comparator's working range first can leave `rst_n` high until the collapse hold pulls it to `gnd` as `vdd` nears 0 V (Circuit, below): with `vdd` held at 0.8 V after a 10 us fall, `rst_n` was still high 20 us later at ss_cold and at -40 C with tt and ff devices (study runs on the extracted block, 2026-12-24). It is built from kit devices only (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `res_xhigh_po_0p69` and the vertical PNP `pnp_05v5_W3p40L3p40`), drawn from the project's primitives, and held to its rows after extraction at the three corners (Layout, below).

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | the storage node |
| `gnd` | supply | node ground |
| `rst_n` | out | low holds the digital core in reset, in the `vdd` domain |

## Circuit

`irilay/blocks/por.py` lists the block's 71 devices, and `python3 -m irilay.build` writes its xschem views and netlist. The reference and divider sizes are imported from the budget below, so the two cannot drift apart.

| Part | Devices (W / L in um) |
|---|---|
| reference loop | NMOS pair 20 / 10, PMOS mirror 20 / 20; PNPs Q1, Q2 (eight units), Q3; R1 and R2 |
| start-up | a long PMOS pull-up (0.42 / 20) and a short one (0.42 / 0.5) charge `st`, which pulls the mirror on through 0.42 / 4; `st` falls once `ref` and the loop's drain are up (NMOS 1 / 2 and 1 / 0.5) |
| divider | top leg of seven segments, the hysteresis segment, and the bottom leg as one resistor instance of six segments |
| hysteresis switch | NMOS 1 / 0.5 across the hysteresis segment, gate `rst_n` |
| droop filter | NMOS 10 / 8 as a capacitor on the divider's tap, against its 2.5 MOhm |
| comparator | NMOS pair 10 / 4 on a 100 nA tail (four units of 2 / 10), PMOS mirror load 4 / 10, a 2 nA pull-up (0.42 / 20) on its output |
| second stage and output | NMOS 1 / 1 against a PMOS copy 5 / 20, a hold on its output while `st` is high, gate capacitors of 4 / 4, and two inverters of 1 / 1 |
| collapse hold | an NMOS diode 0.42 / 1 from `vdd` charges `vkeep` onto a gate capacitor of 4 / 4; a PMOS 1 / 0.5 in an n-well of its own on `vkeep`, its gate on `vdd`, raises `coll`; two NMOS 1 / 0.5 on `coll` pull `o2` and `rst_n` to `gnd`; an NMOS 0.42 / 10 on `vdd` holds `coll` at `gnd` while the supply is up |

While the supply is low the reference can rest starved, with `ref` under the loop's drain. `st` therefore also holds the second stage's output in reset, and the start-up pull-up turns off once reset is released, which adds 0.5 to 0.7 uA while the reset is held near 2.4 V. The 2 nA pull-up holds the comparator's output at reset while the pair settles after start-up. Without it the 10 us ramp at ff_hot released at 1.71 V. It costs about 20 mV of offset, which raises the release.

A supply that falls to 0 V in microseconds leaves `o2` and `rst_n` a few hundred mV above `gnd` and the start-up's nodes below it, and at tt and colder no device conducts enough to bring them back within tens of microseconds. Without more, on the next rise `o2` reads as released before the start-up can raise `st`, and `rst_n` rises long before the release (Outage, below). The collapse hold stores the supply's highest level less an NMOS threshold on `vkeep` (2.16 V with `vdd` at 3.3 V at ss_cold), which its diode cannot give back once `vdd` falls, and the PMOS that senses it sits in its own n-well so that its source has no diode into `vdd`. As `vdd` falls, that PMOS drains `vkeep` into `coll`, which the clearing NMOS holds at `gnd` while `vdd` is over an NMOS threshold, so `vkeep` follows `vdd` down a PMOS threshold above it. Under that threshold `coll` rises to `vkeep` (1.63 V after the 10 us fall at ss_cold) and pulls `o2` and `rst_n` to `gnd`, where they stay through the outage. On the return `coll` is cleared once `vdd` passes an NMOS threshold, with `o2` still low, so that the start-up raises `st` as on a first rise. While the supply is up `coll` sits at `gnd` and the hold draws only leakage. It does not assert the reset on a fall: the comparator does that near 2.4 V on a slow fall, and the hold acts only once `vdd` is under an NMOS threshold. On the 1.2 ms ramp from 4 V at ff_hot `coll` never reached 1 V.


## Threshold budget

`python3 -m irilay.sizing.por` works the budget from a device table and prints it, and writes `build/sizing/por.json`. It exits non-zero when a bound is missed. The table, `irilay/sizing/data/por_devices.json`, is written by `python3 -m irilay.sizing.por_devices --write` from ngspice operating points on the kit's devices at the three locked corners, with a fixed-seed mismatch run of 50 pairs for each matched device.

The threshold comes from a reference on the kit's vertical PNP `pnp_05v5_W3p40L3p40`. A PTAT current, delta-VBE over R1 between one unit and eight units, is forced by an NMOS pair and a PMOS mirror, and a third branch drives R2 into a third PNP, so the reference is VBE plus (R2/R1) delta-VBE. The larger PNP was chosen because the kit gives it about 0.13 of the smaller one's mismatch in saturation current. R2/R1 = 9.46 gives the least spread of the reference over the three corners. A `res_xhigh_po` divider of about 10 MOhm (0.69 um wide) scales `vdd` into a comparator with an NMOS input pair at a 100 nA tail, and a switch shorts one segment of the top leg once reset is released, which gives the hysteresis.

| Part | Size at tt |
|---|---|
| R1 | 0.546 MOhm, one segment |
| R2 | 5.17 MOhm, seven segments |
| divider, top leg | 5.05 MOhm, seven segments |
| divider, hysteresis segment | 0.488 MOhm |
| divider, bottom leg | 4.46 MOhm, one instance of six segments |
| estimated quiescent current | 0.66 uA at 2.6 V |

Budget at each corner (`python3 -m irilay.sizing.por` at commit 04361a8):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| reference at the release | 1.1549 V | 1.1540 V | 1.1538 V |
| reference against supply | 73.7 mV/V | 67.5 mV/V | 78.6 mV/V |
| release, nominal | 2.590 V | 2.588 V | 2.587 V |
| assert, nominal | 2.440 V | 2.440 V | 2.435 V |
| hysteresis | 150.0 mV | 147.6 mV | 151.8 mV |
| divider mismatch, 3 sigma | 9.9 mV | 9.7 mV | 10.0 mV |
| comparator offset, 3 sigma at `vdd` | 23.7 mV | 22.0 mV | 24.9 mV |
| reference mismatch, 3 sigma at `vdd` | 111.7 mV | 100.8 mV | 119.5 mV |
| ramp error, 1.2 ms ramp | 23.5 mV | 20.6 mV | 25.7 mV |
| release, lowest and highest | 2.475 to 2.728 V | 2.484 to 2.712 V | 2.465 to 2.735 V |
| hysteresis, lowest | 144.6 mV | 142.7 mV | 146.0 mV |
| release with the bottom leg a fifth shorter | 3.032 V | 3.021 V | 3.036 V |

The window lies inside 2.35 to 2.85 V at every corner, centred on 2.600 V. The reference's own mismatch dominates, mostly the loop's mirror and pair. Because the reference follows the supply, every mismatch term is widened by k / (k - dVref/dvdd), about 1.2 times. The planted fault moves the release above 2.85 V at every corner and stays below the ramp's 4 V top. It moves the release by 442 mV at tt, more than the quarter of (release minus reference) that a fixed reference would give, because the reference rises with the supply.

The comparator's terms are estimates. Its offset comes from the input pair's mismatch alone, and its ramp error from an assumed 20 fF first-stage node that must swing 1.3 V on the 100 nA tail. On the 10 us and 1 us ramps that estimate is 0.35 V and 1.8 V, which delays the release and only helps `held_low`, so those ramps are printed and not held to the window.

The rejected MOS-only reference, the VGS of an NMOS of 2 um by 10 um at a fixed 100 nA centred on the same window, releases at 2.577 / 2.877 / 2.303 V at tt / ss_cold / ff_hot and leaves the window at ss_cold and ff_hot, even with its bias held fixed.

### Against a simulation

`python3 -m irilay.sizing.por --check --samples 40 --write` runs the reference and the divider on the kit's devices at tt, with an ideal comparator, an ideal hysteresis switch and an ideal start-up current (a study deck, not a block), on a ramp from 0 to 4 V in 1.2 ms, and records the result in `irilay/sizing/data/por_check_tt.json`.

| Figure at tt | Budget | Simulated | Difference |
|---|---|---|---|
| reference | 1.155 V | 1.143 V | +1.0 % |
| branch current | 101.6 nA | 99.5 nA | +2.1 % |
| release | 2.590 V | 2.562 V | +1.1 % |
| assert | 2.440 V | 2.415 V | +1.0 % |
| hysteresis | 150.0 mV | 147.5 mV | +1.7 % |
| release with the bottom leg a fifth shorter | 3.032 V | 2.987 V | +1.5 % |
| release mismatch, 3 sigma over 40 seeds | 112.1 mV | 114.9 mV | -2.4 % |

Every figure agrees within 2.5 %. The 40 simulated samples released between 2.496 and 2.632 V.

## Results at schematic level

The benches are described in `benches/por/README.md`. Figures from `signoff run signoff/por.toml` at commit 4fb2c06 on 2026-12-22, on the schematic:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `release` (1.2 ms ramp) | 2.35 to 2.85 V | 2.619 V | 2.624 V | 2.602 V |
| `hysteresis`, read on the 1.2 ms ramp, so it includes the comparator's delay on both edges; the static hysteresis is smaller | >= 100 mV | 186.7 mV | 197.3 mV | 168.8 mV |
| `held_low`, 1.2 ms / 10 us / 1 us ramp | -0.1 to 0.5 V | 0.005 / 0.011 / 0.013 V | 0.010 / 0.014 / 0.016 V | 0.002 / 0.008 / 0.011 V |
| `droop`, from 3.0 and 3.3 V | 0 trips | 0, 0 (lowest `rst_n` 2.700, 3.000 V) | 0, 0 | 0, 0 |
| `droop_near_release`, 20 mV above the release | 0 trips | 0 (settled at 2.639 V) | 0 (2.644 V) | 0 (2.623 V) |
| `quiescent` (stretch) | <= 1 uA | 0.828 uA | 0.627 uA | 1.086 uA |

Over the 40 mismatch samples at tt the release lies between 2.455 and 2.684 V (mean 2.614 V, sigma 43.3 mV), and the hysteresis between 174.9 and 191.2 mV. The stretch row on the quiescent current is missed at ff_hot, and stands in `signoff/pending` as a project row, since a stretch row gates nothing.

On the 10 us and 1 us ramps the release comes late, as the budget's ramp estimate says: at 3.13 / 2.70 / 3.89 V on the 10 us ramp, and not within the 1 us ramp's 4 V at all (the bench prints 9 V). Those ramps are held only to `held_low`, which they meet.

With the divider's bottom leg a fifth shorter (`tests/faults/divider_short_fifth.patch`) the release moves to 3.051 / 3.063 / 3.029 V, and the `divider_short_fifth` fault fails `spec:release` at every corner. The budget predicted 3.032 / 3.021 / 3.036 V.

### Against the budget and a hand figure

The block releases 29 / 36 / 15 mV above the budget's nominal release, and its hysteresis is 19 to 47 mV larger than the budget's 150 mV (within 20 % at tt). The budget leaves out the comparator's offset from its 2 nA pull-up and its delay on the ramp.

At tt the reference read in the same run at the release is 1.14654 V (a study copy of the `ramp` deck that also prints the reference and the divider's tap). Divided by the budget's divider ratio of 0.445970, it gives a release of 2.5709 V by hand, 47.9 mV (1.9 %) below the bench's 2.6188 V. The tap sits 28.5 mV above the reference at the crossing, the comparator's offset and its delay on the ramp, which is 64 mV at `vdd`. The tap's ratio to `vdd` there is 0.44873, 0.62 % above the budget's, which takes back about 16 mV. The two account for the difference.

### Droops

The droop that matters starts just above the release voltage, when the core has just been released while a large storage is still charging and its first load burst pulls the supply down. The `droop_low` bench first finds the release on a slow rise, then settles 20 mV above it and applies three 300 mV droops of 50 ns. The lowest `rst_n` in that run is 2.34 V (tt), where it follows the supply without tripping.

The design review asked for a run with the droop filter removed, which must trip. It does not: with the filter device deleted from a study copy of the netlist, `droop_low` still reads no trip at tt and ss_cold, and none with a comparator ten times faster, nor with the divider's impedance cut to a tenth. The reference falls with the supply during a fast droop (1.147 V to 1.086 V for 300 mV), so the tap stays about 2 mV above it throughout. The bench itself catches a reset with no filtering: a stand-in with a fixed threshold at 2.6 V trips in all three droops (a unit test in `tests/test_por.py`). The miss stands in `signoff/pending` as `irilay:review:droop_filter`, because the bench cannot show that the filter is needed.

### Crossings

The four benches were run once on the schematic at three crossings of the locked corners (`signoff sim --schematic` on study configurations that add the corners, tree of commit 5752292): fast and hot at a low supply (ff, 85 C, 3.0 V for `quiescent`, res and cap low), slow and cold with fast passives (ss, -40 C, res and cap low), and fast and hot with slow passives (ff, 85 C, res and cap high).

| Crossing | release (1.2 ms) | hysteresis (1.2 ms, with the comparator's delay on both edges) | highest early `rst_n` | droop trips, from 3.0 / 3.3 V | `droop_low` trips | quiescent |
|---|---|---|---|---|---|---|
| ff, 85 C, 3.0 V, res and cap low | 2.602 V | 168.8 mV | 0.011 V | 0 / 0 | 0 | 1.033 uA |
| ss, -40 C, res and cap low | 2.608 V | 180.7 mV | 0.016 V | 0 / 0 | 0 | 0.841 uA |
| ff, 85 C, res and cap high | 2.631 V | 182.7 mV | 0.010 V | 0 / 0 | 0 | 0.814 uA |

Every binding row is met at the three crossings. The quiescent current, a stretch row, is over 1 uA at the low-supply crossing as at ff_hot.

### Time

`signoff run signoff/por.toml` took 181 s of wall time on two cores (`taskset -c 0,1`) and 98 s on four. A 1.2 ms `ramp` run takes 3.7 s on one core at tt, and `droop_low`, the longest bench, 28 to 33 s.

## Layout

`draw_layout` in `irilay/blocks/por.py` draws the reset from the same device list that gives its schematic, with the compact tiers of `irilay/blocks/tiers.py` (rectifier note, The chosen comparator drawn) and parts below them:

- **Tier 1, the reference loop and the start-up**: the PMOS mirror `M3`, `M4`, `M5` side by side with `MSU1` and `MSU2`; the NMOS pair `M1`, `M2` drawn matched, A B B A in units of half width between dummies, with `MST`, `MSN1` and `MSN2`.
- **Tier 2, the comparator, the bias copy and the output**: the comparator's pair `MA`, `MB` drawn matched A B B A; its load `ML1`, `ML2` side by side; the tail's units, the bias copy, `MO1`, `MP2`, the hysteresis switch, the droop filter `MF1`, the hold, the gate capacitors and the inverters.
- **Tier 3, the collapse hold**: `MCS` alone in an n-well ring on `vkeep`; below it the diode `MKP`, the capacitor `MCK`, `MCC` and the two pull-downs `MDO` and `MDR`.
- **Below the tiers**, left to right: each resistor leg (`R1`, `R2`, the divider's top leg `RT`, hysteresis segment `RH` and bottom leg `RB`) as one `res_xhigh_po_0p69` series resistor of its segments in its own substrate ring, its two ends rising on metal4 to their tracks; then the PNPs from the primitive `irilay/primitives/pnp.py`: `Q1` and the eight units of `Q2` as the 1:8 common-centroid array (`Q1` the centre unit), and `Q3` alone. The resistor legs are read from the device list, so a patch that changes a leg's segments, as the fault `divider_short_fifth` does to the bottom leg, changes the layout and the schematic alike (a unit test applies the patch to a copy and finds the six bottom segments drawn a fifth shorter).
- Every PMOS body but that of `MCS` is `vdd`, in the n-well rings of the first two tiers; every NMOS sits in its tier's substrate ring on `gnd`; `vdd`, `gnd` and `rst_n` are labelled on metal4 pins at the top edge.

Drawn matched, and why: the loop's NMOS pair `M1`, `M2`, whose mismatch appears across `R1` amplified by R2/R1 into the reference; the comparator's pair `MA`, `MB`, whose offset adds to the threshold directly; and `Q1` against the eight units of `Q2`, whose ratio sets delta-VBE, in the common centroid that cancels a gradient across the array. The PMOS mirror of three and the comparator's load are drawn side by side, not interdigitated: their devices are 20 um and 10 um long, A B B A with dummies would more than double the tier's length, and the budget's mismatch run puts most of the spread in the reference's PNPs and pair (Threshold budget, above).

`signoff run signoff/por.toml -j 6` on the tree of 658a1b9 with the collapse hold (2026-12-24, cores 2 to 7) passed drc (KLayout and Magic), lvs (71 devices, three ports) and pex and ran every row on the extracted netlist, with 40 mismatch samples for the two mismatch rows: SIGNOFF PASS. `signoff run signoff/por.toml --only faults -j 6` on the same tree caught both planted faults. The cell is 120.1 um by 360.5 um, 43,312 um2 by signoff's figure, most of it the resistor legs of up to 236 um segments below the three tiers of about 120 um.

### Results after extraction

The same run, beside `signoff sim --schematic` of every bench on the same tree and day:

| Row | Limit | tt, schematic / extracted | ss_cold | ff_hot |
|---|---|---|---|---|
| `release` | 2.35 to 2.85 V | 2.619 / 2.643 V | 2.624 / 2.652 V | 2.602 / 2.622 V |
| `release_mismatch`, 40 samples at tt | 2.35 to 2.85 V | | extracted 2.562 to 2.791 V, mean 2.655 V, sigma 44.5 mV; schematic 2.461 to 2.696 V | |
| `hysteresis`, read on the 1.2 ms ramp, so it includes the comparator's delay on both edges; the static hysteresis is smaller | >= 100 mV | 186.7 / 222.4 mV | 197.5 / 240.0 mV | 168.3 / 197.5 mV |
| `hysteresis_mismatch`, 40 samples at tt | >= 100 mV | | extracted 216.3 to 228.8 mV; schematic 178.5 to 191.8 mV | |
| `held_low`, worst of the 1 us, 10 us and 1.2 ms ramps | -0.1 to 0.5 V | 0.015 / 0.060 V | 0.017 / 0.072 V | 0.012 / 0.048 V |
| `droop`, `droop_near_release` | 0 trips | 0 / 0 | 0 / 0 | 0 / 0 |
| `release_fast_hold` (our own, below) | <= 19 us | 7.46 / 10.75 us | 8.67 / 13.02 us | 6.85 / 9.52 us |
| `outage_held_low` (our own, Outage below), worst of four cases | -0.1 to 0.5 V | 0.00003 / 0.006 V | 0.002 / 0.017 V | 0.00003 / 0.0001 V |
| `outage_held_low_cold`, tt and ff devices at -40 C | -0.1 to 0.5 V | 0.002 / 0.015 V | | 0.00002 / 0.013 V |
| `quiescent` (stretch) | <= 1 uA | 0.828 / 0.828 uA | 0.627 / 0.627 uA | 1.087 / 1.087 uA |

Every binding row is met after extraction. The extracted reset releases 20 to 28 mV higher than its schematic and its hysteresis is 29 to 43 mV larger; no run has split the cause. By reasoning, not by a run: on the 1.2 ms ramp the wiring's capacitance cannot delay the comparator by more than a few mV of supply, so the shift is more likely a DC one, in the reference or the divider as extracted. The quiescent current is what it was before the collapse hold (0.828 / 0.627 / 1.086 uA in the run on 995865e), since the hold draws only leakage while the supply is up. The mismatch samples are not the draws of the run before it: the netlist holds six more devices, so each seed's draws fall on other devices. Sample 16, the highest at 2.791 V, reads the same release with the hold's two pull-downs gated off (its deck run again both ways).

The planted fault `divider_short_fifth` rebuilds the layout with the bottom leg's six segments a fifth shorter and fails `release` at every corner: 3.077 / 3.094 / 3.049 V against 2.85 V. The fault `collapse_hold_open` (`tests/faults/collapse_hold_open.patch`) puts the gates of the hold's two pull-downs on `gnd`, and fails `outage_held_low`: 1.22 to 1.41 V at tt and 1.32 to 1.73 V at ss_cold over the four cases (ff_hot stays within 0.005 V).

### Release on a fast ramp that holds

The bench `fast_hold` (`benches/por/fast_hold.sch`) raises `vdd` from 0 to 3.3 V in 1 us and holds it for 20 us, as a 10 nF storage charged from 3.3 V DC does. It prints the time from `vdd` crossing 2.85 V to the release. After extraction the reset releases 10.75 / 13.02 / 9.52 us after the crossing at tt / ss_cold / ff_hot (7.46 / 8.67 / 6.85 us on the schematic), held low all the while, so it does release while the supply holds. Its own row `release_fast_hold` holds the delay within 19 us, inside the bench's hold, so that a reset that never releases there fails. The delay is the reference's start-up and the comparator's settling at their 100 nA currents, several microseconds; a core released 10 us after the supply is up loses nothing but that time.

### Outage

The bench `outage` (`benches/por/outage.sch`) raises `vdd` to 3.3 V in 1.2 ms, lets the reset release, takes `vdd` down to 0 V in 10 us (a 10 nF storage carrying about 3.3 mA), holds it there 2 or 20 us and brings it back to 3.3 V in 200 us or 1 ms. Its own rows hold the highest `rst_n` while `vdd` is under 2.3 V on the way back up within -0.1 to 0.5 V, as `held_low` holds the first rise: `outage_held_low` at the three corners and `outage_held_low_cold` at tt and ff_hot with -40 C, each over the four cases. After extraction, in the run above:

| Corner | highest `rst_n` under 2.3 V, worst of four | release on the return, 200 us / 1 ms | without the hold: highest `rst_n` under 2.3 V / first rise through half of `vdd` |
|---|---|---|---|
| tt | 0.006 V | 2.779 / 2.642 V | 1.21 to 1.41 V / 0.68 to 0.95 V |
| ss_cold | 0.017 V | 2.819 / 2.651 V | 1.34 to 1.72 V / 1.27 to 1.68 V |
| ff_hot | 0.0001 V | 2.741 / 2.621 V | at most 0.005 V / none early |
| tt, -40 C | 0.015 V | 2.795 / 2.648 V | 1.26 to 1.61 V / 1.15 to 1.55 V |
| ff, -40 C | 0.013 V | 2.772 / 2.643 V | 1.18 to 1.51 V / 1.05 to 1.42 V |

The last column is the block at 658a1b9, before the hold, extracted and run on the same bench (`signoff sim`, 2026-12-24). With the hold `rst_n` is within 0.1 mV of `gnd` as `vdd` returns, where the fall had left it at 0.38 to 0.49 V at tt and ss_cold. The reset releases once on the return, inside 2.35 to 2.85 V; on the 200 us return it releases 120 to 170 mV above its release on the 1.2 ms ramp, the delay of several microseconds that `fast_hold` shows, on a supply rising at 16.5 mV/us (`release` is held on the 1.2 ms ramp).

Without the hold, after 20 us at 0 V at ss_cold the fall had left `o2` at 0.29 V, `rst_n` at 0.45 V, and `su`, `st` and `pg` at -0.91, -0.33 and -0.57 V. On the return the reference loop came up conducting, with `pg` below `vdd`, `o2` rose with `vdd`, and the start-up's pull-up, gated by `o2`, could not raise `st` before the inverters read `o2` as high. The schematic without the hold met the row at ss_cold, narrowly: 0.45 to 0.49 V, the fall's residue on `rst_n`, and no early release. With the hold the schematic holds `rst_n` within 0.002 V in every case.

Studies on the extracted block at ss_cold, not rows (2026-12-24): a 10 nF storage with a 1 kOhm load whose source is gone for 50 us (the storage down to about 20 mV) and back in 200 us raised `rst_n` through half of `vdd` at 1.60 V without the hold and holds it within 0.016 V with it; falls of 5 and 33 us in place of 10 us hold `rst_n` within 0.014 V and 0.0001 V.

### Crossings after extraction

The benches were run on the extracted reset at the crossings of the schematic study (`signoff sim` on a study copy of `signoff/por.toml` that adds the corners, tree of 658a1b9 with the collapse hold, 2026-12-24): `ramp`, `droop`, `droop_low`, `fast_hold` and `outage` (with its -40 C cases) at ss, -40 C with res and cap low and at ff, 85 C with res and cap high, and `quiescent` there and at ff, 85 C and 3.0 V (the other benches take no supply level).

| Crossing | `release` | `hysteresis` (1.2 ms ramp, with the comparator's delay on both edges) | `held_low` worst | droop trips | `release_fast_hold` | `outage_held_low` worst | `quiescent` |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 3.0 V, res and cap low | | | | | | | 1.033 uA |
| ss, -40 C, res and cap low | 2.629 V | 212.8 mV | 0.073 V | 0 | 9.65 us | 0.016 V | 0.841 uA |
| ff, 85 C, res and cap high | 2.655 V | 218.7 mV | 0.047 V | 0 | 13.64 us | 0.0004 V, 0.013 V at -40 C | 0.814 uA |

Every binding row is met at the crossings; the quiescent current, a stretch row, is over 1 uA at the low-supply crossing as at ff_hot. The same runs held the 40 mismatch samples of the `ramp` bench at each crossing: the release lies between 2.555 and 2.764 V at ss, -40 C and between 2.568 and 2.823 V at ff, 85 C with res and cap high. On the 10 us ramp at ff, 85 C with res and cap high the reset did not release on the way up to 4 V and read a release at 1.52 V on the way down: a release delay near 10 us, as `fast_hold` shows, against a ramp that turns at 10 us. In a run of that deck with the inner nets written out, `rst_n` followed `vdd` from 1.2 V down, and the collapse hold pulled it to `gnd` with `vdd` near 0.4 V. The rising ramp's `held_low` is met there (0.034 V); no case holds the falling side of a ramp.

### Threshold budget against the block

The budget (`python3 -m irilay.sizing.por`) now holds the two terms that it left out. The comparator's pull-up `MO1` copies the loop's branch current by its W/L against the mirror (0.42/20 against 20/20), and the pair must outweigh it before its output falls, which needs the tap that current over the pair's gm above the reference: 6.3 / 3.2 / 10.9 mV at the supply at tt / ss_cold / ff_hot. The ramp's delay was already estimated (`ramp_error_mv`, 23.5 / 20.6 / 25.7 mV on the 1.2 ms ramp) but only widened the upper edge of the spread. Both are now added to the nominal release as `release_expected_v`. The divider is still sized on the release without them, so the design, and every drawn device, is unchanged (the budget's design before and after is the same text).

By hand at tt: 101.6 nA times 0.42/20 is 2.134 nA; the pair's gm at 50 nA is 50 nA times ln 2 over 0.03816 V (its table's VGS at twice the current less at the current), 908 nS; 2.134 nA over 908 nS is 2.35 mV at the tap, and times the gain to the supply, 1/(0.4460 - 0.0737) = 2.686, 6.31 mV, as printed.

| Release (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| budget, nominal | 2.590 | 2.588 | 2.587 |
| budget with pull-up and ramp | 2.620 | 2.611 | 2.624 |
| schematic (`ramp`, 1.2 ms) | 2.619 | 2.624 | 2.602 |
| extracted | 2.643 | 2.652 | 2.622 |

With the two terms the budget meets the schematic within 1 mV at tt, 13 mV at ss_cold and 22 mV at ff_hot, where it was 29 / 36 / 15 mV low. The extracted block lies 23 / 41 / -2 mV from it. The hysteresis is not explained: the budget gives 150.0 / 147.6 / 151.8 mV, the schematic 187 / 197 / 168 mV and the extracted block 222 / 240 / 197 mV, read on the 1.2 ms ramp, so they include the comparator's delay on both edges; the static hysteresis is smaller. It stays open in `signoff/pending` (`irilay:sizing:por`).

### Droop filter after extraction

The study of the design review's finding 11 was run again on the extracted block before its collapse hold (tree of 995865e): a copy of the tree with the droop filter `MF1` taken out of the device list and the layout (`build/study/nofilter`, not committed), drawn, extracted and run through `droop` and `droop_low` at the three corners (`signoff sim` in the copy, 2026-12-24). Without the filter `droop_low` reads 0 trips, and `rst_n` falls no lower than 2.363 / 2.371 / 2.343 V at tt / ss_cold / ff_hot, against 2.364 / 2.372 / 2.344 V with it in the block's own run on that tree (2.362 / 2.371 / 2.341 V with the collapse hold); `droop` reads 0 trips at both starts. As on the schematic, the reference falls with the supply during a 50 ns droop and the tap stays above it, so the bench cannot show that the filter is needed; the finding stays open (`irilay:review:droop_filter`).
