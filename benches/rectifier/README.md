# Rectifier benches

The benches are the xschem schematics `ac.sch`, `dc.sch`, `dcstart.sch`, `data.sch`, `burst.sch`, `resume.sch` and `start.sch`, each drawn around the block's symbol `rectifier.sym` as `x1`. The decks that signoff runs (`ac.sp` and the others) are their netlists, written by xschem through `deck(bench)` in `irilay/measure/rectifier_decks.py` and committed. A unit test holds each one equal to a fresh netlist.

```
python3 -m irilay.measure.rectifier_decks           # every deck; or name some of ac, dc, dcstart, data, burst, resume, start
```

As for the primitive benches, the block's symbol goes in as a primitive, so a deck holds the instance line `x1 ra rb vout node_gnd vctl dis rectifier` and no copy of the block. Until the block's views are committed, the symbol is made from the ports alone (`ra rb vout gnd vctl dis`). Once `xschem/rectifier.sym` exists it is used, and the writer refuses it if its pins differ from those ports. A deck sets no corner or temperature, and the DC benches take their rail voltage from `{vdd}` and their sign from the parameter `polarity`.

To open a bench in xschem, start it in this folder, where `xschemrc` adds `xschem/` to the kit's symbol path.

## Circuit around the block

| Part | Elements | Nets |
|---|---|---|
| Source | `VSRC` floating across the rails, with 1 MOhm (`RCM`) from its `sb` terminal to ground | `sa`, `sb` |
| Rail pins | 0 V sources `VMA`, `VMB`, positive into the block | `ra`, `rb` |
| `dis` | tied to the block's ground by `VDIS` | `dis` |
| Package | 0.1 Ohm and 1 nH on each of `vout`, `vctl` and the block's ground, `VMC` in the `vctl` path | `pv`, `pc`, `pcs`, `pg` |
| Storage | 10 nF (`CS`) through `VMS` (`ac` and `dcstart` only) | `sp`, `cs` |
| Load | 1 mA (`IL`) through `VML` | `sp`, `ld` |

The block's ground pin is the net `node_gnd`, reached from ground through the package. It must not be named `gnd`, because ngspice joins that name to node 0, and the block's own port `gnd` needs `set no_auto_gnd` in every run (`[spice] init` in `signoff/rectifier.toml`). Without the 1 MOhm the floating source has no DC path to ground, and runs of the sizing study's benches without it jumped to tens of volts in their first picosecond.

Every current is read at a pin of the block or at a bench element, never inside the block, because device names change after extraction. The input power is taken at the rail pins, `v(ra) i(vma) + v(rb) i(vmb)`, so the 1 MOhm resistor's loss is no part of it.

## Benches

| | `ac` | `dc` | `dcstart` |
|---|---|---|---|
| Source | 3.8 V peak at 13.56 MHz | `polarity` times `vdd` (3.3 V), up from 0 V in 1 ns | the same |
| Storage | 10 nF | none | 10 nF |
| Start of `vout`, `vctl` and the storage | 3.34 V, by `.ic` | 3.25 V, by `.ic` | 0 V, by `.ic` |
| Length | 20 RF cycles of onset, 20 measured | 10 RF cycles to settle, 4 measured | until the storage passes 3 V, at most 40 us |
| Maximum step | 100 ps | 200 ps | 1 ns |

Every bench uses gear integration, because the package's GHz mode rings from step to step under trapezoidal integration.

The source appears at full amplitude at time 0, over a storage that is already charged. The `ac` and `burst` benches start `vout`, `vctl`, the filter node and the storage at 3.34 V, just under the storage that the drawn block settles to at its lowest corner. Three 80-cycle runs of the `ac` deck on the extracted block (rectifier note, Steady state and RF onset) put the settled storage at 3.377, 3.414 and 3.342 V at tt, ss_cold and ff_hot. A start under the steady state makes the settling a rise, so no part of it reads as a fall at the onset. The first 20 cycles are the RF onset, where `onset_drop_mv` is read, and the figures of the AC rows are read over the next 20 (43 in `burst`). The rows `settled` and `settled_burst` hold `drift_pct` within 1 % either way, so the window is a steady state at the load, and a rectifier that delivers too little fails them too. When the comparators change, the start is taken again from a settled run of the new block.

The DC benches raise the source from 0 V rather than starting with the rails at 3.3 V. With the rails at 3.3 V at the operating point, three of twelve runs on the stand-in block (below) converged to a state that no circuit can reach: the comparators' filtered supply (`x1.vcf`) at 19 V (`dc`, ss_cold, polarity -1), 32 V (`dcstart`, tt, polarity -1) and -3.0 V (`dcstart`, ff_hot, polarity 1). Those runs read 2.7 % efficiency, never crossed 3 V, and crossed in 0.23 us, against 97.2 to 97.9 % and 1.5 to 1.7 us for the others.

| Figure | Bench | Made by | Meaning |
|---|---|---|---|
| `pce_pct` | `ac` | `.meas` | load power (storage voltage times load current) plus the storage's change of energy over the window, over the mean input power |
| `pce_numpy_pct` | `ac` | post script | the same ratio integrated again from the raw file, the storage's energy from its own voltage and current |
| `vout_ratio` | `ac` | post script | mean of `vout` less the block's ground over the source's peak |
| `reverse_pct` | `ac` | post script | reverse charge over forward charge, both rails, as in the sizing study's benches |
| `drift_pct` | `ac` | post script | change of the storage voltage over the window, relative to mean `vout` |
| `onset_drop_mv` | `ac` | `.meas` | largest fall of the storage below its start over the first 20 cycles |
| `onset_drop_numpy_mv` | `ac` | post script | the same fall counted again from the raw file |
| `efficiency_pct` | `dc` | `.meas` | load power over input power |
| `control_ua` | `dc` | `.meas` | mean current into the block at the high rail pin, less the mean load current |
| `vctl_ua` | `dc` | `.meas` | mean current into the `vctl` pin |
| `t_3v_us` | `dcstart` | `.meas` | time at which the storage passes 3 V, or 40 when it never does |

At DC all of the block's current enters at the high rail and leaves at the low rail, so the current at the high rail pin less the load counts every control branch, whether fed from the rail, from `vout` or from `vctl`. The `ac` bench also prints `control_ua`, which there is the `vctl` pin's current alone.

## Burst bench

`burst.sch` is the `ac` bench with its 1 mA load replaced by a digital load beside the block. A current source (`IL`, read through `VML`) sits across the block's own `vout` and `node_gnd` pins, inside the package, so its edges reach the block's supply through the on-chip decoupling alone and reach the storage through the package.

| | `burst` |
|---|---|
| Source, storage, package, start | as `ac` |
| Load | 2 mA for a one of PRBS5 (x^5 + x^3 + 1, from all ones), 100 ns bits (10 Mb/s), 1 ns edges from each bit boundary, 1.03 mA on average |
| Length | 20 RF cycles to settle, 43 measured |
| Maximum step | 100 ps |

The pattern is 3.1 us long, which is 42.04 RF cycles, so the window takes the fewest whole cycles that hold it (43 cycles, 3.171 us). It holds one whole period of the pattern and 71 ns of the next. ngspice takes no repeat on a current source's PWL, so the load is written out bit by bit for the whole run (47 bits). `burst_load()` in `irilay/measure/rectifier_decks.py` writes the value that the schematic holds, and a unit test decodes the deck's PWL back into the pattern.

| Figure | Made by | Meaning |
|---|---|---|
| `pce_pct` | `.meas` | load power at the block's pins (`vout` less `node_gnd`, times the load current) plus the storage's change of energy, over the mean input power |
| `pce_numpy_pct`, `reverse_pct`, `vout_ratio`, `drift_pct` | post script | as for `ac`, with the load power taken at the block's pins |
| `control_ua` | `.meas` | mean current into the `vctl` pin |

## Post script

`python3 -m irilay.measure.rectifier --post` runs after each `ac` run. It reads the window from the deck's printed `rf_period_ns`, `settle_cycles` and `measured_cycles`, and `pce_pct`, in `$SIGNOFF_DIR/run.log`, and the waveforms from `$SIGNOFF_DIR/run.raw` (or `--run-dir DIR`). It prints `pce_numpy_pct`, `pce_difference_pct` (`pce_pct` less `pce_numpy_pct`), `vout_ratio`, `reverse_pct`, `drift_pct`, the charges per cycle, the powers, `vout_v`, `vpeak_v`, `ground_mv` and, for `ac`, `onset_drop_numpy_mv` over the settling cycles from the run's first point.

The `burst` bench runs it with `--bench burst`, which takes the load's power at the block's pins rather than at the storage.

It exits with status 1 and a message on a missing run folder, a missing or garbled `run.log` or `run.raw`, a window figure that is missing, not finite or not a whole number of cycles, a window that leaves the data, a block ground that moves by less than 10 uV (the mark of a run without `no_auto_gnd`), and a window in which the block delivers more energy than the rails supplied, by either measure. A PCE above 100 % is a broken run, not a pass.

## Step and length

The runs below were made with `signoff sim` on 2026-12-21, on a stand-in for the block (`python3 -m irilay.sizing.schematic --cmp cmp_adc --wp 280 --wn 130` with the study's `cmp_adc.spice` and `bias.spice`), at tt and from commit ff53bf0 with these benches as they were then, with `ac` started at 0.80 of the peak.

- `ac`, one 80-cycle run at each maximum step, `pce_pct` over the bench's window (cycles 20 to 40): 85.015 % at 50 ps, 85.010 % at 100 ps and 85.002 % at 200 ps. The run at 200 ps took 137 s against 147 s at 100 ps, because the switching edges set the step, so the bench keeps 100 ps.
- `ac`, the same 100 ps run over later windows: `pce_numpy_pct` 85.09, 85.25 and 85.04 % and `vout_ratio` 0.877, 0.895 and 0.902 over cycles 20 to 40, 40 to 60 and 60 to 80. Over cycles 0 to 10 the comparators are still adapting (31 % reverse charge), and over 10 to 20 they read 0.81 %.
- `dc`, the mean of the control current over windows of a 3 us run: 11.545 uA from 0.6 us on at tt (polarity 1), 9.747 uA at ss_cold and 13.973 uA at ff_hot (polarity -1), with the windows before 0.6 us up to 4.7 uA higher while the comparators start. The bench's window (0.74 to 1.03 us) reads the same figures, and a run at 50 ps reads the same efficiency and control current to five digits.
- `dcstart`, `t_3v_us` at tt: 1.5923 and 1.5930 us (polarity 1 and -1) at 1 ns, against 1.5942 and 1.5944 us at 200 ps.

## Data, resume and start benches

`data.sch`, `resume.sch` and `start.sch` are drawn and netlisted in the same way, around the same block instance, package and meters. The `resume` and `start` benches are `dcstart` and `ac` with the changes below. The `data` bench holds the node in the data phase, where the node's whole side (storage, `vout`, `gnd`) floats against the network.

| | `data` | `resume` | `start` |
|---|---|---|---|
| Source | ternary pattern across the rails, `ra` less `rb` at +50, 0 or -50 mV, 10 Mb/s, 1 ns edges | `polarity` times `vdd`, up from 0 V in 1 ns | 3.8 V peak at 13.56 MHz |
| Rails | `crail` from each (`CRA`, `CRB`) and 1 MOhm to the reference | as `dc` | as `ac` |
| `dis` | `vdd` above the block's ground | 3.0 V until 20 ns, then 0 V in 1 ns | 0 V |
| Storage | held at `vdd` by `VST`, from `sp` to the board ground `sg` | 10 nF | 10 nF |
| Load | none | 1 mA | none |
| Node ground | `sg`, 10 pF (`CG`) to the reference | the reference | the reference |
| Start | the operating point | `vout`, `vctl` and the storage at 3.0 V, by `.ic` | `vout`, `vctl` and the storage at 0 V, by `.ic` |
| Length | one pattern period (9 bits) to settle, 2 measured | 3 us from `dis` crossing half its swing (20.5 ns) | until the storage passes 3 V, at most 40 us |
| Maximum step | 200 ps | 200 ps | 200 ps |

The pattern is the word 0 0 + 0 - + + - -, repeated every 900 ns. It holds every pair of successive levels once and each level three times, so a whole period moves no net charge through the rails' capacitance. `VMV` meters the `vout` path in the `data` bench as `VMC` meters the `vctl` path.

| Figure | Bench | Meaning |
|---|---|---|
| `leakage_ua` | `data` | mean current drawn from the storage into the `vout` and `vctl` pins over the window |
| `vout_ua`, `vctl_ua` | `data` | the same for each pin alone |
| `rail_ua`, `dis_ua` | `data` | mean current into the block at both rail pins, and at `dis` |
| `ground_mv` | `data` | mean of the rails' common mode above the block's ground |
| `rail_droop_mv` | `data` | fall of the rails' common mode against the reference, from the first measured pattern period to the second |
| `drop_mv` | `resume` | largest fall of the storage below its voltage when `dis` crosses half its swing, over the next 3 us |
| `start_v`, `vcf_start_v` | `resume` | the storage and the comparators' filtered supply (`x1.vcf`) at that moment |
| `gate_a_v`, `gate_b_v` | `resume` | largest drive of each switch's gate (`gpa`, `gpb`) below `vout` after `dis` falls |
| `t_3v_us` | `start` | time at which the storage passes 3 V, or 40 when it never does |

### Data phase set-up

The reference is the network's mid-level. The rails' only DC path to it is the pattern source's 1 MOhm, so the operating point puts them at mid-level, and the node, which has no DC path of its own, settles onto them. In that state the cross-coupled pair carries the rails' net current, and the rails sit only 0.7 mV (tt) to 40 mV (ss -40 C) above the block's ground, with the switches blocking the whole storage voltage. The bench starts from this operating point rather than from an `.ic`. With `.ic` putting the rails at the middle of the storage voltage, 1.65 V above the block's ground, both NMOS turn fully on, the node rises about 1 V onto the rails within nanoseconds and the rails droop by about 145 mV. The rails then approach the node's ground only logarithmically, and the pin current falls roughly as 1/t while they move. That run read 6.35 nA over 0.9 to 3.6 us, 1.80, 1.12 and 0.89 nA over 5.4 to 12.6, 12.6 to 21.6 and 21.6 to 30.6 us, and 1.23 nA over 5.4 to 30.6 us, against 0.548 nA in every one of those windows from the operating point. Both runs were at tt, `crail` 35 pF and the simulator's default gmin. These runs, and the two below on gmin and the step, were made on 2026-12-21 and 2026-12-22 from commit 682a273 with these benches, the first two from the bench's deck with an `.ic` line added or its gmin line removed and run for 30.6 us, the operating point from a deck of the block alone. None of the decks is kept.

The deck sets gmin to 1 fS. At the default 1 pS every reverse-biased junction carries 1 pS across it, and those conductances alone read 0.41 nA at tt (0.548 nA against 0.142 nA). An operating point of the block alone at tt, with the rails 8 mV above its ground, drew 140.9, 136.7 and 136.4 pA from `vout` and `vctl` at a gmin of 10 fS, 1 fS and 0.01 fS.

Each edge of the pattern drives a short spike of current through the capacitance between `vout` and the rails, and the window's mean of those spikes comes out right only at a short step. Over 0.9 to 3.6 us a maximum step of 1 ns or 5 ns read 211 and 197 pA at tt, and 64 and 59 pA at ss -40 C, against 142 and 3.9 pA at 200 ps.

### Step and length of the data, resume and start benches

These runs were made on 2026-12-22 from commit 682a273 with these benches, each deck as `signoff sim` wrote it, with only its `tran` line and windows changed and run by ngspice in its run folder.

- `data`, `crail` 35 pF, one 30.6 us run at each corner: the mean over 5.4 to 30.6 us (28 pattern periods) read 141.85 pA at tt, 3.861 pA at ss -40 C and 8.1077 nA at ff 85 C, against 141.85 pA, 3.879 pA and 8.1055 nA over the bench's window (0.9 to 2.7 us). Its thirds (5.4 to 12.6, 12.6 to 21.6 and 21.6 to 30.6 us) agree within 0.02 % at tt and ff and 0.4 % at ss. A window of one period, 0.9 to 1.8 us, read 138.6 pA at tt and 0.80 pA at ss, and one from the start of the run (0 to 1.8 us) read 145.0 pA and 6.8 pA, so the bench settles one period and measures two.
- `resume` at tt, polarity 1: `drop_mv` 5.909 at 100 ps against 5.904 at 200 ps.
- `start` at tt: `t_3v_us` 2.34336 at 100 ps against 2.34312 at 200 ps, in 62 s against 46 s.

One run on one core took 22 to 23 s for `data`, 28 to 34 s for `resume` and 46 s for `start`. The rows run `data` nine times (three corners, three values of `crail`), `resume` six times and `start` once, about 7 core-minutes in all.

## The comparator alone

`cmp_ac.sp` and `cmp_dc.sp` run the first comparator `cmp_adc` by itself, now the sizing study's reference design and no longer in `signoff/rectifier.toml`, as the sizing study characterised it: a 300 um PMOS switch on its `gp`, 2 uA into a diode-connected `nfet_g5v0d10v5` (4.2 um / 2 um) for `nbias`, `vout` and `vctl` at `{vdd}`, and the rail either a rectified 3.8 V sine at 13.56 MHz for 70 cycles (`cmp_ac`) or a slow DC ramp to 20 mV above `vout`, a hold, and sweeps through `vout` (`cmp_dc`). They are plain decks written by `python3 -m irilay.measure.comparator --decks`, and a unit test holds them equal to their generator. `irilay.measure.comparator --post ac|dc` reads `wave.txt` and prints the turn-on delay, the settled turn-off with its range, the mean `vctl` current over the last 20 whole cycles (`control_ua`), the static offset and the static current, and the shifts of the timing, offset and static current from the schematic's figures in `cmp_schematic.json` (written by `--reference` from `signoff sim --schematic` at each corner).

`cmp_edge_ac.sp` and `cmp_edge_dc.sp` run the comparator that the sizing study chose again, `cmp_edge`, by itself: the block's own bias cell `rectifier_bias` for `nbias` (with `dis` at 0 V), the 280 um switch of the block on its `gp` through a 0 V source, and separate sources for `vout`, `vctl`, `vdrv` and the rail pin, otherwise as `cmp_ac` and `cmp_dc`. They are written by `python3 -m irilay.measure.comparator --decks --candidate cmp_edge --out benches/rectifier` (`make decks`), and a unit test holds them equal to it. `--post ac --candidate cmp_edge` adds the rail and `vout` branches (`branch_ua`), the current counted in full (`full_ua`), and per RF cycle the charge drawn from `vdrv` (`vdrv_pc`) beside the charge that flows into the switch gate (`gate_pc`). `--shifts` adds the shifts of the timing, offset and static current from the design point that the sizing study recorded for the candidate (`irilay/sizing/data/candidates.json`: its schematic with the estimated wiring). `signoff/rectifier.toml` runs both on the drawn cell, as `edge_ac` and `edge_dc`, for the comparator's own rows.
