# Reset benches

The benches are the xschem schematics `ramp.sch`, `droop.sch`, `droop_low.sch`, `quiescent.sch`, `fast_hold.sch` and `outage.sch`, each drawn around the block's symbol `por.sym` as `x1`. The decks that signoff runs (`ramp.sp` and the others) are their netlists, written by xschem through `deck(bench)` in `irilay/measure/por_decks.py` and committed. A unit test holds each one equal to a fresh netlist.

```
python3 -m irilay.measure.por_decks           # every deck; or name some of ramp, droop, droop_low, quiescent, fast_hold, outage
```

As for the rectifier, the block's symbol goes in as a primitive, so a deck holds the instance line `x1 vdd 0 rst_n por` and no copy of the block. The symbol is `xschem/por.sym` once it exists, or else one made from the ports, and the writer refuses a symbol whose pins differ. A deck sets no corner or temperature. Each deck holds a default for its parameter (`tramp` 1.2 ms, `vstart` 3.3 V, `above_mv` 20, `vdd` 3.3 V; `tfall` 10 us, `toff` 20 us and `treturn` 200 us for `outage`), so that it can be run by hand, and signoff's own value comes later in the run's deck and wins.

To open a bench in xschem, start it in this folder, where `xschemrc` adds `xschem/` to the kit's symbol path.

## Circuit around the block

| Part | Element | Nets |
|---|---|---|
| Supply, the storage node | `VDD`, a PWL source to ground; for `outage`, `VS` through 10 Ohm (`RS`) | `vdd` |
| Block ground | node 0 | `0` |
| Load | 50 fF (`CL`), the digital core's reset input | `rst_n` |

The supply current is read at `VDD`. The block's port `gnd` needs `set no_auto_gnd` in every run (`[spice] init` in `signoff/por.toml`), as for the rectifier.

## Benches

| Bench | Set-up | Length and step |
|---|---|---|
| `ramp` | `vdd` from 0 to 4 V in `tramp` and back to 0 in the same time | 2000 steps each way |
| `droop` | `vdd` up to `vstart` in 20 us, then three droops of 300 mV at 40, 50 and 60 us, each 5 ns down, 50 ns low and 5 ns up | 70 us, 5 ns maximum step |
| `droop_low` | first pass: `vdd` up to 2.2 V in 20 us, then 3.33 mV/us (the slope of the 1.2 ms ramp) to find the release; second pass: the same rise stopped at the release plus `above_mv`, 20 us to settle, then the droops of `droop` 10 us apart | 320 us, 100 ns maximum step; then about 180 to 200 us, 5 ns maximum step |
| `quiescent` | `vdd` up to `{vdd}` in 10 us | 60 us, 100 ns maximum step |
| `fast_hold` | `vdd` from 0 to 3.3 V in 1 us, then held for 20 us: a 10 nF storage charged from 3.3 V DC | 21 us, 5 ns step |
| `outage` | `vdd` from 0 to 3.3 V in 1.2 ms, 100 us there, down to 0 V in `tfall` (a 10 nF storage carrying about 3.3 mA), `toff` at 0 V, and back to 3.3 V in `treturn` | to 30 us after the return, 100 ns maximum step |

The second pass of `droop_low` is set by `alterparam` and `reset` in the same run, so a mismatch sample keeps its draw across both passes.

| Figure | Bench | Meaning |
|---|---|---|
| `release_v` | `ramp` | `vdd` when `rst_n` first rises through half of `vdd` plus 0.1 V, from a quarter of the rising ramp on; 9 when it never does |
| `assert_v` | `ramp` | `vdd` when `rst_n` next falls through the same level, on the falling ramp; 9 when it never does |
| `hysteresis_mv` | `ramp` | `release_v` less `assert_v`, so a missing crossing gives a value under the row |
| `rst_early_v` | `ramp` | highest `rst_n` while `vdd` is below 2.3 V on the rising ramp |
| `false_trips` | `droop`, `droop_low` | droops after which `rst_n` falls below half of `vdd` within 9 us, each counted once; 3 when `droop_low` finds no release |
| `rst_min_v` | `droop`, `droop_low` | lowest `rst_n` from the first droop on, the analog figure beside the count |
| `release_v`, `vset_v` | `droop_low` | the release of the first pass, and the level that the second pass settles at |
| `iq_ua` | `quiescent` | mean supply current from 50 to 60 us |
| `rst_v` | `quiescent` | `rst_n` at the end, to show that the current is the released state's |
| `release_delay_us` | `fast_hold` | from `vdd` crossing 2.85 V to `rst_n` first rising through half of `vdd` plus 0.1 V; about 99 us when it never does |
| `release_v` | `outage` | the release on the first rise, as `ramp` reads it; 9 when it never does |
| `rst_early_v` | `outage` | highest `rst_n` from the start of the second rise until `vdd` crosses 2.3 V on it; 9 when the first rise never released, since the outage has then not been tried |
| `rst_back_v` | `outage` | `rst_n` at the start of the second rise, what the outage left on it |
| `first_release2_v`, `release2_v` | `outage` | `vdd` at the first and at the last rise of `rst_n` through half of `vdd` plus 0.1 V on the second rise; equal when there is no early release, 9 when there is none |

A crossing that a measure cannot find keeps the value set before it, and the benches list those measures in `may_fail` in `signoff/por.toml`, so that such a run prints a figure that fails its row rather than nothing.
