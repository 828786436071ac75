# Power-on reset

The reset holds the node's digital core in reset (`rst_n` low) until `vdd`, the storage node, rises through 2.6 V, and asserts it again on the way down after at least 100 mV of hysteresis. Only its threshold budget exists so far. The block, its benches and its layout come next, and every reset row stands in `signoff/pending` until they do.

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
