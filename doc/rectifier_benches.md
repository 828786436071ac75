# Rectifier benches for the sizing study

The sizing study runs the rectifier at schematic level in two benches, `ac` and `dc`, around one of three comparators. `irilay/sizing/schematic.py` writes the netlist, `irilay/sizing/benches.py` writes each deck into a fresh run folder under `build/sizing/runs/` and runs ngspice there, and `irilay/measure/rectifier.py` measures the `ac` bench a second time from its raw file.

```
python3 -m irilay.sizing.benches ac --corner tt --cmp ideal      # one run, figures printed
python3 -m irilay.sizing.benches dc --corner ff_hot --cmp cmp_cg --polarity -1
python3 -m irilay.sizing.benches --all                             # every comparator, corner and polarity
```

`--all` runs at most two ngspice processes at once and writes `build/sizing/comparison.json`. A run that cannot be made, for example because a comparator's file is not there yet, is kept in the file with its error, and the command exits with status 1. `--wp` and `--wn` set the switch widths, `--vic` the initial output, `--step-ps` the maximum time step of a study run, and `--delay-ns` a delay of the ideal comparator.

## Netlist

`irilay/sizing/spice/rectifier_sch.spice` is the generator's output at its defaults (Wp 300 um, Wn 150 um, L 0.5 um, ideal comparators), and a unit test holds it equal to a fresh one. It is refreshed by `python3 -m irilay.sizing.schematic --write`.

| Part | Devices | Connection |
|---|---|---|
| Low side | two `nfet_g5v0d10v5`, W = Wn in fingers of about 25 um | drain on one rail, gate on the other, source and body on `gnd` |
| High side | two `pfet_g5v0d10v5`, W = Wp in fingers of about 25 um | rail to `vout`, body on `vout`, gates `gpa` and `gpb` |
| Comparators | `XCA`, `XCB` of `cmp_ideal`, `cmp_cg` or `cmp_adc` | `rail vout gp vctl gnd nbias`, supplied from the filtered `vctl` |
| Bias | `XBIAS` of `bias`, with the transistor comparators only | `vctl gnd nbias dis` |
| Gate hold | an inverter of `dis` from `vout`, and a 2 um PMOS from each gate to `vout` | holds both switches off while `dis` is high |
| `vctl` filter | `res_xhigh_po_1p41`, L = 2 um, and two 30 um by 30 um MIM units | 3.0 kOhm and 3.6 pF at tt, 11 ns |
| Decoupling | sixteen 30 um by 30 um MIM units from `vout` to `gnd` | 29.1 pF at tt |

Each switch has the side with fewer diffusion strips on its rail, which keeps the rail's capacitance down. The weak pull-down of `dis` is not in the schematic yet.

`cmp_ideal.spice` holds a behavioural comparator, used only for the ideal-comparator check and never in the block. It pulls the gate to `gnd` while the rail is above `vout` and to `vout` otherwise, through a 5 mV tanh and a 20 ps lag that keep the edge smooth enough for the solver. `cmp_ideal_delayed` adds a set delay through an ideal line.

## Benches

| | `ac` | `dc` |
|---|---|---|
| Source | 3.8 V peak at 13.56 MHz, floating across the rails | 3.3 V across the rails, `polarity` 1 or -1 |
| Package | 0.1 Ohm and 1 nH on each of `vout`, `vctl` and `gnd` | the same |
| Storage | 10 nF | none |
| Load | 1 mA at the storage node | 1 mA at the same node |
| Initial `vout`, `vctl` | predicted, by `.ic` | predicted, by `.ic` |
| Length | 20 cycles to settle, 20 measured | 2 cycles to settle, 2 measured |
| Maximum step | 100 ps | 200 ps |

The prediction takes one PMOS and one NMOS as resistors from the unit devices' Ron W in `benches/primitives/ron_hand.toml`, and finds the output at which ideal switches deliver 1 mA (3.547 V at tt). The rails, the storage, the load and `vctl` each pass through a 0 V source, so every current is read at a pin. The block's ground is the node `node_gnd`.

| Figure | Bench | Meaning |
|---|---|---|
| `pce_pct` | `ac` | ngspice: mean of `vout` times the load current, plus the storage's change of energy (C times the change of v squared, over 2) over the window, divided by the mean of the rail-to-rail voltage times the source current |
| `pce_numpy_pct` | `ac` | the same ratio integrated again by numpy, with the storage's energy taken from its own voltage and current |
| `pce_difference_pct` | `ac` | `pce_pct` minus `pce_numpy_pct` |
| `vout_ratio` | `ac` | mean of `vout` minus `gnd` at the block, over the source's peak in the window |
| `reverse_pct` | `ac` | reverse charge over forward charge, both rails, summed over the window |
| `drift_pct` | `ac` | change of the storage voltage over the window, relative to mean `vout` |
| `efficiency_pct` | `dc` | `vout` times the load current over the rail-to-rail voltage times the source current |
| `control_ua` | both | mean current into `vctl` |

Reverse charge is the current out of a rail pin while that rail is below `vout` and its switch's gate is more than 0.5 V below `vout`. Forward charge is the current into a rail pin while the rail is above `vout`. `forward_pc` and `reverse_pc` give both per cycle. Every run also prints `vout_ic_v`, its wall time and the simulated time per second.

## Measurement from the raw file

`python3 -m irilay.measure.rectifier RAW --period P --start T0 --cycles N` (or `--stop T1`) prints the figures of a window of whole cycles. The waveforms are taken as linear between samples. Each interval is split where a condition of the reverse or forward charge changes, and products of voltage and current are integrated exactly for linear pieces, so a hand-written piecewise-linear waveform gives its closed-form charge. The input power is taken at the two rail pins (`v(ra)` times `i(vma)` plus `v(rb)` times `i(vmb)`), which in these benches equals the source's power. The script exits with status 1 on a missing or unreadable file, a missing vector, a raw file without a time axis, a window that is not whole cycles or leaves the data, rail currents whose sense makes the rails absorb power, and a window in which the block delivers more energy than the rails supplied (a PCE above 100 %).

## Simulator settings

- ngspice joins any node named `gnd`, a subckt port among them, to node 0. The block's `gnd` would then bypass the package. Every run folder's `.spiceinit` has `set no_auto_gnd`, and a run fails when its ground pin moves by less than 10 uV. Any other runner of these netlists, sign-off and CACE among them, needs the same line.
- Trapezoidal integration rings from step to step on the package's GHz mode at 200 ps, and stops with "Timestep too small" at the ideal comparator's first edge. The benches use gear integration.
- At 200 ps the storage's current and voltage disagree under gear integration, so the two PCE measures differed by 0.26 points with ideal comparators. At 100 ps both lie within 0.03 points of a run with trapezoidal integration and 20 ps steps (94.68 against 94.71 % at tt). With `cmp_cg` at tt they differ by 0.22 points at 100 ps (83.39 and 83.61 %), against 83.48 % at 20 ps trapezoidal and 83.47 % at 25 ps gear, and come within 0.02 points at 50 ps for twice the run time.
- `meas ... integ` applies Simpson's rule across the switching edges wherever steps are equal, so the deck takes means (`avg`, trapezoidal) instead. `meas ... find` cannot reach the run's last point, so the deck reads the storage voltage there from the vector.

## Results at schematic level

Wp 300 um and Wn 150 um, from `--all`.

| Comparator | Corner | `pce_pct` | `pce_numpy_pct` | `vout_ratio` | `reverse_pct` | `drift_pct` | `efficiency_pct` (+1, -1) | `control_ua` (dc) |
|---|---|---|---|---|---|---|---|---|
| ideal | tt | 94.68 | 94.68 | 0.935 | 0.76 | 0.06 | 98.81, 98.81 | 0 |
| ideal | ss_cold | 95.23 | 95.24 | 0.942 | 0.71 | 0.05 | 98.98, 98.98 | 0 |
| ideal | ff_hot | 94.26 | 94.26 | 0.931 | 0.80 | 0.07 | 98.67, 98.67 | 0 |
| `cmp_cg` | tt | 83.39 | 83.61 | 0.919 | 10.7 | -0.52 | 96.95, 96.95 | 13.6 |
| `cmp_cg` | ss_cold | 84.59 | 84.81 | 0.926 | 10.3 | -0.45 | 97.24, 97.24 | 12.6 |
| `cmp_cg` | ff_hot | 82.31 | 82.53 | 0.913 | 11.1 | -0.58 | 96.72, 96.72 | 14.4 |
| `cmp_adc` | tt | 85.13 | 85.28 | 0.916 | 1.83 | 0.28 | 96.62, 96.62 | 1.6 |
| `cmp_adc` | ss_cold | 86.36 | 86.53 | 0.924 | 0.03 | 0.24 | 97.89, 97.89 | 1.7 |
| `cmp_adc` | ff_hot | 84.45 | 84.61 | 0.900 | 3.67 | 0.58 | 97.50, 97.50 | 1.8 |

The ideal comparator's 0.7 to 0.8 % is the switch's own channel charge, which leaves through the rail in the 0.1 ns after the crossing while the gate is still rising. The same comparator turning off 15 mV before the crossing reads 0.01 % at the same PCE. `cmp_cg` holds its gate low for about 1.3 ns after the crossing, and the reverse current reaches 6 mA before the switch opens. Its initial condition comes from the ideal-switch prediction, 57 mV above where it settles, hence its drift.

Neither transistor comparator is settled in the measured window. Over 8-cycle groups of the 40 cycles, `cmp_cg` at tt falls from 15.3 to 10.3 % reverse charge and rises from 80.9 to 83.8 % PCE while `vout` comes down from its initial value, whereas the ideal comparator stays within 0.75 +/- 0.02 % and 94.6 +/- 0.1 %. `cmp_adc` adapts its delay over about 35 cycles from its own initial state, which `.ic` on `vout` cannot set. Over 4-cycle groups its reverse charge falls from 110 % to 0.03 % at tt, and at ff_hot the source takes back more than it gives in the first 8 cycles, then falls from 49 % to 0.5 %. Its figures above are therefore averages over the end of that adaptation.

The figures were checked once each against a second calculation at tt:

| Figure | Second calculation | Simulated |
|---|---|---|
| `efficiency_pct`, ideal | 1 - 1 mA (24.27 + 15.01 Ohm) / 3.3 V = 98.81 % | 98.81 % |
| `reverse_pct`, ideal with 1 ns delay | slope 0.117 V/ns at the crossing, 39.3 Ohm: 1.49 pC, plus 0.29 pC of channel charge, each half cycle; 4.6 % | 5.9 % |
| `pce_pct` | trapezoidal integration at 20 ps | within 0.03 points |
| `forward_pc` | load, storage gain and reverse charge, per cycle | within 1 % (unit test) |

## Run time

Measured on one core each, two runs at a time, with the kit read in every run (about 3 s).

| Run | Transient | Wall | Simulated time per wall second |
|---|---|---|---|
| `ac`, ideal | 2.6 to 4.2 s | 7 to 11 s | 0.26 to 0.42 us |
| `ac`, `cmp_cg` | 12 to 25 s | 18 to 33 s | 0.09 to 0.17 us |
| `ac`, `cmp_adc` | 68 to 80 s | 75 to 85 s | 0.035 to 0.039 us |
| `dc`, any | 0.1 to 2.6 s | 5 to 14 s | 0.02 to 0.06 us |

An `ac` run with `cmp_adc` already takes more than the minute that the budget allows one `ac` run on the extracted netlist.

The whole matrix (27 runs, two at a time) took 250 s, of which the nine ideal runs take 42 s and the nine `cmp_cg` runs 69 s.
