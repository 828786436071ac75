# Rectifier sizing

The rectifier's switches are sized before any schematic is drawn, by `irilay/sizing/rectifier.py`, from tables that ngspice measures on unit devices and on the two comparator candidates. This note gives the budget, the comparator choice, and the predicted figures with and without the planted faults. The figures are from runs on 2026-12-21, named where they are quoted. The predictions are from `python3 -m irilay.sizing.rectifier` on the tables as committed with this note.

```
python3 -m irilay.sizing.devices --write        # device tables, irilay/sizing/data/devices.toml
python3 -m irilay.sizing.comparator --write     # common-gate comparator, comparator_cg.json
python3 -m irilay.sizing.adc_study              # adaptive comparator, comparator_adc.json
python3 -m irilay.sizing.rectifier              # widths and predictions, build/sizing/rectifier.json
python3 -m irilay.sizing.check [--write]        # predictions against schematic runs at tt
```

## Budget

The model treats each half cycle as one PMOS and one NMOS in series, with on-resistances taken from the device table at the gate drive each switch sees (the PMOS gate pulled to ground from `vout`, the NMOS gate on the other rail near its peak). The integrals of the current and its square over the conduction angle are taken in closed form, so the model is exact for a resistive path.

- Conduction runs from the rail rising through `vout` plus the comparator's turn-on delay, to the rail falling through `vout` plus its turn-off delay. Current after the falling crossing flows backwards and is the reverse charge.
- `vout` is solved so that the rectified mean current carries the 1 mA load, the comparators' static current and the charge that the two drivers take each cycle.
- PCE is output power over output power plus conduction loss, switching loss, control current times `vout`, and the cross-coupled NMOS gates that the rails charge each cycle.
- DC efficiency is `vout` times 1 mA over 3.3 V times the source current, with the drop of both switches at 1 mA plus the comparator's static offset. The drop must stay under 150 mV at every corner.
- The widths are searched on a 10 um grid (PMOS 40 to 1200 um, NMOS 20 to 800 um, L = 0.5 um). The pair with the best PCE at the worst corner among those that meet every row is taken, so the switch is never wider than the optimum. If no pair meets every row, the command refuses and names the row that no width meets.

The limits are read from the locked limits of the rectifier, never typed again. The model leaves out the rails' own capacitance (reactive, returned each cycle), the package, and the gate charge that leaves a switch's drain through its gate-drain capacitance as the gate rises.

## Device tables

`irilay/sizing/devices.py` measures one 10 um unit device of each type at each locked corner (tt at 27 C, ss at -40 C, ff at 85 C). At L = 0.5 um:

| Figure | nfet tt / ss_cold / ff_hot | pfet tt / ss_cold / ff_hot |
|---|---|---|
| Ron W at \|Vgs\| 3.1 V (kOhm um) | 2.25 / 1.87 / 2.57 | 7.28 / 6.26 / 7.93 |
| Ron W at \|Vgs\| 3.5 V (kOhm um) | 2.08 / 1.73 / 2.37 | 6.55 / 5.59 / 7.18 |
| gate charge to 3.5 V with Miller (fC/um) | 6.57 / 6.38 / 6.77 | 5.39 / 5.21 / 5.58 |
| \|Vgs\| at 1 uA, \|Vds\| 1.65 V (V) | 0.68 / 0.84 / 0.53 | 0.89 / 1.07 / 0.72 |
| drain junction at 3.3 V (fF/um) | 0.24 / 0.27 / 0.20 | 0.27 / 0.29 / 0.25 |

On-resistance is worst at ff_hot, because temperature outweighs process at the locked corners.

## Comparator choice

Two comparators were designed at schematic level with the same ports (`rail vout gp vctl gnd nbias`) and characterised driving a 300 um PMOS switch (`doc/comparator_cg.md`, `doc/comparator_adc.md`).

| Figure | common-gate with slope feed-forward | adaptive delay compensation |
|---|---|---|
| turn-on delay (ns), tt / ss_cold / ff_hot | 3.03 / 2.89 / 3.15 | 3.33 / 3.17 / 3.39 |
| effective turn-off (ns), after the falling crossing | 1.17 / 1.04 / 1.27 | -0.46 / -0.47 / -0.44 (early, settled) |
| static offset at DC (mV) | -0.3 / -3.1 / +3.9 | -9.4 / -6.4 / -12.5 |
| static current of one comparator (uA) | 14.0 / 13.2 / 14.6 | 9.2 / 9.2 / 9.3 |
| bias mirror output at a tenth: turn-off (ns) | 2.52 / 2.28 / 2.69 | 12.0 / 11.4 / 12.6 |

The turn-off budget is about 0.7 ns after the crossing (0.64 to 0.71 ns over the corners at the chosen widths, from the model). The common-gate comparator's feed-forward takes 2.5 to 2.8 ns off its 3.7 ns intrinsic turn-off but still leaves 1.0 to 1.3 ns, and the sizing code refuses it: no width meets the reverse-charge row, and at the best widths (PMOS 270 um, NMOS 120 um) ff_hot gives 5.98 % reverse charge against 2 %. The adaptive comparator moves its own turn-off cycle by cycle until it lands before the crossing, and relaxes at DC, so it is the one chosen.

In the schematic `ac` bench at Wp 300 um and Wn 150 um (`build/sizing/comparison.json`, `python3 -m irilay.sizing.benches --all`), the common-gate comparator read 10.3 to 11.1 % reverse charge and 82.3 to 84.6 % PCE, and the adaptive one 0.03 to 3.7 % and 84.5 to 86.4 %. Neither had settled within the bench's 20 settling cycles: the adaptive loop needs about 35 from a cold start, so these are not steady-state figures.

## Chosen sizes and predicted figures

With the adaptive comparator, `python3 -m irilay.sizing.rectifier` picks PMOS 280 um and NMOS 130 um (L = 0.5 um).

| Corner | PCE | Vout/Vpeak | reverse charge | DC efficiency (drop) | control current | turn-off allowed |
|---|---|---|---|---|---|---|
| tt | 83.1 % | 0.913 | 0.00 % | 97.20 % (33 mV) | 18.5 uA | 0.69 ns |
| ss_cold | 84.3 % | 0.922 | 0.00 % | 97.30 % (30 mV) | 18.5 uA | 0.64 ns |
| ff_hot | 82.1 % | 0.906 | 0.00 % | 97.14 % (35 mV) | 18.5 uA | 0.71 ns |

At tt the losses are 310 uW of conduction, 244 uW of switching, 64 uW of control and 88 uW in the NMOS gates, against 3.47 mW of output. Both polarities give the same DC figures, because the two halves are the same.

## Planted faults, predicted

| Fault | tt | ss_cold | ff_hot | Row that must fail |
|---|---|---|---|---|
| high-side PMOS at a quarter width (70 um) | PCE 79.1 %, Vout/Vpeak 0.840 | 80.9 %, 0.857 | 77.7 %, 0.828 | PCE >= 70 %, Vout/Vpeak >= 0.82 |
| bias mirror output at a tenth | reverse 92.0 %, PCE 3.9 % | 92.2 %, 4.2 % | 92.0 %, 3.5 % | reverse charge <= 2 % |

At honest widths the quarter-width switch is predicted to pass both rows it is planted against: PCE stays above 70 % (the gate charge it saves nearly pays for its conduction loss), and Vout/Vpeak stays above 0.82 at every corner, by 0.008 at ff_hot. Both fault entries are expected to stay listed misses unless the extracted benches read lower than the model. The bias-mirror fault leaves the adaptive comparator 11.4 to 12.6 ns late and is predicted to be caught with a wide margin.

## Predictions against simulation at tt

`python3 -m irilay.sizing.check` holds each kind of predicted figure to a schematic-level run at tt and the chosen widths, recorded in `irilay/sizing/data/check_tt.json`; `tests/test_sizing_check.py` requires agreement within 20 %.

| Figure | Predicted | Simulated | Difference |
|---|---|---|---|
| on-resistance of the 280 um PMOS at \|Vgs\| 3.1 V | 26.00 Ohm | 25.59 Ohm | +1.6 % |
| switching charge of one comparator and driver at 300 um a cycle | 2.68 pC | 2.99 pC | -10.5 % |
| Vout/Vpeak, ideal comparator | 0.933 | 0.933 | +0.0 % |
| Vout/Vpeak, adaptive comparator | 0.913 | 0.907 | +0.7 % |
| DC efficiency, ideal comparator | 98.73 % | 98.76 % | -0.0 % |
| DC efficiency, adaptive comparator | 97.20 % | 97.62 % | -0.4 % |
| reverse charge, ideal comparator 1 ns late | 4.17 % | 5.66 % | -26.3 %, a listed miss |

The simulated figures are from `python3 -m irilay.sizing.check --write` on 2026-12-21 at commit 5dbc7d0 and the chosen widths (the `ac` bench 20 cycles to settle and 20 measured at a 100 ps step, the `dc` bench at 200 ps). The switching charge is the adaptive comparator's own characterisation at 300 um, against the per-um charge and fixed part that the sizing code takes from the same study's 150 um and 300 um runs. In the same `ac` run the adaptive comparator read 85.1 % PCE by `.meas` and 85.2 % by the numpy integration (83.1 % predicted), 0.00 % reverse charge (0.00 % predicted) and 22.0 uA of control current (18.5 uA predicted). Its `dc` run drew 1.9 uA at the `vctl` pin.

The reverse-charge model reads 26 % low against the late ideal comparator. The ideal comparator at no delay already reads 0.69 % in the bench, which is the switch's gate charge leaving through its drain as the gate rises; the model has no such term. The test that holds this comparison to 20 % stays in as an expected failure.

### Device line of the schematic netlists

Since commit 61e1752 the MOS lines of the schematic netlists (the rectifier from `irilay.sizing.schematic`, `cmp_cg.spice`, `bias.spice` and the switch of the common-gate comparator's bench) set nrd = nrs = 0.14 / W, the 5 V models' own default, in place of the kit symbol's 0.29 / W, which put about 6 % more resistance into every switch (design note "Primitives", section "Switch on-resistance"). The predictions do not move. `python3 -m irilay.sizing.rectifier` reads only the device table, measured at the models' default, and the adaptive comparator's table, whose study sets no nrd or nrs, and it printed the same widths and figures at 07104a9 and at 61e1752 on 2026-12-21.

The recorded schematic runs (`check_tt.json`) and the common-gate comparator's table were made with the old line. Single runs at tt and the chosen widths, on an export of 07104a9 and at 61e1752 on 2026-12-21, show how far they move (`python3 -m irilay.sizing.benches ac|dc --cmp ideal|cmp_adc --wp 280 --wn 130`, the late run with `--delay-ns 1`, and the common-gate comparator's tt decks from `irilay.sizing.comparator`):

| Figure | Old line | New line | Predicted |
|---|---|---|---|
| Vout/Vpeak, ideal comparator | 0.931 | 0.933 | 0.933 |
| Vout/Vpeak, adaptive comparator | 0.905 | 0.907 | 0.913 |
| DC efficiency, ideal comparator | 98.68 % | 98.76 % | 98.73 % |
| DC efficiency, adaptive comparator | 97.54 % | 97.62 % | 97.20 % |
| PCE, adaptive comparator (`.meas`) | 84.8 % | 85.1 % | 83.1 % |
| reverse charge, ideal comparator 1 ns late | 5.54 % | 5.66 % | 4.17 % |
| common-gate comparator at tt, turn-on and turn-off | 3.03 ns, 1.17 ns | 2.99 ns, 1.16 ns | |

Every agreement of the check moves by less than 2 points, against its 20 % bound, and the reverse-charge miss goes from -24.7 % to -26.3 %. `check --write` was then run again at commit 5dbc7d0, so `check_tt.json` and the table above hold the new line's figures. The common-gate comparator stays well outside the 0.7 ns turn-off budget, so `comparator --write` and `adc_study` were not run again, and `comparator_cg.json` still holds the old line's figures.

## Wiring estimate

The new comparator candidates are simulated with an estimated wiring capacitor on every net (`irilay/sizing/wiring.py`). The estimate takes a capacitance per um of track and per via site, fitted to the first comparator's extracted cell.

`rows.draw_block` records each net's wiring as it draws it: the metal2 columns from the devices to the channel, the metal3 tracks, the metal4 connectors, risers and pins, and the via sites (a via1 at each terminal, a via2 where a column lands, a via3 where metal4 meets a track). The record changes nothing drawn. The Magic scripts of `cmp_adc`, `rectifier_bias` and the rectifier top cell are the same text with and without it (the reset has no layout yet). The fit is a non-negative least-squares fit to each net's extracted Cw sum, with a coupling capacitor counted on both of its nets. It leaves out `gnd` and `vctl`, whose sums carry every other net's capacitance to them, and `vc`. The Cw of `vc` is 151 fF, 2.6 times what its drawn wiring gives at the fit, and 103 fF of it is to `gnd`, which we take to be the fringe of its two 22.6 um MIM units.

| Coefficient | Fitted |
|---|---|
| per um of track (metal2, metal3 and metal4 alike) | 0.2188 fF |
| per via site | 0.0669 fF |

Over the 58 nets the rms error is 4.85 fF, or 23 %, and single nets range from 50 % low to 63 % high. The sums agree within 1.5 % (1375 fF fitted against 1356 fF extracted). The nets that read lowest are on wide devices (`nor5` -50 %, `gp` -41 %, `drive2` -36 %), whose metal over the source and drain is not in the drawn figures. The isolated nets, which run with an empty track on either side, read highest (`hyst` +63 %, `nobias` +57 %, `sense` +38 %).

Two nets worked by hand from the generator's record:

| Net | metal2 | metal3 | metal4 | via1 / via2 / via3 | Lengths and vias times the fit | Extracted Cw |
|---|---|---|---|---|---|---|
| `ramp` | 36.2 um | 26.5 um | 41.1 um | 5 / 5 / 3 | 103.9 um x 0.2188 fF + 13 x 0.0669 fF = 23.6 fF | 18.2 fF |
| `below` | 61.2 um | 39.9 um | 15.9 um | 7 / 7 / 2 | 117.0 um x 0.2188 fF + 16 x 0.0669 fF = 26.7 fF | 25.8 fF |

For a planned placement, a net's track is the half perimeter of the bounding box of its pins (the devices' planned centres) plus a 2 um stub a pin, with two via sites a pin, as in the fitted cell. Four pins within 10 um by 5 um then come to (15 + 8) um x 0.2188 fF + 8 x 0.0669 fF = 5.6 fF. The supplies (`vctl`, `gnd`, `vout`, `vdrv`, `rail`) and the gate `gp` are left out unless asked for, and a candidate with no placement yet takes one flat figure a net. The estimate is written into the candidate's netlist as `CW<index>_<net> <net> gnd <F>` lines, which `irilay.measure.switched` reads as wiring. The device capacitance of each net is written beside it as 'net farads' lines, at the device table's worst corner: the gate charge to 3.5 V with the Miller charge, over 3.5 V and scaled by L / 0.5 um, the drain junction at 0 V on every drain and on a source that is not the body, and the MIM capacitors by their hand figure.

The figures are from `signoff extract signoff/rectifier.toml cmp_adc --out build/wiring/extract --to build/wiring/extracted` on the GDS of `make layouts` at main 77e3484, then `python3 -m irilay.sizing.wiring --net ramp --net below`, on 2026-12-23. The command fails if the coefficients stored in the module are more than 0.5 % from its fit.

## Comparator chosen again

The first comparator met every row of the block after extraction but the control current, and its untrained loop discharged the storage at the RF onset (rectifier note, Control current while rectifying; design review, findings 16 and 18). The comparator was therefore chosen again, with the switched charge budgeted as closely as the delay. Two new candidates were designed at schematic level, each with the first comparator's ports and a driver supply `vdrv` that feeds only the inverter chain from one named output net to the switch gate (`irilay/blocks/driven.py`, which refuses any other device on it).

- `cmp_cgb`, a continuous-time common-gate comparator with slope feed-forward whose input stage is boosted for a fixed time after each turn-on (`doc/comparator_cgb.md`).
- `cmp_edge`, the adaptive loop with one latch clocked by the switch gate's own edge, no sample clock, and a watchdog that holds its loop at the early end at DC (`doc/comparator_edge.md`).

### Charge budget

`python3 -m irilay.sizing.budget` derives the budget from the locked `control_current_rf` limit. With 2.2 uA for the bias and the bias-ready detector, each comparator may draw 18.90 uA counted in full inside the rectifier at the worst corner after extraction. The design point is 12 uA, of which at most 4 uA are static branches, so about 0.169 pF may switch through 3.5 V each cycle (some 19 nets at 9 fF). The limit allows 0.314 pF (some 35 nets).

`python3 -m irilay.sizing.candidates switched NAME --out DIR` runs the candidate's own `ac` bench at tt with every internal net saved over its last 20 cycles, and sums capacitance times rising swing from `vctl` (`irilay.measure.switched`), with the wiring estimate and the device capacitance of each net. The static branch current comes from the candidate's `dc` bench. Both were run on 2026-12-23 on the tree that became commit b44b838.

| Candidate | static branches | switched from `vctl` | total | design point (12 uA) | limit (18.9 uA) |
|---|---|---|---|---|---|
| `cmp_cgb` | 3.56 uA | 2.07 uA | 5.64 uA | met | met |
| `cmp_edge` | 8.24 uA | 6.80 uA | 15.04 uA | missed by 3.04 uA | met by 3.86 uA |

`cmp_edge`'s static branches are its input pair (two units a side) and the watchdog's reference. Its switched sum is at the design point, but the static part is twice the 4 uA planned.

### How the candidates were judged

`python3 -m irilay.sizing.candidates study NAME --out DIR` builds the rectifier with the candidate (`vdrv` joined to `vout`) at schematic level, adds the wiring estimate from a planned placement (the table's devices laid in order in rows about 30 um wide, section Wiring estimate), passes the candidate's `rail` and `vout` pins through 0 V sources so that its branches are read apart, and writes a signoff configuration with every rectifier bench, a settling run and the candidate's own `cmp_ac` and `cmp_dc` benches (biased from the block's bias cell, driving the 280 um switch). `python3 -m irilay.sizing.choice --write NAME` then runs, at tt, ss_cold and ff_hot:

1. the `ac` deck for 80 cycles, whose storage over the last 20 gives the settled level, and the start of `ac` and `burst` as the lowest corner's level rounded down to 10 mV, because a start below a block's own level reads as drift;
2. every rectifier bench from that start, and the candidate's own benches.

The figures go to `irilay/sizing/data/candidates.json` with the date and tree. `make sizing` (`python3 -m irilay.sizing.choice`) reads that table, judges every row of the locked limits at every corner (the area needs a layout and is left out), with `control_current_rf` counted in full (the `vctl` pin and both comparators' branches, `full_ua`) and the candidate's latest settled turn-off on its own bench held before the crossing. The candidate that meets every row with the lowest current is chosen, and the first comparator is never chosen. It writes the table below to `build/sizing/choice.md`. The first comparator has no `vdrv` port, so its own benches are not in the study and its `vout` branch holds its driver (its own figures are in `doc/comparator_adc.md`). The records were made on 2026-12-23 on the uncommitted tree on commit 77e3484 that became commit b44b838: `cmp_adc` and `cmp_cgb` with `--jobs 3`, and `cmp_edge` with `--jobs 4` after its last change (5 min 39 s).

| Figure (tt / ss_cold / ff_hot) | cmp_adc | cmp_cgb | cmp_edge |
|---|---|---|---|
| settled storage, 80 cycles (V) | 3.398 / 3.437 / 3.374 | 3.183 / 3.226 / 3.187 | 3.416 / 3.447 / 3.393 |
| start of ac and burst (V) | 3.37 / 3.37 / 3.37 | 3.18 / 3.18 / 3.18 | 3.39 / 3.39 / 3.39 |
| PCE (%) | 82.5 / 83.6 / 81.3 | 53.5 / 56.0 / 57.4 | 83.8 / 85.0 / 82.6 |
| Vout/Vpeak | 0.866 / 0.867 / 0.865 | 0.837 / 0.848 / 0.837 | 0.898 / 0.904 / 0.893 |
| reverse charge, ac (%) | 0.00 / 0.00 / 0.00 | 59.14 / 58.92 / 53.63 | 0.00 / 0.00 / 0.00 |
| reverse charge, burst (%) | 0.00 / 0.00 / 0.00 | 57.99 / 58.40 / 52.55 | 0.00 / 0.00 / 0.00 |
| drift, ac (%) | +4.12 / +5.93 / +3.15 | -0.02 / +0.23 / -0.01 | +0.22 / +0.42 / +0.05 |
| drift, burst (%) | +5.51 / +6.82 / +4.37 | +0.11 / +0.35 / +0.15 | +0.47 / +0.78 / +0.25 |
| RF onset drop (mV) | 411.2 / 545.9 / 359.4 | 1.9 / 1.6 / 1.6 | 1.7 / 1.7 / 1.7 |
| DC efficiency, worse polarity (%) | 97.03 / 97.72 / 96.70 | 98.33 / 98.61 / 98.08 | 97.63 / 97.99 / 97.25 |
| control current at DC, in full (uA) | 17.7 / 12.6 / 19.7 | 4.4 / 3.5 / 5.5 | 11.6 / 9.7 / 14.0 |
| control current rectifying, vctl pin (uA) | 65.2 / 59.8 / 72.4 | 7.2 / 7.3 / 7.2 | 19.8 / 18.5 / 21.7 |
| control current rectifying, in full (uA) | 129.9 / 120.5 / 141.6 | 23.6 / 21.9 / 25.6 | 29.5 / 26.8 / 33.3 |
| data-phase leakage (uA) | 0.000142 / 0.00129 / 0.00848 | 4.76e-05 / 0.0332 / 0.00291 | 7.24e-05 / 0.00232 / 0.00452 |
| resume drop, worse polarity (mV) | 7.5 / 14.6 / 6.4 | 8.5 / 7.9 / 7.9 | 10.4 / 9.5 / 9.6 |
| DC start (us) | 1.32 / 1.23 / 1.37 | 1.30 / 1.19 / 1.36 | 1.36 / 1.27 / 1.41 |
| cold start (us) | 2.30 / 2.30 / 2.31 | 2.45 / 2.20 / 2.57 | 3.63 / 5.07 / 3.04 |
| turn-on delay, own bench (ns) | - / - / - | 4.96 / 4.67 / 5.10 | 3.97 / 3.86 / 3.93 |
| latest settled turn-off, own bench (ns) | - / - / - | +3.99 / +3.81 / +3.82 | -0.81 / -0.77 / -0.69 |
| static offset (mV) | - / - / - | -6.8 / -4.6 / -9.0 | -5.9 / -3.6 / -9.1 |
| static branches at DC (uA) | - / - / - | 3.56 / 2.84 / 4.44 | 8.24 / 6.91 / 9.99 |
| one comparator rectifying, in full (uA) | - / - / - | 15.1 / 14.4 / 16.1 | 15.3 / 13.6 / 17.6 |
| charge from vdrv a cycle (pC) | - / - / - | 2.21 / 2.02 / 2.47 | 2.01 / 1.91 / 2.11 |
| charge into the switch gate a cycle (pC) | - / - / - | 3.34 / 2.97 / 2.15 | 1.76 / 2.05 / 1.72 |

- `cmp_adc` (reference design): misses control_current_rf, rf_onset, settled, settled_burst, turn_off_early; worst full control current 141.6 uA.
- `cmp_cgb`: misses pce, reverse_charge, reverse_charge_mismatch, turn_off_early; worst full control current 25.6 uA.
- `cmp_edge` (chosen): meets every row; worst full control current 33.3 uA.

`cmp_edge` is chosen. It meets every row at the three corners with no reverse charge and an onset drop of 1.7 mV. `cmp_cgb` turns off about 4 ns late, and the first comparator's loop still discharges the storage at the onset and draws five times the budget.

### Branch bound and the tightened limit

The `ac` bench in the study splits each comparator's `rail` and `vout` branches inside the block. `cmp_ac` reads the same pins on the comparator's own bench, biased from the block's bias cell. The comparison at the three corners (one comparator, uA):

| Corner | own bench | larger of the two in the block | block less bench |
|---|---|---|---|
| tt | 4.81 | 4.84 | +0.03 |
| ss_cold | 4.07 | 4.15 | +0.08 |
| ff_hot | 5.80 | 5.81 | +0.01 |

B is the worst corner's bench figure with a quarter more for the drawn cell, rounded up to half a microampere, 7.5 uA. D is the largest amount by which the bench reads below the block, 0.08 uA at ss_cold. `signoff/rectifier.toml` holds the chosen comparator's own bench to B (`cmp_branch`) and the `vctl` pin to 40 - 2 x 7.5 - 2 x 0.08 = 24.84 uA, written 24.8 uA (`control_current_rf_pin`), so that the two rows hold the 40 uA counted in full. The block then still held the first comparator, so both rows stood in `signoff/pending` until the chosen one was drawn into the top cell.

Once drawn, B is taken again from the extracted cell: its worst branch on its own bench, rounded up to half a microampere, without the quarter that stood for the drawing. The extracted `cmp_edge` reads 4.90 / 4.17 / 5.89 uA at tt / ss_cold / ff_hot (`edge_ac.branch_ua`, `signoff run signoff/rectifier.toml --only drc,lvs,pex,spec -j 4` on the tree of 62b028c with the drawn cell, 2026-12-24), so B = 6 uA. D stays 0.08 uA from the schematic study, because the extracted block is flat and has no comparator pins at which its branches could be split; that D was not measured after extraction. The `vctl` pin is then held to 40 - 2 x 6 - 2 x 0.08 = 27.84 uA, written 27.8 uA, and `cmp_branch` to 6 uA. `make sizing` prints both (`DRAWN_BRANCH_UA` in `irilay/sizing/choice.py`), and a unit test holds `signoff/rectifier.toml` to them. The drawn block's pin read 25.97 uA at ff_hot, which failed the first limit of 24.8 uA before B was taken again; counted in full the block draws at most 25.97 + 2 x 5.89 + 2 x 0.08 = 37.9 uA against 40 uA. Against the first derivation the pin gains 3 uA and the branch row loses 1.5 uA; the sum that the specification's row holds is unchanged.

The own bench also prints the charge drawn from `vdrv` each cycle beside the charge that flows into the switch gate while it rises. The `vdrv` charge (1.91 to 2.11 pC for `cmp_edge`) is the driver's whole switching loss. The gate figure counts every current into the gate from the driver, including what the rail's coupling through the gate-drain capacitance draws while the rail falls and returns while it rises, so it is not a part of the `vdrv` figure and may exceed it.

### Planted fault on the chosen comparator

`tests/faults/bias_mirror_tenth_edge.patch` narrows every bias unit of `cmp_edge` to a tenth (0.42 um), the six that cap the timer among them. Applied to a copy of the tree, with the study built from 3.39 V and run as `signoff sim ... burst ac --schematic --corner tt,ss_cold,ff_hot` on 2026-12-23, the `burst` bench reads 73.1 / 66.0 / 63.9 % reverse charge at tt / ss_cold / ff_hot against the 2 % row, so `reverse_charge` catches it. PCE falls to 27.4 / 15.5 / 46.9 %. The block in CI keeps the first comparator, so its `bias_mirror_tenth` fault is unchanged; the new patch comes into the configuration with the drawn cell.

### Crossings of the chosen comparator

`cmp_edge` was run once in the rectifier at the three crossings of the rectifier note (study configuration of the recorded run, start 3.39 V, `signoff sim ... dc --corner ff_hot_3v0,ss_cold_rc_low,ff_hot_rc_high --schematic` and `... ac --corner ss_cold_rc_low,ff_hot_rc_high --schematic`, 2026-12-23). The `ac` source is a fixed 3.8 V peak, so the low supply bears on `dc` alone, and `ac` at ff, 85 C with res and cap low is the locked ff_hot corner above.

| Crossing | `dc` efficiency, polarity 1 / -1 | `dc` control current | PCE | `vout_ratio` | reverse charge | drift | onset drop | `ac` in full |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 3.0 V, res and cap low | 97.17 / 97.16 % | 12.28 uA | (ff_hot) | | | | | |
| ss, -40 C, res and cap low | 97.68 / 97.68 % | 12.99 uA | 84.70 % | 0.905 | 0 % | +0.45 % | 1.7 mV | 30.4 uA |
| ff, 85 C, res and cap high | 97.59 / 97.59 % | 10.56 uA | 83.01 % | 0.894 | 0 % | +0.07 % | 1.7 mV | 29.6 uA |

Every row of the two benches is met at the crossings. At ss, -40 C with res and cap low one comparator's branches read 5.54 uA in the block, above the 4.07 uA of its own bench at ss_cold and still under B.

### Misses of the choice

- `cmp_edge`'s static branches are 6.9 to 10.0 uA at DC (`cmp_dc`), against the 4 uA planned, and one comparator draws 13.6 to 17.6 uA counted in full on its own bench, against the 12 uA design point. It is under the 18.9 uA limit only at schematic level with the estimated wiring, so the drawing has about 1.3 uA of room at ff_hot.
- `cmp_edge` turns on 3.9 to 4.0 ns after the rail crosses `vout`, about a nanosecond later than planned.
- `cmp_edge`'s lock point rests on a deliberate imbalance of its latch (`LIb` 2.8 um against 2 um for `LIa`) and on matched wiring of the latch's two sides, which a few fF of difference move by nanoseconds. Mismatch is not yet run.
- `cmp_edge`'s loop needs its wiring. With every estimated wiring capacitor taken out of the study's netlists (`build/study/nowire`, the same start of 3.39 V, `ac` and `burst` at the three corners on 2026-12-23), the loop stays at its early end. It turns its switch off about 7.7 ns before the crossing, and the storage falls through the window: drift -2.68 / -2.58 / -2.82 % in `ac` and -5.73 / -5.51 / -5.99 % in `burst`, onset drop 97 / 94 / 101 mV, with PCE 75.4 / 76.9 / 73.4 % and no reverse charge. `signoff/rectifier.toml`'s own `edge_ac` bench runs the bare schematic, and reads the same early turn-off (-7.68 / -7.90 / -7.65 ns, settled from the first cycle). The drawn cell's lock must therefore be run after extraction before the block is signed off again.
- `cmp_cgb` misses PCE, reverse charge and its turn-off at every corner (`doc/comparator_cgb.md`, 14 attempts).

Under mismatch (`ac` at tt, five samples with the sign-off's fixed seeds, study configuration of the recorded run, 2026-12-23) `cmp_edge` reads no reverse charge, drift 0.22 to 0.29 % and PCE 83.8 to 84.1 %, so `reverse_charge_mismatch` is met at schematic level.

## Misses

- The reverse-charge model reads 26 % low against the late ideal comparator (above).
- The common-gate comparator cannot meet the 0.7 ns turn-off budget in this current budget (1.04 to 1.27 ns effective).
- The quarter-width fault is predicted to pass PCE and Vout/Vpeak (above).
- One `ac` run of the adaptive comparator takes 75 to 105 s at schematic level, above the 1 minute budgeted for an extracted run, and needs about 35 cycles to settle where the bench settles for 20.
- ngspice treats a subcircuit port named `gnd` as node 0, so every deck that instantiates the block needs `set no_auto_gnd`. The sign-off's own decks will need it in `[spice] init`.
