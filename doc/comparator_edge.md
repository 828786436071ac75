# Edge-sampled adaptive comparator

`irilay/blocks/cmp_edge.py` holds `cmp_edge`, the second candidate of the comparator study: the adaptive loop with few clocked nets. It has the ports of `DrivenComparator` and is built from the kit's 5 V devices and one MIM capacitor, 63 devices in all against the first comparator's 130. It was chosen by the sizing study and is now drawn into the rectifier's top cell (rectifier note, The chosen comparator drawn). Every figure below is a schematic-level figure, run with the study's wiring estimate from the table's planned placement (`estimated_wiring` in `irilay/sizing/candidates.py`).

## Circuit

The switch turns on at zero offset through a common-gate input stage and is turned off by a timer. The timer starts when the comparator reports the rail above `vout`, and it ends conduction after a time set by the voltage `vc`. The lateness is sampled at the turn-off by one StrongARM latch clocked by the switch gate `gp` itself, so there is no sample clock. The latch's held decision switches a current onto `vc` for the rest of the off phase, up (turn off earlier) when the rail was already below `vout`, down when it was still above. At DC a watchdog stops the timer and holds `vc` at its early end, so that the loop starts there whenever the RF appears.

| Port | Function |
|---|---|
| `rail` | rail input (source of `M1`, gate of the latch's `LIa`), drain side of the switch |
| `vout` | reference input (source of `M2` and `W1`, gate of `LIb`) |
| `gp` | switch gate, low while the switch conducts, also the latch clock |
| `vctl` | supply of everything but the driver |
| `gnd` | ground |
| `nbias` | gate line of the shared NMOS bias mirror |
| `vdrv` | supply of the three-stage driver from `on` to `gp` only, joined to `vout` in the rectifier |

`DRIVER_INPUT` is `on`. Every PMOS body outside the driver is `vctl`, so that the cell needs one n-well ring.

### Turn-on

The input pair is that of the first comparator: `M2` diode-connected from `vout`, `M1` with its source on the rail, each on two bias units through a cascode, with `RC` holding `ref`. An inverter (`IBp` 0.42/2, `IBn` 2/0.5) gives `below`, a second one `above`. `on` is NOR(`below`, `blank`) and drives the chain on `vdrv`. `H1`, `H2` add a small current to `sense` while `on` is high, which gives about 5 mV of hysteresis at DC at tt.

With `nbias` off, `NB3` holds `sense` low, so `gp` stays at `vout`. Its gate `nobias` is pulled up from `ref` by `NB0` and `NB1` in series (P 0.42/20 each), whose gate is `nbias` itself, against `NB2` (N 1.68/0.5 on `nbias`). `NB2` is wide because, after `dis` falls, the switch stays off until it has pulled `nobias` down from `ref`. They conduct hard once `nbias` is at ground, and hardly at all while it is up, because their source `ref` then sits a diode drop below `vout`. The same `nobias` drives the dummy `PX`, so the latch also rests in a decided state (late) with the bias off.

### Timer

The node `ramp` is precharged while `above` is low, that is while the rail is below `vout`, and discharged from turn-on through `T3` (gate `vc`), `T2` (gate `above`), `TW` (gate `steady_n`) and six bias units. `blank`, the inverted ramp, ends conduction through the NOR. Because the precharge waits for the rail to fall, `ramp` also holds the switch off after an early turn-off, and no blanking latch or timeout is needed. `T3` sits next to `ramp`, so the nodes below it stay low and share no charge with the ramp. Once `blank` is high, `SD` lets `sense` follow the falling rail, because the sink alone would leave it at mid-level for about 15 ns and the inverter after it would draw current all that time.

### Lateness loop and its start

`LT` (gate `gp`) clocks the latch. While the switch conducts, `gp` is low and `LRa`, `LRb` precharge both outputs. As `gp` rises at the turn-off, the latch compares `rail` (`LIa`) with `vout` (`LIb`) and holds the decision until the next turn-on. `late_n` low turns on `PU`, which charges `vc` from `vctl` through the long `PL`, and `early_n` low lets `PD` (N 1.68/1 on `nbias`, 0.8 of a unit) discharge `vc`. `CV` (15 x 15 um, about 0.47 pF) holds `vc`. `LIb` is 2.8 um against 2 um for `LIa`, so the latch reports early only when the rail is clearly above `vout`, and the loop locks before the crossing. `PX` (N 0.42/1) loads `late_n` in place of `PD`'s source. `PD` is now 1.68 um wide, and its larger source on `early_n` is part of the offset the loop was tuned with. The detector's devices come first in the table, side by side in pairs, so that the planned floorplan gives both sides the same wiring. `LB`, a copy of `M2` at an estimated 40 nA, defines `early_n` at the operating point, where the rail is low and its side of the latch has no path.

The early end of the loop is `vc` at `vctl`, where `T3` gives the shortest conduction, 3.3 to 3.8 ns before the crossing on the study's `cmp_ac` bench. From there every early decision moves the turn-off later, by 0.05 ns at the early end and 0.2 to 0.45 ns near the lock, and a late decision moves it earlier by 0.8 to 0.95 ns. The loop settles from the early side, so no cycle of the RF onset conducts backwards, and it then runs a limit cycle of three or four RF cycles.

### DC watchdog

`quiet` is charged by `W1`, a copy of `M2` fed from `vout`, and reset by `W2` whenever `below` is high. Without a dip of the rail for 73 to 76 ns (the DC deck at the three corners, runs `a14_dc_*`), `steady_n` falls: `TW` stops the timer, `TH` holds `ramp` high and `WV` holds `vc` at `vctl`. Only the zero-offset input stage then drives the switch. The time must exceed the longest stretch of an RF cycle with the rail above `vout` (about half a cycle while the storage is low during cold start) and stay short, because a DC start after the data phase waits for it with the switch off. `W1` is fed from `vout`, not `vctl`, because `vctl` runs up to 0.3 V above `vout` during cold start and would shorten the time several-fold (attempt 3).

| Group | Devices (W/L in um) |
|---|---|
| input pair | `M1`, `M2` P 4/1; cascodes `MC1`, `MC2` N 0.42/0.5; `RC` P 4/4; units `U11`, `U12`, `U21`, `U22` |
| inverters | `IBp` P 0.42/2, `IBn` N 2/0.5; `IAp` P 0.84/0.5, `IAn` N 0.42/0.5; `SD` N 0.42/0.5 |
| bias loss, hysteresis | `NB0`, `NB1` P 0.42/20 from `ref`, `NB2` N 1.68/0.5, `NB3` N 0.42/0.5; `H1` P 0.42/4, `H2` N 0.42/0.5 |
| NOR | P 3/0.5 (two in series), N 0.84/0.5 |
| driver (`vdrv`) | P 2 / N 2, P 8 / N 3, P 48 (nf 4) / N 16 (nf 2), L = 0.5 |
| timer | `TP`, `TH` P 0.42/0.5; `T3` N 0.42/4; `T2`, `TW` N 0.84/0.5; units `U31` to `U36`; `BIp`, `BIn` 0.42/1 |
| latch | `LIa` N 2/0.5, `LIb` N 2.8/0.5, `LNa`, `LNb` N 2/0.5, `LPa`, `LPb` P 2/0.5, `LT` N 2/0.5, `LRa`, `LRb` P 0.42/0.5, `LB` P 0.42/8 |
| steps | `PL` P 0.42/20, `PU` P 0.42/0.5, `PD` N 1.68/1 on `nbias`, `PX` N 0.42/1 (gate `nobias`), `CV` MIM 15 x 15 |
| watchdog | `W1` P 0.42/2.5 from `vout`, `W2` N 0.42/0.5, `W3p` P 0.42/0.5, `W3n` N 0.42/2, `WV` P 0.42/0.5 |

## Bench

`build/cand/cmp_edge/bench.py` (kept under `build/`, not in the repository) runs the comparator biased by the block's own `rectifier_bias` (dis at 0 V) and driving `pfet_g5v0d10v5` W = 280 um, L = 0.5 um, nf = 14 with source and well on an ideal 3.4 V. `vctl`, `vout`, `vdrv` and the bias cell's supply are separate 3.4 V sources, the rail is max(0, 3.8 sin wt) at 13.56 MHz, 40 cycles at a 50 ps step, one ngspice thread a run and three runs at once. The study's wiring estimate is added to every internal net. Turn-on and turn-off are measured as in `doc/comparator_adc.md`, at the gate crossing `vout` less the switch threshold, and settled figures over the last 20 cycles. The current counted in full is the mean into the `vctl`, `vout` and `rail` pins over those cycles. The DC deck is that of the first comparator (a hold 20 mV above `vout` for 10 us, then sweeps of 100 mV in 20 us each).

The study's own benches `cmp_ac` and `cmp_dc` (`irilay/measure/comparator.py`) run the comparator alone in the same way at 3.3 V, `cmp_ac` for 70 cycles. Its post refuses a run whose turn-off still drifts by more than 0.15 ns between the last two windows of 20 cycles, and prints the settled figures over the last 20.

## Results

The figures below come from the study's comparator benches, `signoff sim build/study/fix_edge/rectifier.toml ... cmp_ac cmp_dc --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/study/fix_edge/runs/a18` (the same run as the rectifier's figures below) on 2026-12-23, uncommitted tree on 77e3484, with the table in `cmp_edge.py` beside this note (attempt 18).

| Figure, `cmp_ac` / `cmp_dc` | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| turn-on `t_on_ns` (ns) | 3.98 | 3.86 | 3.93 |
| turn-off over the last 20 cycles, mean (ns) | -1.25 | -1.35 | -1.27 |
| turn-off, range (ns) | -1.68 to -0.81 | -1.85 to -0.77 | -1.72 to -0.69 |
| `settle_cycle` | 11 | 20 | 7 |
| `control_ua` / `branch_ua` (uA) | 10.53 / 4.81 | 9.48 / 4.07 | 11.83 / 5.80 |
| counted in full `full_ua` (uA) | 15.34 | 13.55 | 17.63 |
| `vdrv_pc` / `gate_pc` (pC a cycle) | 2.01 / 1.76 | 1.91 / 2.05 | 2.11 / 1.72 |
| `offset_mv` / `static_ua` (`cmp_dc`) | -5.93 / 8.24 | -3.61 / 6.91 | -9.10 / 9.99 |

Every settled turn-off is early at all three corners, by at least 0.69 ns. On the same bench attempt 14 read a latest settled turn-off of +0.01 ns at tt and +0.09 ns at ff_hot, settled at cycles 29 and 18, and at ss_cold it still drifted by 1.5 ns, so the post gave no figures (run `a14_cmp`). The current counted in full is 0.3 to 0.4 uA above attempt 14 on this bench. With the bias on, `NB1` carried 0.7 nA at tt and 17 nA at ff_hot and `nobias` stayed below 25 mV on attempt 16 (a copy of its `cmp_ac` deck run for 30 cycles under `build/fix_edge/probe_nb`).

### Attempt 14 on the design bench

The table below is attempt 14 on `build/cand/cmp_edge/bench.py`, from `python3 build/cand/cmp_edge/bench.py ac|dc|off tt ss_cold ff_hot` (with `DIS=3.4` for `off`) on 2026-12-23, uncommitted tree on 77e3484 (runs `a14_*` under `build/cand/cmp_edge/runs/`). That bench has not been run on attempts 15 to 18.

| Figure, bench | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| turn-on (ns) | 4.07 | 3.91 | 4.11 |
| turn-off over the last 20 cycles, mean (ns) | -1.25 | -1.35 | -1.27 |
| turn-off, range (ns) | -1.68 to -0.81 | -1.85 to -0.77 | -1.72 to -0.69 |
| settled at cycle | 19 | not within 40 | 16 |
| current into `vout` / `vctl` / `rail` (uA) | 3.66 / 8.90 / 1.31 | 3.52 / 7.88 / 1.27 | 3.80 / 9.97 / 1.34 |
| counted in full (uA) | 13.87 | 12.66 | 15.11 |
| `vdrv` (uA, pC a cycle) | 28.0, 2.07 | 27.0, 1.99 | 29.5, 2.18 |
| nets swinging more than 1 V each cycle | 16 | 16 | 16 |
| DC hold 20 mV above `vout`: gate on, edges | on, 0 | on, 0 | on, 0 |
| gate on with the rail rising, first crossing (mV) | -6.4 | -4.3 | -8.8 |
| bias off, rail driven: gate (V), `vout` / `vctl` (nA) | 3.397, 0.01 / 0.19 | 3.398, 0.01 / 0.11 | 3.397, 0.03 / 2.27 |

The sixteen swinging nets are `sense`, `sink1`, `below`, `above`, `nor`, `on`, `ramp`, `ramp1`, `blank`, `tail`, `leg_rail`, `leg_vout`, `early_n`, `late_n` and the driver's `drive1` and `drive2`, which draw from `vdrv`. `quiet` and `ramp2` swing by 0.2 to 1 V. Of the current counted in full, about 3.2 uA is the static branch of `M2` from `vout` and about 1.3 uA the rail side's branch while the rail is up. The rest is charge from `vctl`.

Every cycle has exactly one turn-off, and no settled cycle on the bench turns off late. At ss_cold the loop was still moving from its early end after 40 cycles (0.03 to 0.08 ns a cycle), so its settled figures are not yet those of the bench. At DC the switch stays on with no edge at 20 mV above `vout`. The slow sweeps show two to four gate edges at each crossing within about 0.1 us: the first dip of the rail below `vout` re-enables the timer, which ends conduction a few ns after the next rise until the watchdog stops it again. The static offset is negative (the switch turns on while the rail is 4 to 16 mV below `vout`), as for the first comparator, and adds nothing to the DC drop. With the bias off the rail pin reads a mean of -10 to -80 nA with the rail driven, which has not been split further.

## In the rectifier

`python3 -m irilay.sizing.candidates study cmp_edge --out build/study/fix_edge` builds the rectifier at schematic level with this comparator, `vdrv` joined to `vout`, and its wiring estimate (27 nets, 253 fF). The storage's settled level was taken from `signoff sim build/study/fix_edge/rectifier.toml settle --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/study/fix_edge/runs/settle`, which read `settled_v` 3.416 / 3.447 / 3.393 V. The study was then built again with `--start 3.39`, the lowest of them rounded down, and run with `signoff sim build/study/fix_edge/rectifier.toml ac burst dc dcstart data resume start cmp_ac cmp_dc --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/study/fix_edge/runs/a18`, all on 2026-12-23, uncommitted tree on 77e3484, attempt 18. `full_ua` is the `vctl` pin and both comparators' `rail` and `vout` branches.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `pce` (`ac` / `burst`) | >= 70 % | 83.75 / 83.89 | 84.95 / 85.03 | 82.56 / 82.82 |
| `vout_ratio` (`ac`) | >= 0.82 | 0.898 | 0.904 | 0.893 |
| `reverse_pct` (`ac` / `burst`) | <= 2 % | 0 / 0 | 0 / 0 | 0 / 0 |
| `onset_drop_mv` | <= 30 | 1.72 | 1.70 | 1.72 |
| `drift_pct` (`ac` / `burst`) | -1 to 1 % | 0.22 / 0.47 | 0.42 / 0.78 | 0.05 / 0.25 |
| `control_ua` (`vctl` pin, `ac`) | 40 uA | 19.80 | 18.51 | 21.67 |
| `branch_ua`, both comparators | | 9.67 | 8.29 | 11.62 |
| `full_ua` | | 29.47 | 26.80 | 33.28 |
| `dc_efficiency` (%) | >= 93 | 97.63 | 97.99 | 97.25 |
| `control_current` at DC (uA) | <= 40 | 11.57 | 9.75 | 14.02 |
| `dc_start` (us) | <= 20 | 1.36 | 1.27 | 1.41 |
| `data_leakage` (uA, worst of three rail capacitances) | <= 1 | 7.2e-05 | 0.0023 | 0.0045 |
| resume drop (mV) | <= 30 | 10.35 | 9.47 | 9.63 |
| cold start to 3 V (us) | <= 20 | 3.63 | 5.07 | 3.04 |

Every row is met on the schematic. The storage falls by 1.7 mV at the RF onset, which is the load over the first half cycle, and nothing is returned backwards while the loop learns. Less the bias and ready detector (1.9 / 1.7 / 2.2 uA in the rectifier note's split of the first comparator's block), one comparator draws about 13.8 / 12.6 / 15.5 uA counted in full, against 18.9 uA after extraction. No run has split this block's bias current, so those are estimates. The resume drop is 9.5 to 10.4 mV, against 7.0 to 11.3 mV on attempt 14 (run `a14`).

### Data phase

In the `data` bench `dis` is high, so the bias cell holds `nbias` at ground, the storage is held at 3.3 V and the rails float. On attempt 14 the case read 0.22 uA at ss_cold (run `data0`), and 7.4 to 7.6 uA on attempt 7. The current was drawn from `vctl` by the inverter `IBp`, `IBn` of each comparator, 0.11 uA each, with `sense` 0.78 V above ground. With the units off nothing held `sense`. The former `NB1` mirrored `M2` from `vctl`, so with the bias off both it and `NB2` carried only the units' leakage, in the ratio of their sizes, and `nobias` stayed at 0.28 V with `NB3` off. `sense` stayed where the simulator's transient operating point had left it, since at -40 C no leakage moved it within the window. The "different operating point" of attempt 6 came from copies of the deck run without the run folder's `.spiceinit`, whose `no_auto_gnd` keeps the block's `gnd` off node 0. The device currents were read from a copy of the deck with that file (`build/fix_edge/probe_data`).

`NB0` and `NB1` now take `nobias` up to `ref` as soon as `nbias` falls (attempt 15). At ff_hot the same run then found the latch's `early_n` resting at 1.0 V with the rail low and the rail side of the latch without a path, so `LPb` and `LNb` drew 58.6 uA from `vctl` (run `data15`). `PX` on `nobias` now sets the latch to late whenever the bias is off (attempt 17). On attempt 18 the case reads 0.07 nA, 2.3 nA and 4.5 nA at tt, ss_cold and ff_hot, at most.

## Attempts

Each attempt was run on the bench at the three corners, and from attempt 4 in the rectifier. Attempts 1 to 6 ran with the study's first wiring estimate, 9 fF on every internal net, and attempts 7 to 18 with the estimate from the planned placement. Attempts 15 to 18 were run on the study's benches only.

| # | Change | What it gave |
|---|---|---|
| 1 | first draft: NAND gate logic and a four-stage driver, one bias unit a side, timer switches in series below the ramp | the ramp fell within 0.15 ns of turn-on, sharing its charge with the 9 fF nodes below it, so the switch never turned on at tt and ss_cold |
| 2 | `T3` next to the ramp, NOR logic and three-stage driver; `M2` 1/1 on a quarter unit, `M1` 8/1 on two units | the loop ran but locked 2 to 3 ns late, because `late_n` carried the gate of a 0.42/20 `PU`; `ref` moved by up to 1 V and the turn-on took 5 ns |
| 3 | two units a side, `PU` short behind the long `PL` | lock within +-0.2 ns of the crossing, turn-on 4.0 ns, 13.4 to 16.0 uA in full; `sense` lingered at mid-level 15 ns after the rail fell |
| 4, 5 | `SD`, `IBp` at L = 2, `LIb` 1.05 against 1, `PD` doubled, `LB` | bench lock -0.65 to -1.0 ns; in the rectifier every `ac` row met with no reverse charge and 1.66 mV at the onset, but the resume drop was 74 to 82 mV, since the DC start waited 0.3 us for the watchdog with the switch off |
| 6 | watchdog of about 80 ns (`W1` 0.42/1.5 from `vctl`, no gate capacitor) | resume 4 to 17 mV, but cold start stalled at 2.17 V at ff_hot: with `vctl` 0.23 V above `vout`, `W1` ran several times faster, the watchdog fired within RF cycles, and the slow backstop turned off late |
| 7 | `W1` 0.42/2.5 from `vout`, `W3` skewed | cold start 3.3 to 5.3 us and resume 9.7 to 15.6 mV; with the new wiring estimate the latch's legs read 2.7 and 7.9 fF, and reverse charge rose to 4.7 to 6.4 % |
| 8, 9 | the latch first in the table, side by side in pairs; `LIb` 1.1 | legs balanced, reverse 0.5 to 1.4 %; the bench showed the loop pinned at its early end, which was by then only -0.16 / -0.94 / +0.20 ns |
| 10, 11 | `T3` 0.42/4 | early end -2.0 to -2.8 ns, but the latch reported late every cycle: `early_n` carried about 2 fF more than `late_n` |
| 12, 13 | latch devices 2 um, dummy `PX` for `PD`'s source, `LIb` 2.2 | the latch decided again, but locked 0.1 to 0.8 ns late with steps of 0.5 to 0.9 ns |
| 14 | `LIb` 2.5, `PD` at L = 1 | settled early at tt and ff_hot, still learning at ss_cold after 40 cycles; no reverse charge in the rectifier |
| 15 | `nobias` pulled up from `ref` by `NB0`, `NB1` (gate `nbias`) instead of a mirror of `M2` from `vctl`; `NB2` 0.42/1 | `data` at ss_cold 0.0021 uA, but 58.6 uA at ff_hot: with the rail low the latch's `early_n` rested at 1.0 V, and `LPb`, `LNb` drew current from `vctl` (run `data15`) |
| 16 | `PD` and `LIb`, four pairs on the study's `cmp_ac` (runs under `build/fix_edge/v1` to `v4`) | `PD` 0.84/1 with `LIb` 2.8 or 3.1 still drifted at ss_cold by 0.50 and 0.34 ns; `PD` 2.1/1 with `LIb` 3.1 settled within 14 cycles but locked 2.1 ns early; `PD` 1.68/1 with `LIb` 2.8 was kept |
| 17 | `PX`'s gate on `nobias` | every row met (run `a16`), but the resume drop rose to 16.4 to 18.1 mV from 7.0 to 11.3 mV on attempt 14: `NB2` at 0.42/1 took long to pull `nobias` down from `ref` once `dis` fell |
| 18 | `NB2` 1.68/0.5 | the design above; `resume` alone on attempt 17 with this change read 9.5 to 10.4 mV (`build/fix_edge/v5`) |

The loop's lock point moved by several ns between attempts that changed only a few fF on the latch's nodes. The decision is made at an overdrive of about 2.5 V, where a 10 % difference in load or width is worth 0.1 to 0.3 V at the inputs, and the rail moves only about 0.15 V/ns at the crossing.

## Open points

- The turn-on is 3.86 to 3.98 ns against the 3 ns target. The input stage takes about 3 ns of it on two bias units a side, and more current in the rail side only would keep the static branch low.
- The lock point rests on the latch's deliberate offset (`LIb` 2.8 against 2 um) and on the planned wiring of its two sides. `PD`'s source on `early_n` is now 1.68 um wide against 0.42 um for `PX` on `late_n`, and that difference is part of the offset the loop was tuned with. The drawn latch must be laid out as a matched pair, with both outputs and both legs wired alike, and its lock checked in the rectifier after extraction. A latch whose offset does not depend on a ratio at 2.5 V of overdrive would be more robust.
- The settled turn-off is now 1.3 ns early on the mean, which costs about one point of `pce` against attempt 14. A smaller up step (0.8 to 0.95 ns now) would let the lock sit later without a late cycle.
- The DC sweeps were not run again, so the two to four gate edges at each slow crossing (attempt 14, design bench) remain.
- The current counted in full on `cmp_ac` is 17.6 uA at ff_hot, above the 12 to 15 uA aimed at and under the 18.9 uA limit.
- Not run: the design bench on attempts 15 to 18, the planted faults (the six timer units are `u` entries, so the bias-mirror fault narrows them), mismatch, extraction, the onset from a DC state on the bench, and the split of the bias current in this block.
