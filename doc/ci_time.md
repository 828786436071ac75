# CI time

CI must finish within 60 minutes on a two-core machine, and we plan for 45. Each change that adds or lengthens a bench measures `.ci/run` from a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`.

| Change | Cores | Install to verdict | `make test` |
|---|---|---|---|
| aad6267: 14 primitive cells, two on-resistance benches at three corners, two planted faults | 2 | 69 s | 44 s |
| the same | 8 | 57 s | 28 s |
| 9d1d926: 38 primitive cells, 7 benches, 7 planted faults, the guard-ring check, CACE on one parameter | 2 | 154 s | 128 s |
| 716bae0: the same, with the rectifier sizing study's unit tests (three short ngspice bench runs and one device-table run among them) and `make sizing` | 2 | 254 s | 227 s |
| 49e3d48: the same with the final adaptive comparator | 2 | 278 s | 251 s |
| 7daf095: the same, with the ring check's new tests and `make test` making its own Python environment | 2 | about 210 s | 207 s, the installation included |
| b70815e: the same, with the rectifier at schematic level (`ac`, `dc`, `dcstart` at three corners, five mismatch samples, two planted faults) | 2 | about 840 s | 836 s |
| 1ae2ca1: the same, with the rectifier's `data`, `burst`, `resume` and `start` benches and the bias-mirror fault | 2 | about 1755 s | 1750 s |
| 9d29eaa: the same, with the comparator and the bias drawn (drc, lvs, pex), the comparator's `cmp_ac` and `cmp_dc` benches on its extracted netlist at three corners, and the ring check on the comparator | 2 | about 2675 s | 2673 s |
| 4d8dafd: the same, notes only changed | 2 | about 2165 s | 2165 s |
| 682344c: the same, with the comparator's `vctl` current printed by `cmp_ac` and two more rows (`control_current_rf` on the schematic, `cmp_control_rf` on the drawn cell), and the switched-charge measure's tests | 2 | about 2185 s | 2183 s |
| 06081e5: the same, with the reset at schematic level (`ramp`, `droop`, `droop_low`, `quiescent` at three corners, 40 mismatch samples, one planted fault), its budget in `make sizing` and its tests | 2 | about 2385 s | 2381 s |
| aa3248e: the same, with the rectifier's top cell drawn (drc, lvs, pex), every rectifier bench on the extracted top cell, the `ring_deleted` fault and the ring check on the top cell | 2 | about 3882 s | 3881 s |
| 4969d86: the same design, labels and notes changed, with the machine's other cores idle | 2 | about 3298 s | 3297 s |
| 9257a48: the same design, the row drawing's spacing rules and notes changed | 2 | about 3448 s | 3448 s |
| 98de936: the same, with `cmp_ac` at 70 cycles in place of 100 | 2 | about 2979 s | 2979 s |
| 580f3a2: the same, with `ac` and `burst` started at 3.34 V and `ac` printing the onset drop | 2 | about 3656 s | 3655 s |
| 82f862d: the same design, a test moved and notes changed | 2 | about 3138 s | 3137 s |

The run of 716bae0 was made on 2026-12-21 in the same way. Its unit tests took 70 s, of which the sizing study's ngspice runs are most, and its sign-off's planted faults 88 s.

The run of 9d1d926 was made on 2026-12-21 in the same way, pinned to two cores. Its sign-off spent 77 s on the planted faults, each of which rebuilds every cell of the sweep in its copy of the project. The installation of the Python environment (CACE and KLayout among it) took about 25 s.

Both runs of aad6267 were made on 2026-12-21 on an 8-core machine, the first pinned to cores 0 and 1. On two cores the sign-off spent 8 s in LVS and extraction, 11 s in DRC and 13 s on the planted faults, with the groups running side by side.

The run of 7daf095 was made on 2026-12-21 in the same way, with `make test` now installing the Python environment itself, so its time holds the installation. Other simulations were running on the machine's other cores at the same time, and the unit tests took 48 s.

The run of b70815e was made on 2026-12-22 in the same way, with other simulations on the machine's other cores. The rectifier's sign-off took about 630 s of it: 384 s in the benches (20 runs, of which the eight `ac` runs take about 75 s each on one core) and 244 s in its two faults (three `ac` runs each). The primitives' part took about 130 s and the unit tests 51 s.

The run of 1ae2ca1 was made on 2026-12-22 in the same way, with no other simulation on the machine. The rectifier's sign-off took about 1505 s of it: 866 s in the benches (41 runs) and 637 s in its three faults. That is past the 20 minutes that the rectifier's schematic sign-off was meant to stay well under, and it leaves about 30 minutes of the 60 for the extracted runs to come, so the benches will need shortening with a recorded accuracy check before the layout's runs are added.

The run of 9d29eaa was made on 2026-12-22 in the same way, with light work on the machine's other cores. The rectifier's sign-off took about 2345 s of it: 1584 s in the benches (47 runs, the rectifier's still on its schematic) and 752 s in its three faults, whose builds now draw the comparator with Magic too. The unit tests took 103 s, among them three Magic drawings of the comparator. That leaves about 15 minutes of the 60 for the extracted top cell, so its benches will need shortening with a recorded accuracy check.

The run of 4d8dafd was made on 2026-12-22 in the same way, with the machine's other cores nearly idle. The rectifier's sign-off took about 1880 s of it: 1204 s in the benches and 667 s in its three faults. The design and benches were those of 9d29eaa, so we take the 500 s between the two runs to come from the heavier load on the other cores during the first; this was not measured.

The run of 682344c was made on 2026-12-22 in the same way, from a clean clone with an empty HOME, with other simulations on the machine's other cores. The rectifier's sign-off took about 1900 s of it: 1228 s in the benches and 671 s in its three faults. The unit tests took 85 s. The new rows read figures that the benches already printed, so they add no run.

The run of 06081e5 was made on 2026-12-22 in the same way. The reset's sign-off took about 200 s of it (187 s in the benches, 9 s in its fault), and the rectifier's about 1910 s (1255 s in the benches, 656 s in its three faults). That leaves about 20 minutes of the 60 for the rectifier's extracted top cell and the reset's layout, so their benches will need the shortening that the rectifier's runs already want.

The run of aa3248e was made on 2026-12-23 in the same way, from a clean clone with an empty HOME, pinned to cores 0 and 1, with other simulations on the machine's other cores for most of it (two `dc` runs with wire resistance, one long `ac` run with wire resistance, DRC and the unit tests). It passed, and it took past the 60 minutes. The rectifier's sign-off took about 3325 s of it: 2162 s in the benches, now all on the extracted top cell, and 1162 s in its four faults, whose builds draw the top cell with Magic and whose runs simulate its extracted netlist. By bench, the rectifier's runs took about 1370 s of one core for `ac` (eight runs of 150 to 200 s), 800 s for `burst` (three), 620 s for `cmp_ac` (three of 100 cycles), 620 s for `resume` (six), 490 s for `data` (nine) and 100 s for `start`, read from the run folders' file times. The primitives' faults took 140 s against 75 s in a run of the day before, because each fault's build now draws the rectifier's top cell too (142 s again in the idle run below). The run was over the limit. The first candidate is `cmp_ac`, which still runs 100 cycles where the drawn loop now settles within 27: 60 cycles would save about 250 s of one core, with the figures at 60 and at 100 cycles to be compared at each corner before the change.

The run of 4969d86 was made on 2026-12-23 in the same way, with nothing else running on the machine. It passed in 3297 s of `make test`, inside the 60 minutes by about 5 minutes and past the 45 that we plan for. The rectifier's sign-off took about 2720 s of it (1665 s in the benches, 1055 s in its four faults), so the load on the other cores had lengthened the run of aa3248e by about 600 s. The benches still want shortening, with `cmp_ac`'s 100 cycles first.

The run of 9257a48 was made on 2026-12-23 in the same way, with only file edits on the machine besides it. It passed in 3448 s of `make test`, 151 s more than the run of 4969d86 on the same design and benches: the rectifier's benches took 1867 s against 1665 s, and its faults 1027 s against 1055 s. Two runs of the same work on two cores thus differ by about 5 %, and the margin to the 60 minutes was 2.5 minutes. `cmp_ac` now runs 70 cycles in place of 100 (rectifier note, The drawn comparator against its schematic).

The run of 98de936 was made on 2026-12-23 in the same way, with nothing else running on the machine. It passed in 2979 s of `make test`, inside the 60 minutes by about 10 minutes. The rectifier's benches took 1526 s and its faults 944 s, against 1867 s and 1027 s at 9257a48. The faults run only `ac` or `burst` (read from their run folders), so their 83 s less is the spread between runs seen above. The 30 cycles cut from `cmp_ac` at three corners account for about 270 s of one core, so part of the benches' 341 s is that spread too. The run is still past the 45 minutes that we plan for.

The run of 580f3a2 was made on 2026-12-23 in the same way, with only file edits on the machine besides it. It passed in 3655 s of `make test`, past the 60 minutes by about a minute: the rectifier's benches took 1872 s and its faults 1198 s, against 1526 s and 944 s at 98de936. The change adds no run and no cycle, and the new start does not lengthen a run: the extracted `ac` deck of this CI run at tt took 120.2 s on one core, and the same deck started at 3.04 V took 123.1 s beside it on another core. Read from the run folders' file times, the runs took about as long as at aa3248e (eight `ac` runs of 136 to 188 s, three `burst` runs of 246 to 275 s, `resume` 47 to 126 s), so we take the 676 s over 98de936 to be the spread between runs on this machine, which had been 5 % between two runs of one design and is 23 % here. The run of 82f862d, the same design, was made the same way with nothing else on the machine and passed in 3137 s of `make test` (rectifier benches 1575 s, faults 1050 s), inside the 60 minutes by about 8 minutes, so the two runs of one design differ by 518 s and the row `irilay:ci:time` that the first had added was taken out again. The run is still past the 45 minutes that we plan for.

The run of b44b838 was made on 2026-12-23 in the same way, from a clean clone with an empty HOME, pinned to cores 0 and 1, with other simulations on the machine's other cores for most of it (a `signoff run` of the rectifier on six cores, the sizing study's runs without wiring and under mismatch). It passed in 3334 s of `make test`, inside the 60 minutes by about 4.5 minutes and past the 45 that we plan for. The rectifier's benches took 1729 s and its faults 1016 s, against 1575 s and 1050 s at 82f862d. The change adds three runs of the chosen comparator's own bench `edge_ac` on its schematic, about 50 s of one core each, and `make sizing` now extracts the first comparator and fits its wiring (a few seconds). The unit tests took 142 s.

The run of 62b028c (notes and the pending list only on b44b838) was made on 2026-12-24 in the same way, from a clean clone with an empty HOME, pinned to cores 0 and 1, with the drawing of the chosen comparator and its sign-off runs on the machine's other cores. It passed in 3339 s of `make test`, five seconds more than b44b838.

The run of 39911fa, the chosen comparator drawn into the top cell, was made on 2026-12-24 in the same way, with sign-off runs, the crossings and the unit tests on the other cores for most of it (one unit-test run of about 100 s was pinned to core 1, beside it). It passed in 2039 s of `make test`, inside the 60 minutes by about 26 minutes and the first run inside the 45 that we plan for. The rectifier's benches took 838 s and its five faults 540 s, against 1729 s and 1016 s for four faults at b44b838: the first comparator's `cmp_ac` and `cmp_dc` are gone, `edge_dc` adds three short runs, and the extracted top cell with two comparators of 63 devices in place of 134 simulates faster (one `edge_ac` run of the extracted cell, 75.4 s on one core). The unit tests took 170 s, among them two Magic drawings of the comparator for the ring check's planted copy. The new fault `high_side_quarter_settled` runs the three `ac` decks once more.

The run of a5ccf90 (a one-line mend of `make sizing` on 39911fa) was made on 2026-12-24 in the same way and passed in 2035 s of `make test`.

The run of d942eff, with the reset drawn and signed off after extraction and the PNP primitive in the sweep, was made on 2026-12-24 in the same way, with only file edits on the machine besides it. It passed in 2122 s of `make test`, inside the 45 minutes that we plan for by about 10. The reset's sign-off took about 265 s (217 s in the benches, now on its extracted netlist with 40 mismatch samples for each of the two mismatch rows and the new `fast_hold` bench, and 18 s in its fault, which draws the reset with Magic), against about 200 s on its schematic; the rectifier's benches took 852 s and its five faults 618 s; the primitives' eight faults took 164 s, the new `pnp_emitter_short` among them; the unit tests took 147 s.

The run of ece1895 (the pending list only on 2d6af96, a comment and this note on d942eff) was made on 2026-12-24 in the same way, with nothing else on the machine. It passed in 2154 s of `make test`: the rectifier's benches 856 s and its faults 600 s, the reset's benches 209 s, the unit tests 163 s.

The run of 5c2e027 (one JSON reader for the comparator post on ece1895) was made on 2026-12-24 in the same way, with nothing else on the machine. It passed in 2371 s of `make test`, 217 s more than ece1895 with no run added, which we take for the spread between runs.

The run of f8c07c3, with the reset's `outage` bench (20 more runs of the extracted reset, each about 20 s on one core when run alone) and its collapse hold, the planted fault `collapse_hold_open` among them, was made on 2026-12-24 in the same way, with nothing of ours on the machine after its first ten minutes. It passed in 4732 s of `make test`, past the 60 minutes. Every part ran about twice as long as at ece1895, the unchanged ones too: the unit tests 354 s against 163 s, the primitives' faults 361 s against 164 s, the rectifier's benches 1608 s against 856 s and its faults 1257 s against 600 s, so the machine itself ran slower for this run. The reset's benches took 623 s and its two faults 308 s (209 s and 18 s at ece1895); halved as the others, that is about 310 s and 150 s, so the outage rows and their fault add about 230 s to a run on an unloaded machine. The run of the next commit is in its closing note.
