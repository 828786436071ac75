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

## Misses

- The reverse-charge model reads 26 % low against the late ideal comparator (above).
- The common-gate comparator cannot meet the 0.7 ns turn-off budget in this current budget (1.04 to 1.27 ns effective).
- The quarter-width fault is predicted to pass PCE and Vout/Vpeak (above).
- One `ac` run of the adaptive comparator takes 75 to 105 s at schematic level, above the 1 minute budgeted for an extracted run, and needs about 35 cycles to settle where the bench settles for 20.
- ngspice treats a subcircuit port named `gnd` as node 0, so every deck that instantiates the block needs `set no_auto_gnd`. The sign-off's own decks will need it in `[spice] init`.
