# Rectifier

The rectifier charges the node's storage from the two rails of the yarn network, at DC in either polarity or from the patch at 13.56 MHz. A cross-coupled NMOS pair ties the lower rail to `gnd`, and two PMOS switches, each driven by its own adaptive comparator (`cmp_edge`, chosen by the sizing study), connect the higher rail to `vout`. The comparators and their bias run from `vctl` behind an RC filter, and the gate drivers from `vout`. While `dis` is high (the data phase) the bias is off and both PMOS gates are held at `vout`.

`irilay/blocks/` describes the block's three cells as lists of kit devices, and `python3 -m irilay.build` writes each cell's xschem symbol and schematic to `build/xschem/` and the netlist that xschem makes from them to `build/netlist/`. `make views` copies them into the committed `xschem/` and `netlist/` folders. The netlist of `rectifier` is hierarchical and holds the subcircuits of `cmp_edge` and `rectifier_bias` after its own, so it is the netlist that LVS will hold the layout to. The top cell is drawn from the project's primitives and from the comparator and bias cells (Layout of the top cell, below), and every row of the rectifier is judged on its extracted netlist. The comparator and the bias are also signed off as cells of their own (The chosen comparator drawn, below, and Layout of the comparator and the bias for the bias).

## Ports

| Port | Direction | Function |
|---|---|---|
| `ra`, `rb` | inout | the two rails, or the patch terminals |
| `vout` | inout | storage node, supply of the gate drivers and the gate hold |
| `gnd` | inout | node ground |
| `vctl` | inout | supply of the comparators, their bias and the ready detector, through the filter |
| `dis` | in | high in the data phase, a `vout`-domain level, pulled low inside when it is not driven |

The switch gates are the nets `gpa` (switch on `ra`) and `gpb` (switch on `rb`) of the top cell. The block's port named `gnd` needs `set no_auto_gnd` in every deck that instantiates it.

| Cell | Ports | Contents |
|---|---|---|
| `rectifier` | `ra rb vout gnd vctl dis` | switches, two `cmp_edge`, one `rectifier_bias`, gate hold, `dis` keeper, bias start and ready detector, filter, decoupling |
| `cmp_edge` | `rail vout gp vctl gnd nbias vdrv` | the adaptive comparator whose latch is clocked by the switch gate, and its gate driver on `vdrv`, which the top cell joins to `vout` (`doc/comparator_edge.md`) |
| `rectifier_bias` | `vctl gnd nbias dis` | resistor reference into a diode-connected NMOS, off while `dis` is high |

## Devices as drawn

Every device is a kit device (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `cap_mim_m3_1`, `res_xhigh_po`), and each is checked by the primitive that will draw it, so a size the layout cannot draw is refused before any view is written. Our own cells are instantiated without `m=`, once for each copy.

| Device | Size | As drawn |
|---|---|---|
| high side `MPA`, `MPB` | 280 um, L 0.5 um | 14 fingers of 20 um |
| low side `MNA`, `MNB` | 130 um, L 0.5 um | 10 fingers of 13 um |
| comparator bias units `XU11` to `XU41` | 4.2 um / 2 um | eleven separate instances, one width constant (`BIAS_UNIT_W_UM`) |
| comparator charge-sharing capacitor | 32 um by 32 um in the study | two units of 22.6 um by 22.6 um (2070 fF against 2067 fF) |
| bias resistor `R1` | `res_xhigh_po_0p35`, 200 um | 8 segments of 25 um |
| `vctl` filter | `res_xhigh_po_1p41` 2 um and two MIM units of 30 um | as in the study |
| decoupling | sixteen MIM units of 30 um | as in the study |

The switch sizes are the sizing study's (`doc/rectifier_sizing.md`) and stay in module constants of `irilay/blocks/rectifier.py`. Even finger counts put sources on both outer stripes, so each rail sees the smaller number of drain stripes, and fingers of 13 to 20 um lie inside the range of finger widths (10 to 25 um) of the primitive sweep that sign-off judges. The study's netlists took about 25 um per finger and rounded the count (11 and 5), which puts the PMOS fingers off the drawing step and gives both switches an odd count. The study's 32 um capacitor is over the kit's 30 um MIM side. Folding the bias resistor adds heads and end trims that lower its value by 0.15 % at tt. Otherwise the bias is the study's deck (`irilay/sizing/spice/`) device for device, and the comparator is the study's deck with the changes that its layout brought (Changes to the circuit, below). A unit test holds both so. The study's comparator deck gave no junction geometry, where the kit's symbols now give each device its drain and source areas.

## Results at schematic level

This section and the top cell's results below are the first comparator's block; the block with the chosen comparator is in The chosen comparator drawn. Before the top cell was drawn, `signoff run signoff/rectifier.toml` held each row to the schematic netlist (the items `ROW/schematic`); the rows are now judged after extraction (Results after extraction, below). The benches are described in `benches/rectifier/README.md`. Figures from `signoff run signoff/rectifier.toml --only spec,faults` at commit 1876ef8 on 2026-12-22 (eight cores, with other runs on the machine), with the comparator as resized for its layout:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `pce` (`.meas`) | >= 70 % | 85.22 % | 86.39 % | 84.38 % |
| `pce_numpy` | >= 70 % | 85.27 % | 86.44 % | 84.45 % |
| `vout_ratio` | >= 0.82 | 0.882 | 0.892 | 0.877 |
| `dc_efficiency`, polarity 1 / -1 | >= 93 % | 97.55 / 97.55 % | 97.99 / 97.99 % | 97.15 / 97.15 % |
| `control_current`, polarity 1 / -1 | <= 40 uA | 12.39 / 12.39 uA | 9.80 / 9.80 uA | 15.02 / 15.03 uA |
| `dc_start`, polarity 1 / -1 | <= 20 us | 1.305 / 1.305 us | 1.215 / 1.215 us | 1.359 / 1.358 us |
| `data_leakage`, crail 30 / 35 / 40 pF | <= 1 uA | 0.14 nA at each | 0.07 to 0.08 nA | 8.2 nA at each |
| `reverse_charge` (`burst`) | <= 2 % | 0 % | 0.0004 % | 0 % |
| `resume`, polarity 1 / -1 | <= 30 mV | 6.21 / 6.21 mV | 6.87 / 6.87 mV | 5.59 / 5.60 mV |
| `cold_start` (stretch, tt only) | <= 20 us | 2.12 us | | |

The row `control_current_rf`, added later, reads 34.07 / 31.36 / 38.41 uA at tt / ss_cold / ff_hot on the schematic of commit beaaa40 (`signoff sim` of `ac` at each corner), against its 40 uA limit (Control current while rectifying, below). `reverse_charge_mismatch` read 0 to 0.014 % over its five samples at tt. The `ac` window then started at 0.80 of the peak and the storage was still charging through it, so `vout_ratio` was the mean of a rising output and read below the settled 0.905 of the sizing study (Steady state and RF onset, below).

With the study's comparator (runs at 682a273 and d87f811, 2026-12-21 and 22) the same rows read PCE 84.05 to 85.96 %, `vout_ratio` 0.871 to 0.885, control current 9.77 to 14.02 uA, `dc_start` 1.47 to 1.61 us, `resume` 5.38 to 6.25 mV and `cold_start` 2.34 us. Moving the PMOS bodies to `vctl` alone (run at da1c4b2) read PCE 84.43 to 86.35 %, `dc_start` 1.21 to 1.36 us and `cold_start` 2.12 us, so the faster start came with the bodies. A likely path is the input device's source junction, through which the rail now also charges `vctl`, but no study run has shown it.

### Planted faults

The patch `tests/faults/high_side_quarter.patch` draws both high-side PMOS switches at a quarter of their width (70 um, 14 fingers of 5 um), and `tests/faults/bias_mirror_tenth.patch` draws every bias unit of both comparators, the timer's six among them, at a tenth of its width, in the schematic and in the comparator's layout alike. In the same run (1876ef8):

| Fault | Row | tt | ss_cold | ff_hot | Caught |
|---|---|---|---|---|---|
| `high_side_quarter_vout_ratio` | `vout_ratio` >= 0.82 | 0.818 | 0.826 | 0.814 | yes, at tt and ff_hot |
| `high_side_quarter_pce` | `pce` >= 70 % | 80.5 % | 81.7 % | 79.6 % | no |
| `bias_mirror_tenth` | `reverse_charge` <= 2 % | 101.8 % | 103.0 % | 27.5 % | yes, at every corner |

The PCE fault is not caught, as the sizing predicted (79.1, 80.9 and 77.7 %): the gate charge that the narrow switch saves nearly pays for its added conduction loss. The switch is not widened to catch it, and the fault stays in `signoff/pending` with these figures. With the study's comparator the bias fault read 40.6 / 43.7 / 47.5 %.

### Comparisons

Three study runs at tt on copies of the block's netlist, with the committed benches (`signoff sim` on a study configuration under `build/study/`, 2026-12-21, commit 682a273):

- With both PMOS gates tied to `vout`, so that only the body diodes conduct, the `ac` bench reads `vout_ratio` 0.742 (PCE 50.9 %, the storage falling by 4.8 % over the window). A rectifier that delivers no charge through its switches therefore fails the 0.82 row from the bench's start at 0.80 of the peak.
- In the `dc` bench, `control_ua` (current into the block at the high rail pin less the 1 mA load) reads 11.578 uA in both polarities. With 0 V sources on every pin of both comparators, the bias cell and the other small circuits, the sum of the comparators' rail and `vout` pins and the block's `vctl` pin is 11.578 uA: 3.243 uA into the active comparator's rail pin, 3.240 uA into each comparator's `vout` pin, and 1.855 uA at `vctl` (1.595 uA of bias and 0.26 uA into the two comparators). The `vctl` pin alone would have shown 16 % of the control current.
- With both comparators replaced by the ideal comparator of the sizing study, the `ac` bench reads 0.39 % reverse charge (0.51 pC against 129 pC of forward charge a cycle, the same at a 50 ps step). That is the switch's gate charge leaving through its drain as the gate rises, and the measure counts nothing of the rails' own capacitance. The adaptive comparator reads 0 % in the same bench, its gate staying within about 20 mV of `vout` whenever current leaves a rail below `vout`.

### Time

The whole `signoff run signoff/rectifier.toml` took 11 min 1 s of wall time on two cores (6 min 44 s in the benches, 4 min 16 s in the two faults), with other simulations on the machine's other cores. One `ac` run takes about 75 s on one core; the run makes 20 bench runs (`ac` 8, `dc` 6, `dcstart` 6) and each fault 3 more `ac` runs.

In `.ci/run` from a clean clone of commit b70815e on two cores (2026-12-22), `make test` took 836 s, of which the rectifier's sign-off was about 630 s (`doc/ci_time.md`).

With the `data`, `burst`, `resume` and `start` benches and the bias fault, the run at commit d87f811 took 24 min 56 s of wall time on two cores: 824 s in the benches (41 runs) and 671 s in the three faults. On one core a `burst` run takes about 137 s, a `data` run 22 s, a `resume` run 31 s and the `start` run 46 s, and a faulted `burst` run 123 to 252 s, because the starved comparator keeps switching. That is past the 20 minutes that the rectifier's schematic sign-off was to stay well under, so the extracted runs will need the benches shortened, with a recorded check against the present lengths. With the comparator and the bias drawn and the comparator's own two benches added, CI at commit 9d29eaa spent about 2345 s of its 2673 s in the rectifier's sign-off (`doc/ci_time.md`).

### Crossings

The `dc` and `ac` benches were run once on the schematic at three crossings of the locked corners (`signoff sim --schematic` on study configurations that add the corners, tree of commit e498aa8): fast and hot at a low supply (ff, 85 C, 3.0 V across the rails in `dc`, res and cap low), slow and cold with fast passives (ss, -40 C, res and cap low), and fast and hot with slow passives (ff, 85 C, res and cap high). The `ac` bench's source is a fixed 3.8 V peak, so its supply does not change with the corner.

| Crossing | `dc` efficiency, polarity 1 / -1 | `dc` control current | PCE | `vout_ratio` | reverse charge | `ac` control current |
|---|---|---|---|---|---|---|
| ff, 85 C, 3.0 V, res and cap low | 97.10 / 97.10 % | 12.99 uA | 84.04 % | 0.877 | 0 % | 38.41 uA |
| ss, -40 C, res and cap low | 97.68 / 97.68 % | 12.97 uA | 86.17 % | 0.895 | 0.002 % | 31.32 uA |
| ff, 85 C, res and cap high | 96.97 / 96.97 % | 16.93 uA | 83.98 % | 0.873 | 0 % | 38.63 uA |

Every row of these two benches is met at the three crossings. The runs on the extracted block are in Results after extraction, below.

## Layout of the top cell

`irilay/blocks/rectifier_layout.py` draws the top cell `rectifier` from the same block object that gives the schematic, so a patch that changes a size moves schematic and layout together. `python3 -m irilay.build` writes it to `build/gds/rectifier.gds` with its subcells. A plot of the top cell, made from the GDS at build time, is not committed.

### Floorplan

- **Row 1**, along the bottom: the two comparators (`cmp_edge` now, `cmp_adc` in the runs of this section; one cell placed twice, with its `vdrv` pin on the `vout` bus), the gate hold (`rectifier_hold`: the `dis` inverter, the NOR of `dis` and `nrdy`, the two hold switches and the `dis` keeper, PMOS bodies on `vout`), the bias-ready and start logic with the `vctl` filter's resistor and two MIM units below it (`rectifier_ready`, PMOS bodies on `vcf`), and the bias. Each is one PMOS row and one NMOS row with a channel between, drawn by `irilay/blocks/rows.py`, and each brings its ports up to its top edge on metal4 pins: a net on both sides of the channel rises on its own connector, another on a slot of its own along its track, where the track runs on to a free slot if its span has none.
- **Band**: twelve metal3 buses above row 1, one per net, `ra`, `rb`, `vout` and `gnd` 2 um wide and the others 0.6 um. Row 1's pins rise on metal4 to their bus and meet it with a via3.
- **Row 2**, above the band: the two PMOS switches, each the `PowerSwitch` primitive in its own n-well ring and outer substrate ring, inside one more substrate ring that they share; the cross-coupled NMOS pair in one substrate ring of its own (`sw_n_pair_w130_fw13_l0p5`); and the decoupling array, sixteen MIM units of 30 um in 2 rows of 8 (`MimArray`). The array sits beside the switches, not over them as the plan allowed, because their terminals and risers take the metal3 and metal4 that the MIM plates need. The switches are drawn with their terminals on metal3 (the primitive's `upper` option): metal3 over the drain and source bars with via2 along them, and a via stack beyond each end of both gate bars.
- **Risers**: each terminal of row 2 comes down on metal4 over its own device (3 um wide for drains and sources, 0.6 um for gates and ring taps), changes to metal2 through a via3 and via2 pad just above the band, and reaches its bus on metal2. Row 1's pins are metal4 and row 2's risers cross the band on metal2, so the two never meet. The n-well rings of the PMOS switches and the pair's ring are tapped where the source risers cross them; each substrate ring of the high side has a riser of its own to `gnd`.
- The cross-coupling is made in the band: each NMOS gate's riser reaches the other rail's bus.
- Every port is labelled on its bus in the top cell, and so are the nets `gpa`, `gpb` (the switch gates) and `vcf` (the filtered supply), which the `ac`, `burst` and `resume` benches probe after extraction. The subcells are written into the top cell's GDS without their own labels, because flattened they would name the top cell's nets: each comparator's `rail` port is `ra` at one instance and `rb` at the other.

### Checks and size

`signoff run signoff/rectifier.toml` on the tree of commit 8b2a91a (2026-12-23, eight cores) passed DRC (KLayout and Magic), LVS (321 devices and six ports) and extraction on the top cell, with 5089.5 fF of wiring in all. `make rings` finds three marked cells in the top cell and passes each: `cmp_adc` (NMOS 0.80 um and PMOS 0.85 um inside their rings), `sw_n_pair_w130_fw13_l0p5` (NMOS 1.69 um inside its ring) and `sw_p_w280_fw20_l0p5_m3` (PMOS 1.74 um inside its n-well ring, inside a substrate ring). The planted fault `ring_deleted` draws the pair's ring into a scratch cell that is never written; in the same run `make rings` then printed `FAIL sw_n_pair_w130_fw13_l0p5: NMOS: no closed substrate ring`, so the fault was caught.

| Part | Size |
|---|---|
| top cell `rectifier` | 515.9 um by 164.5 um, 90,754 um2 (the stretch row `area` wants 40,000 um2) |
| two comparators | 2 x 16,376 um2 |
| decoupling, sixteen units and their wiring | about 270 um by 66 um |
| extracted netlist | 405 devices, 1658 capacitors, about 1010 nets |

The stretch row is missed by a factor of 2.3. The two comparators and the eighteen MIM units of 30 um (decoupling and filter) alone take about 49,000 um2, so the row cannot be met with these parts side by side; putting the decoupling over the comparators would need MIM units clear of the comparators' metal3 tracks and metal4 connectors, which this floorplan does not give. Row 2 also leaves about 175 um by 66 um empty above the small cells of row 1. One `ac` run at tt (the decks of the sign-off of commit 8b2a91a, run again by ngspice alone, each pinned to one core while CI ran on two others) took 110.0 s for the extracted top cell and 82.7 s for the schematic. In `.ci/run` on two cores at commit 4969d86, with nothing else on the machine, the rectifier's sign-off took about 2720 s (1665 s in the benches, 1055 s in the four faults) and the whole of `make test` 3297 s, inside the 60 minutes by about 5 (`doc/ci_time.md`); the benches still want shortening.

### Results after extraction

`signoff run signoff/rectifier.toml` on the tree of commit 8b2a91a (2026-12-23, eight cores; SIGNOFF OPEN on listed rows), against the schematic in `signoff sim --schematic` of each bench on the same tree and day:

| Row | Limit | tt, schematic / extracted | ss_cold | ff_hot |
|---|---|---|---|---|
| `pce` (`.meas`) | >= 70 % | 84.95 / 79.60 % | 86.15 / 80.92 % | 84.04 / 77.94 % |
| `pce_numpy` | >= 70 % | 85.06 / 79.65 % | 86.24 / 80.99 % | 84.15 / 77.97 % |
| `vout_ratio` | >= 0.82 | 0.882 / 0.836 | 0.892 / 0.841 | 0.877 / 0.830 |
| `dc_efficiency`, polarity 1 / -1 | >= 93 % | 97.55 / 97.63 % | 97.99 / 98.00 % | 97.15 / 97.20 % |
| `control_current`, polarity 1 / -1 | <= 40 uA | 12.40 / 11.55 uA | 9.81 / 9.69 uA | 15.04 / 14.50 uA |
| `control_current_rf` | <= 40 uA | 34.07 / 91.89 uA | 31.36 / 85.24 uA | 38.41 / 101.66 uA |
| `data_leakage`, worst of 30 / 35 / 40 pF | <= 1 uA | 0.14 / 0.14 nA | 0.11 / -0.0013 nA | 8.48 / 8.49 nA |
| `reverse_charge` (`burst`) | <= 2 % | 0.002 / 0 % | 0.0014 / 0.0005 % | 0 / 0 % |
| `reverse_charge_mismatch`, five samples at tt | <= 2 % | | 0 % in every sample, extracted | |
| `dc_start`, polarity 1 / -1 | <= 20 us | 1.306 / 1.135 us | 1.216 / 1.119 us | 1.359 / 1.171 us |
| `resume`, worst polarity | <= 30 mV | 6.20 / 9.16 mV | 6.86 / 10.50 mV | 5.58 / 8.03 mV |
| `cold_start` (stretch, tt only) | <= 20 us | 2.118 / 2.159 us | | |

Every binding row is met after extraction at the three corners except `control_current_rf`, which stands in `signoff/pending` with these figures. Its cause is the drawn comparator's own `vctl` current, 53.9 / 49.4 / 61.2 uA on its own bench against 16.5 / 14.8 / 18.6 uA on its schematic (Control current while rectifying, below): the top cell's own wiring adds little, since the study with only the comparators and the bias extracted inside the schematic top cell (tree of commit beaaa40) read 92.1 / 85.8 / 101.6 uA, and PCE 79.93 / 81.36 / 78.29 % and `vout_ratio` 0.836 / 0.845 / 0.830 against 79.60 / 80.92 / 77.94 % and 0.836 / 0.841 / 0.830 here. The same current is most of the drop in PCE: about 60 uA more from `vctl` at about 3.3 V is about 0.2 mW of the 7 mW drawn at the input, and the drawn comparator turns its switch on about 2 ns later. `vout_ratio` is the mean of a storage that is still charging across the window (drift 6.1 to 8.6 % after extraction, 3.4 to 3.9 % on the schematic), and it holds the smallest margin, 0.010 at ff_hot. The `ac` and `burst` figures of this table were read with the benches started at 0.80 of the peak. The benches now start just under the steady state, which the drawn block does not meet in its window, and the figures that replace them are in Steady state and RF onset, below.

The `dc` bench's control current reads lower after extraction, by 0.1 to 0.9 uA. The extracted `data` bench reads a leakage of -1.3 to -1.5 pA at ss_cold, which is current into the storage at the level of the solver's tolerance, and 0.14 nA and 8.5 nA at tt and ff_hot as on the schematic; signoff judged the row met. The `resume` drop is 2.5 to 3.6 mV larger after extraction, and 10.5 mV at worst against 30 mV.

The `dc` and `ac` benches were also run on the extracted block at the three crossings of Crossings, above (`signoff sim` without `--schematic` on study configurations that add the corners, tree of commit 8b2a91a, 2026-12-23):

| Crossing | `dc` efficiency, polarity 1 / -1 | `dc` control current | PCE | `vout_ratio` | reverse charge | `ac` control current |
|---|---|---|---|---|---|---|
| ff, 85 C, 3.0 V, res and cap low | 97.17 / 97.16 % | 12.28 uA | 77.94 % | 0.830 | 0 % | 101.66 uA |
| ss, -40 C, res and cap low | 97.66 / 97.66 % | 13.22 uA | 80.61 % | 0.852 | 0 % | 89.22 uA |
| ff, 85 C, res and cap high | 97.59 / 97.59 % | 10.51 uA | 78.36 % | **0.817** | 0.12 % | 95.22 uA |

At ff, 85 C with res and cap high the extracted block misses `vout_ratio` (0.817 against 0.82; the schematic read 0.873 there), with the storage still rising by 8.1 % over the window. This crossing is no locked corner, so `signoff run` does not see it; the miss is listed in `signoff/pending` (`irilay:crossings:rectifier`). Its cause is the drawn comparator: wiring capacitance is high at this crossing, the comparator turns its switch on later and draws more from `vctl`, and less charge reaches the storage in each cycle. Mending it is the comparator's work (the turn-on and control-current rows below).

Planted faults in the same run (but `high_side_quarter_settled`): `high_side_quarter_vout_ratio` caught (0.780 to 0.783 against 0.82), `bias_mirror_tenth` caught (reverse charge 100.7 to 103.0 %), `ring_deleted` caught by the ring check, and `high_side_quarter_pce` not caught: PCE 73.3 / 74.7 / 72.1 % at tt / ss_cold / ff_hot after extraction, against 70 %. The quarter-width switch leaves the extracted rectifier about 6 points under its full width, closer to the row than on the schematic, but not past it; the switch is not widened to catch it, and the fault stays in `signoff/pending`.

### Steady state and RF onset

The specification's AC rows hold at 1 mA in steady state, so the `ac` and `burst` benches start `vout`, `vctl`, the filter node and the storage at 3.34 V and the source appears at full amplitude at time 0. The first 20 cycles are the RF onset, which happens whenever the patch field appears over a storage charged at DC, and the next 20 are the window of the AC rows. The row `settled` holds the storage's drift over that window within 1 % either way, `settled_burst` does the same for the `burst` window, and `rf_onset` holds the storage's largest fall below its start over the onset to 30 mV.

The start comes from 80-cycle runs of the `ac` deck on the extracted block, started at 3.33 V on the tree of commit 7491381 and at 3.34 V on the tree of commit 580f3a2 (`signoff sim` on a study configuration whose `ac` deck is the bench's with only its `tran` line lengthened, 2026-12-23). The storage over cycles 40, 60 and 80 approaches its final value geometrically (steps shrinking by 0.31 to 0.38 each 20 cycles), and the fit gives 3.377 / 3.414 / 3.342 V at tt / ss_cold / ff_hot, the same from both starts within 1 mV. The start lies just under the lowest of them, so the settling is a rise everywhere and none of it reads as a fall at the onset.

On the drawn block the onset dominates. The comparators' loops start untrained, both switches conduct backwards for the first cycles, and the storage reaches its lowest point at cycle 5 to 6, well below the start. It is still recovering through the window, so the AC figures there are not yet those of the operating point.

| Figure, after extraction | tt | ss_cold | ff_hot |
|---|---|---|---|
| `onset_drop_mv` (limit 30) | 572.0 | 660.2 | 477.6 |
| lowest storage (V), and its cycle | 2.768, 6.2 | 2.680, 6.2 | 2.862, 5.2 |
| `drift_pct` over the `ac` window (limit 1) | 5.51 | 7.10 | 4.52 |
| `drift_pct` over the `burst` window (limit 1) | 7.30 | 9.09 | 6.13 |
| settled storage, fitted (V) | 3.377 | 3.414 | 3.342 |

The `ac` figures in the bench's window (cycles 20 to 40, from 3.34 V), beside those of the old charging window that they replace (from 3.04 V, commit 8b2a91a) and those over cycles 60 to 80 of the 80-cycle run from 3.34 V:

| Row | Limit | tt: old / window / settled | ss_cold | ff_hot |
|---|---|---|---|---|
| `pce` (`.meas`) | >= 70 % | 79.60 / 79.75 / 77.45 % | 80.92 / 81.22 / 79.13 % | 77.94 / 78.22 / 75.38 % |
| `pce_numpy` | >= 70 % | 79.65 / 79.81 / 77.45 % | 80.99 / 81.29 / 79.13 % | 77.97 / 78.26 / 75.38 % |
| `vout_ratio` | >= 0.82 | 0.836 / 0.846 / 0.883 | 0.841 / 0.850 / 0.894 | 0.830 / 0.843 / 0.875 |
| `control_current_rf` | <= 40 uA | 91.9 / 93.3 / 98.5 uA | 85.2 / 86.3 / 91.7 uA | 101.7 / 103.5 / 108.8 uA |
| drift, window / settled | -1 to 1 % | 5.51 / 0.64 % | 7.10 / 0.60 % | 4.52 / 0.56 % |

From the old start the drift over the window was 6.1 to 8.6 % at the three corners. The settled column is figured by the post script's own functions on the 80-cycle raw file (numpy PCE, `vout_ratio` and drift), and the `vctl` pin's mean from the same file, so its PCE is the numpy figure in both rows. At tt the 80-cycle run's cycles 20 to 40 read PCE 79.81 %, `vout_ratio` 0.8457 and 93.28 uA, the bench's own figures to the digits printed, so the bench's window is the same run cut shorter. The settled figures agree with the review's 77.4 %, 0.883 and 98.5 uA at 7491381. Settled, PCE is 2.2 to 2.9 points lower and the control current 5.2 to 5.4 uA higher than in the window: the storage sits 0.12 to 0.17 V higher, the block delivers 1 mA in place of the window's rising charge, and the comparators draw their switched charge from a higher `vctl`. `vout_ratio` rises to 0.875 to 0.894. Every other row of the block is met from the new start (run below), and `settled`, `settled_burst` and `rf_onset` stand in `signoff/pending` with these figures until the comparator is chosen again under the charge budget, with a loop that starts at its early end.

The onset drop is counted twice in every run, by the deck's `.meas` (`onset_drop_mv`) and by the post script from the raw file (`onset_drop_numpy_mv`). They read 572.016 / 660.196 / 477.606 mV alike at the three corners, and 156.167 against 156.174 mV in the study run with the gates held off (below).

On the schematic, from the same start (`signoff sim --schematic` of `ac` and `burst` at the three corners on the tree of commit 580f3a2), the onset drop is 92.7 / 133.7 / 72.6 mV and the drift 1.84 / 2.38 / 1.52 % in `ac` and 2.65 / 3.24 / 2.30 % in `burst`, so the schematic misses the three rows too. Its PCE is 84.97 / 86.20 / 83.88 %, `vout_ratio` 0.898 / 0.903 / 0.894 and `control_current_rf` 34.8 / 31.7 / 39.3 uA. Its storage settles higher than the drawn block's (its window's mean `vout` is 3.41 V at tt against 3.21 V), so part of its drift is the rise from a start chosen for the drawn block. A new comparator takes its start again from a settled run of its own block.

#### A rectifier that delivers nothing

With both PMOS gates tied to `vout` in a copy of the schematic netlist, so that only the body diodes can conduct (a study configuration, `ac` at tt with `--schematic`, tree of commit 580f3a2), the storage drifts -4.98 % over the window from 3.34 V and `vout_ratio` reads 0.8175. The row `settled` fails it. The deck's `.meas` reads a PCE of -567 %, because the storage gives up more energy than the rails deliver, and the post script refuses a PCE that is not positive, so in sign-off this run gives no figure and every `ac` row fails as not measured; the figures above come from the post script's own functions on the run's raw file.

#### Faults on the new start

`signoff run signoff/rectifier.toml -j 8` on the tree of commit 580f3a2 (2026-12-23, eight cores, SIGNOFF FAIL only because the new rows were not yet listed; drc, lvs and pex passed on all three cells):

| Fault | Row | tt | ss_cold | ff_hot | Caught |
|---|---|---|---|---|---|
| `high_side_quarter_vout_ratio` | `vout_ratio` >= 0.82 | 0.811 | 0.813 | 0.818 | yes, at every corner |
| `high_side_quarter_pce` | `pce` >= 70 % | 72.99 % | 75.13 % | 70.92 % | no |
| `bias_mirror_tenth` | `reverse_charge` <= 2 % | 101.8 % | 103.0 % | 100.7 % | yes, at every corner |
| `ring_deleted` | ring check | | | | yes (`FAIL sw_n_pair_w130_fw13_l0p5`) |

The quarter-width switch now fails `vout_ratio` at every corner where it failed at two from the old start: its onset drop is smaller (273 / 309 / 224 mV) and its window lies nearer its own settled level (drift 0.25 / 1.17 / -0.53 %). Its PCE stays above 70 % at every corner, 0.9 points at ff_hot, so `high_side_quarter_pce` stays a listed miss, and the switch is not narrowed or widened to catch it. Under `bias_mirror_tenth` the storage falls within the onset to about 2.2 V (`vout_ratio` 0.57 to 0.60) and then drifts by less than 1 % (-0.69 / -0.43 / -0.86 %), so `settled` alone would not catch that fault; `reverse_charge` does.

### Wire resistance

The top cell was extracted once with `parasitics = "rc"` (a study copy of `signoff/rectifier.toml`, tree of commit 0796be9, 2026-12-23). The netlist then holds 14,370 resistors. Its `ac` run at tt did not finish within signoff's 30 minutes and gave no figure. Its `dc` run at tt read an efficiency of 97.15 / 97.17 % (polarity 1 / -1) and a control current of 11.44 / 11.45 uA, against 97.63 / 97.63 % and 11.55 uA with capacitance alone. `vout` lies about 16 mV lower at 1 mA: the wiring, vias and contacts on the path through one PMOS and one NMOS switch add about 16 Ohm to their on-resistance of about 45 Ohm. The row holds 4 points above 93 %. In a first `rc` run on the tree of commit aa3248e the power ports were labelled along their whole buses, up to 500 um from the switches, and `dc` read 96.97 / 96.99 % (22 mV). So the ports are now labelled on their buses along the switches' risers, where a pad's wiring would land. Where the remaining 16 Ohm lies was not split by any run. With capacitance alone the two placements of the labels give the same netlist.

## The chosen comparator drawn

The sizing study chose `cmp_edge` (sizing note, Comparator chosen again; its own note `doc/comparator_edge.md`). It is now drawn and holds both comparator places of the top cell, `XCA` and `XCB`, with its driver supply `vdrv` joined to `vout`. The first comparator `cmp_adc` has left the block's configuration: its cell, its benches `cmp_ac` and `cmp_dc` and its rows are gone from `signoff/rectifier.toml`, and its schematic and drawing stay in the sizing study as the reference design, whose extraction the wiring fit reads (`make sizing`, through `irilay/sizing/data/cmp_adc.toml`, which only `signoff extract` reads). The sections from Layout of the comparator and the bias on describe the first comparator.

### Floorplan

`irilay/blocks/tiers.py` draws the comparator compact, as four tiers stacked top to bottom, each a short PMOS row over an NMOS row with a channel between, drawn with the devices, columns, tracks and vias of `rows.py`. Each tier holds one group of the nets that switch every cycle (`TIERS` in `irilay/blocks/cmp_edge.py`):

| Tier | PMOS | NMOS | Nets kept inside it |
|---|---|---|---|
| detector | the latch's PMOS pair and precharge, `LB`, the up step `PU`, `PL` | the latch's input pair, NMOS pair and tail, `PD`, `PX` | `early_n`, `late_n`, `leg_rail`, `leg_vout`, `tail`, `up` |
| input | the input pair, `RC`, `IBp`, `IAp`, `H1` | the cascodes, the four bias units, `IBn`, `IAn`, `SD`, `NB2`, `NB3`, `H2` | `sense`, `ref`, `sink1`, `sink2`, `below`, `above`, `hyst` |
| timer | `NB0`, `NB1`, the gate NOR, `TP`, `TH`, `BIp`, `W1`, `W3p`, `WV` | the gate NOR, `T3`, `T2`, `TW`, the six timer units, `BIn`, `W2`, `W3n` | `nor`, `ramp` to `ramp3`, `blank`, `quiet`, `steady_n` |
| driver | `D1p`, `D2p`, `D3p` in an n-well on `vdrv` | `D1n`, `D2n`, `D3n` | `drive1`, `drive2` |

A net in more than one tier, and every port, runs on one metal4 trunk down over the tiers between its highest and lowest track, with a via3 on its track in each tier it reaches; a port's trunk runs on up to the cell's top edge, where it is labelled as a pin for the top cell. Trunks of different nets that share a tier keep a metal4 pitch of 1 um, and a trunk that shares a tier with a riser of its own net runs on it or 0.7 um from it, a metal4 space clear (the comparator has no such pair; the reset's `h` has one). The order of the devices inside each row comes from the same placement as the first comparator's, with the latch's nodes and the input stage's high-impedance nodes weighted most. The input pair and the latch's cross-coupled pairs are drawn A B B A between dummies as before; the latch's input pair (2 um against 2.8 um, on purpose) and its precharge pair (too narrow to halve) are drawn side by side. The latch's outputs and legs, `sense`, `ref` and `ramp` run with an empty track either side. `CV` (15 um by 15 um) sits below the driver tier and rises on metal4 to `vc`.

`signoff run signoff/rectifier.toml -j 6` on the tree of 62b028c with this change (2026-12-24, cores 2 to 7 while CI ran on two others) passed drc (KLayout and Magic), lvs (63 devices and seven ports) and pex on `cmp_edge`, and on the top cell with two of them (LVS of the top cell as before against its schematic). `make rings` passes `cmp_edge`: `NMOS in 4 substrate rings, at most 0.800 um out, PMOS in 4 n-well rings, at most 0.845 um out, each inside a substrate ring`. The ring check now judges a cell drawn in tiers ring by ring: each piece of diffusion is grouped with the ring whose hole holds it, so a tier without its ring fails (`tests/test_rings.py`; and `tests/test_tiers.py` draws a copy of the comparator whose driver tier lost its NMOS ring and sees the check fail it).

| Part | Size |
|---|---|
| `cmp_edge` | 62.7 um by 144.0 um, 9,024 um2, against 16,376 um2 for the first comparator |
| top cell `rectifier` | 336.3 um by 236.3 um, 79,475 um2 (was 90,754 um2); the stretch row `area` wants 40,000 um2, missed by a factor of 2.0 |
| extracted `cmp_edge` | 588.8 fF of wiring (1352.7 fF for the first comparator) |

The top cell's floorplan is unchanged but for the comparator cells: row 1 is shorter and taller (the comparator is 144 um tall against 82.7 um), and row 2 is placed as before above the band. The two comparators now take 18,049 um2, and the stretch row stays out of reach for the reason given in Checks and size, above: the eighteen MIM units of decoupling and filter take about 16,200 um2 beside the switches, and the decoupling is still not drawn over the comparators.

### Wiring against the planned placement

Before drawing, the sizing study's estimate from the planned placement gave each net's wiring (`estimated_wiring` in `irilay/sizing/candidates.py`: the candidate's devices laid in table order in rows about 30 um wide, half the perimeter of each net's pins plus a stub of 2 um and two via sites a pin, at the fitted 0.2188 fF/um and 0.0669 fF a via; 27 nets, 254.4 fF, the figures every schematic-level run of the study used). After extraction, `make sizing` prints each net's extracted wiring beside it (`python3 -m irilay.sizing.wiring --compare cmp_edge --netlist build/wiring/extracted/cmp_edge.spice`, on the extraction of `signoff extract signoff/rectifier.toml cmp_edge`; the table below is copied from its output on the tree of 62b028c with this change, 2026-12-24):

```
net        estimated fF extracted fF  ratio
leg_vout           2.76         7.60   2.75  over 2 times
tail               3.75        10.18   2.72  over 2 times
drive2             6.72        17.83   2.66  over 2 times
on                10.27        25.54   2.49  over 2 times
hyst               2.29         5.28   2.30  over 2 times
early_n           10.82        24.84   2.30  over 2 times
ramp2              1.91         4.26   2.23  over 2 times
nor                1.91         4.26   2.23  over 2 times
leg_rail           2.67         5.91   2.21  over 2 times
vc                25.48        54.42   2.14  over 2 times
quiet              4.97         9.44   1.90
sink1              4.15         7.82   1.88
late_n            12.69        22.04   1.74
steady_n           7.82        12.31   1.57
up                 4.04         6.26   1.55
ramp1              2.34         3.61   1.54
ramp3             11.19        17.17   1.53
ref               28.42        42.84   1.51
nobias            15.52        21.16   1.36
sense             13.15        17.68   1.34
blank             15.01        18.57   1.24
below             18.00        22.25   1.24
above             13.84        14.96   1.08
drive1             9.62         7.89   0.82
nbmid              1.89         1.44   0.76
ramp              12.47         9.35   0.75
sink2             10.72         4.86   0.45
nets = 27, over 2 times: 10
sum_estimated_ff = 254.4
sum_extracted_ff = 399.8
```

Ten nets are over twice their estimate, none by three times, and the sum is 1.57 times the estimate. Each was explained from the drawn record of `tiers.py` (`layout.wiring`), not redrawn:

- `leg_vout`, `leg_rail`, `tail`, `nor`, `ramp2`: two or three terminals a few um apart in one row, which the estimate counts as a few um of track. As drawn, each terminal drops on a metal2 column into the tier's channel, 8 to 11 um long in the detector tier, whose channel holds 23 tracks (16 um) because its latch nets run with empty tracks beside them: `tail` has 31.4 um of metal2 and 6.8 um of metal3 for three terminals. The estimate's stub of 2 um a pin was fitted to the first comparator, whose columns are as long, but its nets run tens of um along a channel, so the column length was a small part of their wiring.
- `early_n` (70 um of metal2 for eleven terminals of the A B B A units) and `drive2` (the driver's 12 um fingers, whose columns reach across the PMOS row): the same cause.
- `on`, `hyst`: each crosses tiers on a metal4 trunk, `on` from the gate NOR in the timer tier to the driver tier and to `H2` in the input tier (63 um of metal4), `hyst` from `H1` to `H2` (11.7 um).
- `vc`: its trunk runs 117 um from the detector tier down to `CV` below the driver tier. `vc` is the loop's hold node on `CV` (about 470 fF), and it moves only by the steps, so its 54 fF of wiring adds about a tenth to its capacitance and switches no charge each cycle.

The latch's two sides are not wired alike: `early_n` 24.8 fF against `late_n` 22.0 fF, and `leg_rail` 5.9 fF against `leg_vout` 7.6 fF, where the estimate gave 10.8 against 12.7 fF and 2.7 against 2.8 fF. What that does to the loop is in Rows of the drawn comparator, below.

### Rows of the drawn comparator

The first comparator's own rows are derived again for `cmp_edge`, on its own benches `edge_ac` and `edge_dc` (the decks `cmp_edge_ac.sp` and `cmp_edge_dc.sp`: the block's bias cell, the 280 um switch, `vdrv` on a source of its own). The shifts are taken against the comparator's design point, its schematic with the wiring estimate as the sizing study recorded it (`irilay/sizing/data/candidates.json`), because that is where the study showed every rectifier row met; the bare schematic's loop stays at its early end (sizing note, Misses of the choice), so a shift from it would say nothing.

| Row | Limit | Reason | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `cmp_turn_off_late` (`t_off_max_ns`) | -3 to 0 ns | never late, so the switch never conducts backwards; at most 3 ns early, where the body diode carries the rest | -2.29 | -2.75 | -2.25 |
| `cmp_turn_off_shift` | -0.3 to 0.3 ns | the loop locks where the study locked it | **-1.05** | **-1.40** | **-0.98** |
| `cmp_turn_on_shift` | -1 to 1 ns | the drawn wiring delays the turn-on by less than a nanosecond | 0.75 | 0.74 | 0.73 |
| `cmp_offset_shift` | -5 to 5 mV | as the first comparator's | 0.08 | 0.12 | 0.01 |
| `cmp_static_shift` | -10 to 10 % | as the first comparator's | 0.00 | -0.03 | 0.06 |
| `cmp_branch` (B) | <= 6 uA | the branches from the rail and `vout` of one comparator, held so that the pin row below holds 40 uA counted in full | 4.90 | 4.17 | 5.89 |

On the same runs the turn-on delay is 4.73 / 4.60 / 4.66 ns after the rail crosses `vout` (3.97 / 3.86 / 3.93 ns at the design point), the static offset -5.85 / -3.49 / -9.10 mV, the static branches 8.24 / 6.90 / 10.00 uA, and each cycle the driver draws 2.27 / 2.18 / 2.39 pC from `vdrv` beside the 1.76 / 2.59 / 1.80 pC that flows into the switch gate (2.01 / 1.91 / 2.11 pC from `vdrv` at the design point).

Worked by hand at tt from the two records: the drawn turn-on 4.7269 ns less the design point's 3.97495 ns is 0.7520 ns, and the turn-off -2.29014 ns less -1.24497 ns is -1.0452 ns, the printed `t_on_shift_ns` 0.751966 and `t_off_shift_ns` -1.04517; the static current 8.2364 uA against 8.23629 uA is +0.0013 %, printed 0.0011817 (the printed figures carry more digits than the line of `signoff sim` shows).

The first comparator's `cmp_control_rf` (its own bench's `vctl` current against 18 uA) is not carried over. Its place is held by `cmp_branch` and `control_current_rf_pin` together, which bound the comparators' current inside the block, where the charge budget counts it (sizing note, Branch bound and the tightened limit). On its own bench the drawn comparator draws 12.66 / 11.62 / 14.00 uA from `vctl` and 17.57 / 15.79 / 19.89 uA counted in full, against the budget's 18.9 uA a comparator: the bench reads more than the block, where two comparators and the bias draw 23.86 / 22.32 / 25.97 uA at the pin. B is now the extracted cell's worst branch rounded up to half a microampere, 6 uA, where the study had 7.5 uA with a quarter added for the drawing; with D of 0.08 uA from the study the pin is held to 27.8 uA. With the first B the pin row failed at ff_hot (25.97 against 24.8 uA); B was then taken again, as this issue asked, and the sum the specification holds is unchanged. One `edge_ac` run of the extracted cell at tt took 75.4 s on one core (the probe run below, ngspice alone), inside the 1.5 minutes that a run of the comparator's bench may take.

`cmp_turn_off_shift` is missed, and stands in `signoff/pending`. After extraction the loop stays at its early end: `vc` sits at 3.24 to 3.32 V in every cycle and `late_n` falls every cycle, so the latch reports late although the switch is off 2.29 ns before the crossing at tt, and the turn-off is the timer at its fastest (a probe of the `edge_ac` deck at tt with `vc`, `early_n`, `late_n` and the ramp written out, 70 cycles). The study locked at -1.24 / -1.35 / -1.27 ns with its estimated wiring. The same was found without any wiring (sizing note, Misses of the choice), so the lock rests on wiring that the drawing does not reproduce.

#### Attempts

Each attempt rebuilt `cmp_edge` and the top cell, passed drc, lvs and pex, and ran `edge_ac` at the three corners (`signoff run signoff/rectifier.toml --only drc,lvs,pex -j 6` and `signoff sim ... edge_ac`, 2026-12-24):

| Attempt | Change | `early_n` / `late_n` (fF) | Turn-off tt / ss_cold / ff_hot (ns) | `vctl` current tt / ff_hot (uA) |
|---|---|---|---|---|
| as drawn | | 24.84 / 22.04 | -2.290 / -2.752 / -2.246 | 12.66 / 14.00 |
| 1 | `late_n`'s track run on by 21 um, a metal load, to give the latch's sides the study's balance | 25.15 / 24.84 | -2.292 / -2.754 / -2.247 | 12.99 / 14.41 |
| 2 | the same by 35 um | 25.15 / 26.10 | -2.291 / -2.753 / -2.246 | 13.23 / 14.74 |
| 3 | no empty tracks beside the latch's nets, for shorter columns | 24.72 / 22.54 | -2.297 / -2.759 / -2.252 | 12.61 / 13.94 |
| 4 | attempt 3 with `late_n` run on by 40 um | 25.22 / 28.14 | -2.296 / -2.758 / -2.251 | 13.47 / 15.21 |

None moved the turn-off by more than 0.01 ns, and the loads cost up to 1.2 uA. The latch's offset rests on the 2.8 to 2 um ratio of its input pair at about 2.5 V of overdrive, and the balance of its sides' capacitance is not the lever that the study's runs suggested. The drawing stays as drawn. A latch with an offset of its own, which the comparator's note already names, is the next comparator work (`irilay:sizing:comparator_lock`). The block meets every row with the loop at its early end (next section), because the timer's fastest turn-off lies inside the 3 ns that `cmp_turn_off_late` allows.

### Results after extraction with the chosen comparator

`signoff run signoff/rectifier.toml -j 6` on the tree of 62b028c with this change (2026-12-24, cores 2 to 7; SIGNOFF OPEN only on `cmp_turn_off_shift` in spec, and faults as below), beside `signoff sim --schematic` of every bench on the same tree (the bare schematic, no wiring), and the sizing study's design point (schematic with estimated wiring, `ac` and `burst` started at 3.39 V; sizing note):

| Row | Limit | tt: schematic / design point / extracted | ss_cold | ff_hot |
|---|---|---|---|---|
| `pce` | >= 70 % | 75.69 / 83.75 / 82.58 | 77.05 / 84.95 / 83.82 | 73.90 / 82.57 / 81.38 |
| `pce_numpy` | >= 70 % | 75.72 / 83.83 / 82.65 | 76.83 / 85.00 / 83.88 | 74.02 / 82.64 / 81.42 |
| `vout_ratio` | >= 0.82 | 0.844 / 0.898 / 0.889 | 0.845 / 0.904 / 0.895 | 0.842 / 0.893 / 0.885 |
| `dc_efficiency`, worse polarity | >= 93 % | 97.63 / 97.63 / 97.62 | 98.00 / 97.99 / 97.98 | 97.25 / 97.25 / 97.25 |
| `control_current`, worse polarity | <= 40 uA | 11.54 / 11.57 / 11.62 | 9.71 / 9.75 / 9.88 | 13.99 / 14.02 / 14.03 |
| `control_current_rf` (vctl pin) | <= 40 uA | 8.18 / 19.80 / 23.86 | 7.09 / 18.51 / 22.32 | 9.78 / 21.67 / 25.97 |
| `settled` | -1 to 1 % | -2.58 / +0.22 / +0.38 | -2.48 / +0.42 / +0.57 | -2.72 / +0.05 / +0.24 |
| `settled_burst` | -1 to 1 % | -5.51 / +0.47 / +0.73 | -5.28 / +0.78 / +0.97 | -5.73 / +0.25 / +0.55 |
| `rf_onset` | <= 30 mV | 91.4 / 1.7 / 1.7 | 88.6 / 1.7 / 1.7 | 96.1 / 1.7 / 1.7 |
| `data_leakage`, worst crail | <= 1 uA | 0.0001 / 0.0001 / 0.0001 | 0.0000 / 0.0023 / 0.0030 | 0.0045 / 0.0045 / 0.0045 |
| `reverse_charge` (burst) | <= 2 % | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 |
| `dc_start`, worse polarity | <= 20 us | 1.290 / 1.355 / 1.097 | 1.197 / 1.270 / 1.034 | 1.351 / 1.406 / 1.134 |
| `resume`, worse polarity | <= 30 mV | 6.88 / 10.35 / 17.95 | 6.38 / 9.47 / 18.80 | 6.49 / 9.63 / 15.97 |
| `cold_start` (stretch) | <= 20 us | 3.924 / 3.631 / 4.298 | 3.886 / 5.075 / - | 4.808 / 3.043 / - |

Every row is met after extraction at the three corners. The bare schematic misses `settled`, `settled_burst` and `rf_onset`: without wiring the loop stays at its early end, 7.7 to 7.9 ns before the crossing on the comparator's own bench, the switches conduct for less of each cycle, and the storage falls over both windows (PCE 73.9 to 77.1 %, a `vctl` pin of 7 to 10 uA). That is the miss the sizing note recorded (`irilay:sizing:comparator_lock`); the rows are judged after extraction, where the drawn wiring slows the timer at its fastest to -2.25 to -2.75 ns, inside the 3 ns early that the block tolerates. Against the design point the extracted block loses 1.1 to 1.2 points of PCE and 0.008 to 0.009 of `vout_ratio`, and its pin draws 3.8 to 4.3 uA more; its `resume` drop is about twice the design point's (15.97 to 18.80 mV against 9.47 to 10.35 mV), within the 30 mV, and its `dc_start` is 0.24 to 0.27 us shorter. The design point's `cold_start` figure is the study's `start` bench at each corner; sign-off runs the stretch row at tt only.

The `ac` and `burst` benches start at 3.34 V as before. Three 80-cycle runs of the `ac` deck on the extracted block (`signoff sim` on a study copy of the configuration whose extra bench `settle` is the `ac` deck with its `tran` line lengthened, `irilay.sizing.candidates.settle_deck`) put the settled storage at 3.389 / 3.419 / 3.370 V at tt / ss_cold / ff_hot (the mean over cycles 60 to 80; 2.2 / 2.6 / 1.7 mV above cycles 50 to 60), so the start lies 30 mV under the lowest, and the settling is a rise everywhere. From there the storage falls 1.7 mV at most in the onset, and drifts 0.24 to 0.57 % over the `ac` window and 0.55 to 0.97 % over the `burst` window. The `burst` drift at ss_cold holds the thinnest margin of the block, 0.03 points.

Counted in full while rectifying, the block draws at most the pin's 25.97 uA, two comparators' branches of 5.89 uA and twice D, 37.9 uA at ff_hot, against 40 uA (the pin 23.86 / 22.32 / 25.97 uA and one comparator's branches 4.90 / 4.17 / 5.89 uA at tt / ss_cold / ff_hot; the branches from the comparator's own bench, since the flat block has no comparator pins).

Planted faults in the same run (but `high_side_quarter_settled`):

| Fault | Row | tt | ss_cold | ff_hot | Caught |
|---|---|---|---|---|---|
| `high_side_quarter_vout_ratio` | `vout_ratio` >= 0.82 | 0.852 | 0.856 | 0.849 | no |
| `high_side_quarter_pce` | `pce` >= 70 % | 77.28 % | 78.89 % | 75.50 % | no |
| `high_side_quarter_settled` | `settled` within 1 % | -1.71 % | -1.40 % | -1.93 % | yes, at every corner |
| `bias_mirror_tenth` (the chosen comparator's units, drawn and netlisted) | `reverse_charge` <= 2 % | 64.35 % | 33.22 % | 70.10 % | yes, at every corner |
| `ring_deleted` | ring check | | | | yes (`FAIL sw_n_pair_w130_fw13_l0p5`) |

The quarter-width switch is no longer caught by `vout_ratio`, where the first comparator's block failed it at every corner, and still not by `pce`. Its storage falls over the window at every corner, so the same patch is now also planted against `settled` (`high_side_quarter_settled`, added after that run; its figures are from `.ci/run` of 39911fa, the first run of the entry, and equal the drift of the `high_side_quarter_vout_ratio` run's `ac` decks to the digits printed), and its onset drop is 73 / 62 / 80 mV against 30 mV. Both old entries stay, as listed misses; no switch is resized to catch them.

### Crossings after extraction

The crossings of the schematic study (Crossings, above) were run on the extracted block with the chosen comparator: `signoff sim` without `--schematic` on a study copy of `signoff/rectifier.toml` that adds the three corners (`build/crossings/rectifier.toml`), on the tree of 39911fa, 2026-12-24. The `ac` deck takes no supply, so at ff, 85 C it is the same run at 3.0 V as at 3.3 V, and it was run at the two other crossings; `dc` was run at all three. `burst`, `resume` and `dcstart` were run at ff, 85 C with res and cap high, the crossing with the lowest PCE and `vout_ratio`, where the first comparator's block missed `vout_ratio`.

| Crossing | `dc` efficiency, polarity 1 / -1 | `dc` control current | PCE | `vout_ratio` | drift | onset drop | `ac` control current |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 3.0 V, res and cap low | 97.17 / 97.16 % | 12.31 uA | as ff_hot | | | | |
| ss, -40 C, res and cap low | 97.68 / 97.67 % | 13.04 uA | 83.52 % | 0.896 | +0.64 % | 1.7 mV | 22.93 uA |
| ff, 85 C, res and cap high | 97.58 / 97.58 % | 10.62 uA | 81.71 % | 0.884 | +0.20 % | 1.7 mV | 25.31 uA |

At ff, 85 C with res and cap high, `burst` reads PCE 81.76 %, no reverse charge and a drift of +0.47 %, `resume` a drop of 18.2 mV in either polarity and `dcstart` 1.135 us. Every row is met at the three crossings, where the first comparator's block read `vout_ratio` 0.817 at the last, and the row `irilay:crossings:rectifier` is out of `signoff/pending`. No reverse charge was seen in any run.

## Layout of the comparator and the bias

This section and those after it up to Data phase describe the first comparator `cmp_adc`, now the sizing study's reference design, and the bias, which is unchanged.

`cmp_adc` and `rectifier_bias` are drawn by `irilay/blocks/rows.py` from the same device tables that give their schematics, and `python3 -m irilay.build` writes them to `build/gds/` with the other cells. The top cell places both (Layout of the top cell, above).

Each cell is one row of PMOS and one row of NMOS with a routing channel between them:

- Every PMOS sits in one n-well, tied to `vctl` by an n+ ring, inside a substrate ring. Every NMOS sits in one substrate ring on `gnd`. The guard-ring check finds the NMOS 0.80 um inside their ring and the PMOS 0.85 um inside theirs (`make rings`, 2026-12-22).
- Every source, drain and gate leaves its device on a metal2 column of its own. PMOS columns end on the upper metal3 tracks of the channel and NMOS columns on the lower ones, so no two columns cross. A net with devices in both rows is joined across the channel by one metal4 connector.
- Tracks are shared along the channel where the nets' spans lie apart (left-edge packing). The input stage's nodes (`sense`, `ref`, `sink1`, `sink2`, `nbias`, `hyst`, `nobias`) and the timer's `ramp` run with an empty track either side. That holds also where a port's track runs on to its pin, and across the middle of the channel, where the last tracks of its upper and lower halves face each other (neither case arises in `cmp_adc` as drawn, whose Magic script is unchanged by the rule).
- The MIM capacitors, and the bias resistor in its own substrate ring, sit below the NMOS ring and reach their tracks on metal4 risers over the NMOS row. None is drawn over the devices yet: the two 22.6 um charge-sharing units are taller than either row, and the smaller ones were left beside them, so the capacitors add about 25 um to the cell's height.
- The devices come from the kit's Magic generators, and the cell is flattened before it is written, because Magic writes the thick-oxide layer cell by cell and two generator cells closer than 0.7 um would break its spacing rule.

The order of the devices along each row comes from `irilay/blocks/placement.py`. It minimises the weighted sum of the nets' spans, from a fixed seed over a fixed count of moves (40,000). The weights favour the input stage's nodes, then the gate path and the timer's capacitor nodes, and the supplies weigh little because they run the whole row anyway.

### Matching

| Pair | Drawn as | Why |
|---|---|---|
| input pair `M1`, `M2` | units of half width, A B B A between two dummies | the pair sets the comparator's offset; `M1`'s source is the rail and `M2`'s is `vout`, so the units cannot share diffusion and are interdigitated as separate devices |
| late detector's input pair `LIa`, `LIb`, its cross-coupled NMOS `LNa`, `LNb` and PMOS `LPa`, `LPb` | the same | an uneven pair skews the early or late decision that steers the timer |

A B B A puts the centroids of both devices at the same point of the row, so a gradient along the row cancels to first order. The dummies have every terminal on the ring's net, so LVS drops them as shorted. The bias mirror's outputs are separate unit devices of one width constant, so the planted bias fault narrows them in the layout as in the schematic (a unit test reads the widths from the Magic script).

### Changes to the circuit

The layout brought four changes to the comparator, and the schematic carries all of them:

- Every PMOS body is `vctl`. The study had the input pair's bodies on their sources (`vout` and the rail) and the drivers' on `vout`, which would need three n-wells, and the guard-ring check wants every PMOS of the cell in one n-well ring. At the decision point the rail equals `vout`, and `vctl` follows `vout` through the filter, so the input pair sees the same body bias there.
- The drawn cell turned on about 4 ns late, and its timer then ran out of range, so the settled turn-off was late (attempts below). The input pair is now twice as wide (4 um) on the same two bias units a side, the inverter after the input stage (`IBp`, `IBn`), the NOR gate (`ONp1`, `ONp2`, `ONn1`, `ONn2`) and the first driver (`D1p`, `D1n`) are twice as wide, the timer device `T3` is 0.84 um / 2 um in place of 0.42 um / 4 um, and the timer has six bias units in place of three. The timer units conduct only while the switch is on, so the static current stays as it was (8.19 uA at tt against 8.23 uA).
- The drawn cell's loop then still ran to the end of its range, because its turn-off path and its sampling were slow, not its timer (Analysis, below). The sample clock's skewed inverter (`K1p` 8 um, `K1n` 1.68 um, the same ratio) and its NOR (`K7p1`, `K7p2` 8 um, `K7n1` 4 um, `K7n2` 1.68 um) are four times as wide, the blanking latch's NOR3 (`BAp1` to `BAp3` 3.36 um, `BAn1` to `BAn3` 0.84 um) and NOR2 (`BBp1`, `BBp2` 1.68 um, `BBn1`, `BBn2` 0.84 um) two to four times, the NOR gate (`ONp1`, `ONp2` 3.36 um, `ONn1`, `ONn2` 1.68 um) twice, and the late detector's tail (4 um), input pair, latch NMOS and latch PMOS (2 um) twice. These gates switch only at the edges, so the static current is unchanged (8.19 uA at tt).
- Three gates driven by slow nodes drew crowbar current from `vctl` every cycle (Control current while rectifying, below), so they are back at the study's sizes: the inverter on `sense` (`IBp` 0.42 um, `IBn` stays 2 um), the trip inverter on `ramp` (`T5p`, `T5n` 0.42 um) and the clock NOR's leg on `ended` (`K7n2` 0.42 um). None of them changes the row placement, whose widths follow the devices' lengths and finger counts.

A unit test holds the comparator to the sizing study's deck with exactly these changes.

### The drawn comparator against its schematic

The benches `cmp_ac` and `cmp_dc` are the sizing study's comparator benches (the comparator alone on a 300 um switch, 2 uA into a diode for its bias, the rail a rectified 3.8 V sine at 13.56 MHz or a slow DC sweep), written by `python3 -m irilay.measure.comparator --decks`. `cmp_ac` runs 70 cycles where the study ran 60, because the drawn cell settles 21 to 26 cycles from `vc` at 0 V, and its figures are taken over the last 20. It ran 100 cycles from attempt 5 to the tree of commit 90a7d09, since the drawn cell of attempt 7 took about 65 cycles to settle. A run whose settled turn-off still moves by more than 0.15 ns between the last 20 cycles and the 20 before fails. The schematic's figures at each corner are in `benches/rectifier/cmp_schematic.json`, written by `python3 -m irilay.measure.comparator --reference` from `signoff sim --schematic`, and five rows of our own in `signoff/rectifier.toml` hold the drawn cell to them.

The shorter run was compared with the longer one at each corner. The drawn cell's figures come from `signoff sim` of `cmp_ac` at 100 cycles (tree of commit 03ed7cc) and at 70 cycles (the same tree with the new deck) on 2026-12-23, the schematic's from `cmp_schematic.json` as written at commit beaaa40 (100 cycles, the same schematic) and as written again by `--reference` with the new deck:

| Figure, 100 / 70 cycles | tt | ss_cold | ff_hot |
|---|---|---|---|
| drawn turn-on | 4.757 / 4.758 ns | 4.524 / 4.525 ns | 4.845 / 4.844 ns |
| drawn settled turn-off, mean | -1.492 / -1.495 ns | -1.491 / -1.485 ns | -1.585 / -1.582 ns |
| drawn latest settled turn-off | -1.400 / -1.391 ns | -1.270 / -1.260 ns | -1.478 / -1.456 ns |
| drawn `vctl` current | 53.94 / 54.14 uA | 49.39 / 49.38 uA | 61.20 / 61.04 uA |
| drawn settled at cycle | 26 / 25 | 22 / 21 | 26 / 26 |
| schematic turn-on | 2.792 / 2.792 ns | 2.668 / 2.667 ns | 2.837 / 2.837 ns |
| schematic settled turn-off, mean | -0.747 / -0.690 ns | -0.704 / -0.661 ns | -0.677 / -0.676 ns |
| schematic latest settled turn-off | -0.046 / +0.054 ns | +0.122 / +0.127 ns | -0.013 / +0.020 ns |

The drawn cell's figures move by at most 0.022 ns and 0.20 uA. The schematic's mean turn-off moves by up to 0.057 ns and its latest by up to 0.10 ns, because its limit cycle of about four RF cycles falls differently into the window, as the drift limit allows. The shifts of the drawn cell's turn-off from the schematic therefore read -0.80 / -0.82 / -0.91 ns at 70 cycles against -0.74 / -0.79 / -0.91 ns at 100, and both miss the 0.3 ns row. The 30 cycles saved are about 90 s of one core at each corner.

Figures from `signoff sim` of `cmp_ac` and `cmp_dc` at each corner on the tree of commit beaaa40 on 2026-12-22 (study configurations that include `signoff/rectifier.toml`), schematic (as in `cmp_schematic.json` of that commit) against drawn:

| Figure | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| turn-on delay | shift within 1 ns | 2.79 / 4.78 ns | 2.67 / 4.55 ns | 2.84 / 4.86 ns |
| settled turn-off, mean | shift within 0.3 ns | -0.75 / -1.53 ns | -0.70 / -1.45 ns | -0.68 / -1.59 ns |
| settled turn-off, range | drawn never late | -1.33 to -0.05 / -1.64 to -1.45 ns | -1.43 to +0.12 / -1.55 to -1.34 ns | -1.30 to -0.01 / -1.68 to -1.49 ns |
| settled at cycle, from `vc` at 0 V | none | 6 / 27 | 7 / 23 | 4 / 27 |
| static offset | shift within 5 mV | -5.89 / -5.49 mV | -4.00 / -3.61 mV | -7.98 / -7.51 mV |
| static current | within 10 % | 8.205 / 8.189 uA | 8.194 / 8.180 uA | 8.221 / 8.212 uA |
| `vctl` current at 13.56 MHz | drawn within 18 uA | 16.45 / 53.78 uA | 14.76 / 48.83 uA | 18.63 / 60.63 uA |

The drawn cell's loop is in its range at every corner: it settles within 23 to 27 cycles (65 before attempt 8), and in the probe runs of the netlist edits below `vc` settled at 2.2 V (tt) and 2.2 to 2.5 V (ff_hot, rail peak 3.8 V and 3.75 V), where the late detector decides early and late in turn. Its settled turn-off is never late, by 1.34 ns at least (ss_cold), and its offset and static current hold to the schematic. It still turns on 1.9 to 2.0 ns later than the schematic, it settles 0.7 to 0.9 ns earlier than the schematic, and it draws three times the schematic's `vctl` current, so `cmp_turn_on_shift`, `cmp_turn_off_shift` and `cmp_control_rf` are missed and stand in `signoff/pending` with these figures. The earlier lock comes from the late detector: its latch nodes carry about 32 fF of wiring each, so it resolves about a nanosecond after the clock, while the rail falls at about 0.16 V/ns, and the loop balances where the rail is about 0.1 V above `vout` at the clock edge. The schematic's own limit cycle reaches 0.12 ns past the crossing at ss_cold.

The measurement was compared once with a second simulation: with only the PMOS bodies changed (commit da1c4b2), `cmp_dc` on the schematic read a static current of 8.234 uA at tt against 8.233 uA from the sizing study's own run and analysis (its pin currents less its share of the bias), and `cmp_ac` a turn-on delay of 3.26 ns and a settled turn-off of -0.48 ns against the study's 3.33 and -0.46 ns.

### Attempts

Each attempt was extracted and run in `cmp_ac` at tt (60 cycles up to attempt 4, 100 from attempt 5):

| Attempt | Change | Turn-on | Settled turn-off |
|---|---|---|---|
| 1 (63bd277) | devices in the order of the device table | 7.87 ns | +12.76 ns |
| 2 | placement by the span of every net | 8.70 ns | +10.18 ns |
| 3 | weights on the input stage, gate path and timer nets | 6.88 ns | +7.67 ns |
| 3b (dropped) | as 3, with four bias units a side in the input stage and six in the timer | 8.33 ns | +7.30 ns |
| 4 | the input stage's nets on isolated tracks | 6.93 ns | +6.60 ns |
| 5 (ac34c1a) | the resized circuit, with four bias units a side | 5.24 ns | -0.84 ns |
| 6 (fb4d1ca) | the input pair back on two units a side, as the static current had doubled to 16.3 uA | 4.9 to 5.2 ns | +0.07 ns (range up to +0.45 ns over the corners) |
| 7 (14d353a) | the late detector's latch nodes and legs weighted and isolated | 5.12 ns | -0.08 ns |
| 8 (08ad891) | the sample clock, blanking latch, NOR gate, trip inverter and late detector widened (Changes to the circuit) | 4.85 ns | -1.55 ns |
| 9 (beaaa40) | the inverters on `sense` and `ramp` and the clock NOR's leg on `ended` back at the study's sizes, for the control current | 4.78 ns | -1.53 ns |
| 10 (dropped) | the cell drawn as two row pairs stacked one above the other, each with its own channel (below) | 4.54 ns | -0.89 ns |
| 11 (426f27b, reverted) | two halves, each with its own channel, round one PMOS region and inside one substrate ring (below) | 4.46 ns | -0.39 ns |

Between attempts 4 and 5 the netlist of attempt 4 was run with `T3` at half its length (+5.00 ns settled turn-off) and at four times its width (+5.37 ns), which showed that the timer's range alone could not bring the turn-off early while the switch turned on late.

Before attempt 8, the extracted netlist of attempt 7 was run in `cmp_ac` at ff_hot for 100 cycles with device widths edited in place (no new layout), each once, with the rail's peak at 3.8 V and at 3.75 V (whose conduction window, 11.6 ns, is the rectifier's), and `vc`, the clock and the detector's nodes written out:

| Edit of the netlist of attempt 7 | Settled turn-off, 3.8 / 3.75 V | `vc` at cycle 99 | Detector in the last 20 cycles |
|---|---|---|---|
| none | -0.06 / +0.65 ns | 3.16 V | late in every cycle |
| timer: `T3` twice as wide, `T2` twice as wide, the six units twice as wide, or `CR` deleted, each alone | +0.09 to +0.44 ns at 3.75 V | 3.15 to 3.16 V | late in every cycle |
| the units, `T2` and `CR` together | -0.39 ns at 3.75 V | 3.16 V | late in every cycle |
| sample clock's inverter and NOR four times as wide | -0.07 / +0.65 ns | 3.17 V | late in every cycle |
| as above, with the blanking latch two to four times as wide | -1.67 / -1.48 ns | 2.63 / 3.18 V | both, at 3.8 V only |
| as above, with the NOR gate and trip inverter twice as wide | -1.66 / -1.71 ns | 2.27 / 2.67 V | both |
| as above, with the late detector twice as wide | -1.40 / -1.44 ns | 2.16 / 2.46 V | both, cleanly resolved |

The widths of the last row are the circuit of attempt 8; the same edit at tt and ss_cold read -1.36 and -1.31 ns with `vc` at 2.17 and 2.08 V.

### Analysis

The drawn cell's loop ran out of range because of its turn-off path and its sampling, not its timer. In the last cycles of the unedited run at ff_hot the sample clock rose 1.78 ns after the gate crossed its threshold (0.44 ns on the schematic), when the rail was already 0.31 V below `vout`, so the detector read late even after an early turn-off and drove `vc` to its top. The weak pull-down of the skewed inverter (`K1n`, 0.42 um / 1 um) drives `clk_n`, which carries 33.6 fF in the drawn cell. With the clock fast and `vc` in range, the blanking latch then took 3.9 ns from the trip inverter's edge to the NOR's output falling (0.9 ns on the schematic): its NOR3 pulls `blank` (37.0 fF) up through three PMOS of 0.84 um in series. The timer was not the limit: with the timer alone changed, even to a settled turn-off 0.39 ns early, the detector still read late in every cycle.

With every wiring capacitor deleted from the extracted netlist of attempt 1, the sense node crossed mid-level 2.80 ns and the gate 3.51 ns after the rail, against 2.78 and 3.50 ns on the schematic. The devices as drawn (units of half width, junction areas from the layout) therefore match, and the delay is all wiring. Deleting the wiring of the input stage's nets alone (`sense`, `ref`, `sink1`, `sink2`, `hyst`, `nobias`, `nbias`) brought the sense node back on time, and deleting that of the gate path too (`below`, `on`, `drive1`, `drive2`, `gp`) brought the gate to 3.59 ns. On the netlist of attempt 4, the wiring of `sense` alone cost 1.6 ns, `sink1` and `sink2` 0.4 ns, `ref` 0.25 ns and `nbias` 0.1 ns.

These nets carry 15 to 40 fF of wiring in the drawn cell, against a few fF of device capacitance in the schematic, and the input stage runs on a few uA. The row and channel floorplan puts every net that joins a PMOS and an NMOS across the channel (about 20 um of columns and connector), so we estimate that `sense` cannot come much below 10 fF in this floorplan. Bringing the turn-on within 1 ns would take either a floorplan that keeps the input stage's nets short across the two wells, or an input stage sized for about 20 fF on `sense`.

On the netlist of attempt 7 at ff_hot, where the gate falls 5.23 ns after the rail crosses `vout` (2.93 ns on the schematic), four edits of the extracted netlist were run once each over 1.5 us: deleting the wiring of `sense` gained 1.01 ns, doubling the input pair and its two bias units a side 0.74 ns, doubling `IBn` 0.16 ns, and `RC` at four times its area 0.05 ns. The gate path from `sense` to the gate took 1.36 ns there, against 0.72 ns on the schematic at tt. No single change within the present floorplan closes the 1.3 ns that the row lacks, and doubling the input stage would add about 4 uA to each comparator's static current. In attempt 6 the late detector's latch nodes carried 63.8 fF (`early_n`) and 47.7 fF (`late_n`), coupled unevenly to switching nets (`blank`, `on`, `hold`). Weighted and isolated they carry 30.8 and 31.1 fF, and the latest settled turn-off over the corners came from +0.45 ns (ff_hot) to -0.03 ns.

On the extracted netlist of attempt 8 at tt (tree of commit a6e0d61), with device widths edited in place and the same edit made in the schematic, each pair run once in `cmp_ac`, `IBn` at twice its width turned on at 4.69 ns against 2.91 ns (a shift of 1.78 ns, from 1.98 ns), the input stage's four bias units at twice their width at 4.64 ns against 2.98 ns (1.66 ns), and both at 4.48 ns against 2.99 ns (1.49 ns). Doubling the bias units also doubles the input stage's static current (8.2 uA to about 16 uA a comparator, drawn from `vout` and the rail). None of the three brings the shift within 1 ns, so none was drawn.

Attempt 10 drew the comparator as two row pairs, one above the other, each with its own channel: the path from the input stage through the gate logic, driver, timer, blanking latch and timeout in the upper pair, and the sample clock, late detector, pump and watchdog in the lower one. A net in both pairs is carried between the two channels on a metal4 link over the rows between them, and the rows of both pairs are placed together. The cell came to 116.4 um by 126.1 um (14,679 um2 against 16,216 um2), with 1094 fF of wiring on its signal nets against 1161 fF. It passed DRC, LVS and extraction in `signoff run --only drc,lvs,pex`, and in `cmp_ac` and `cmp_dc` at the three corners it read turn-on shifts of 1.75 / 1.66 / 1.78 ns and turn-off shifts of -0.15 / -0.14 / -0.25 ns at tt / ss_cold / ff_hot, with the offset and static current held and the `vctl` current unchanged (53.4 / 48.5 / 60.1 uA). The guard-ring check fails it, though. The check takes all of a cell's NMOS as one group and all of its PMOS as another, each within 2 um of one ring, and two row pairs put each group in two rings. The check's rules are not changed to suit a layout, so attempt 10 was dropped. Its figures come from runs on a local study branch, which is not part of the project's history.

Attempt 11 (commit 426f27b) keeps the two halves but puts both PMOS rows back to back in one n-well between the two channels, and both NMOS rows inside one substrate ring round the whole cell, so the ring check passes it (NMOS 0.80 um and PMOS 0.85 um inside their rings). The cell came to 115.3 um by 121.2 um (13,971 um2), with 1079 fF of wiring, and passed DRC, LVS and extraction. On its own benches at tt / ss_cold / ff_hot it turned on at 4.46 / 4.25 / 4.54 ns (shifts 1.67 / 1.58 / 1.70 ns) and settled its turn-off at -0.39 / -0.37 / -0.39 ns (shifts +0.35 / +0.33 / +0.29 ns, latest -0.16 / -0.16 / -0.30 ns), with the offset and static current held and 53.2 / 48.5 / 59.6 uA from `vctl`. Inside the rectifier it turned off late at ss_cold. The `ac` bench with both comparators and the bias extracted inside the schematic top cell read reverse charge 0.005 / 2.85 / 0 % at tt / ss_cold / ff_hot (a study on the tree of commit 426f27b), where attempt 9 reads 0 / 0.034 / 0 %. At ss_cold each cycle of the window returned 5.6 to 7.8 pC against 150 to 320 pC forward, so the loop had settled late rather than not at all. The lag of the drawn late detector had kept attempt 9's loop about a nanosecond early, and that margin covers the rectifier's shorter conduction window, which the comparator's own bench does not show. Attempt 11 was reverted, and the comparator is drawn on one row pair as in attempt 9. A floorplan with shorter wiring therefore needs the turn-off loop's lock point checked in the rectifier at every corner, not on the comparator's own bench alone.

### Wiring that the rows allow

To find how far any floorplan would have to cut the wiring, the extracted netlist of the cell as drawn was run in `cmp_ac` with every wiring capacitor (the 786 `Cw` elements) scaled by one factor k, the devices and MIM capacitors unchanged. The decks are those of `signoff sim` at each corner on the tree of commit 03ed7cc (2026-12-23), run by ngspice alone on copies with the capacitors scaled and measured by the bench's own post script. k = 1 is the cell as drawn, from the same `signoff sim` runs.

| k | Turn-on shift, tt / ss_cold / ff_hot | Turn-off shift | Latest settled turn-off | `vctl` current |
|---|---|---|---|---|
| 0 | 0.03 / 0.03 / 0.02 ns | +0.04 / +0.05 / +0.06 ns | +0.03 / +0.16 / +0.02 ns | 16.45 / 14.75 / 18.63 uA |
| 0.25 | 0.57 / 0.55 / 0.58 ns | -0.41 / -0.47 / -0.42 ns | -0.70 / -0.69 / -0.70 ns | 25.59 / 22.99 / 28.84 uA |
| 0.5 | 1.06 / 1.01 / 1.08 ns | -0.52 / -0.58 / -0.61 ns | -0.91 / -0.96 / -1.00 ns | 34.66 / 31.81 / 39.13 uA |
| 1 | 1.96 / 1.86 / 2.01 ns | -0.74 / -0.79 / -0.91 ns | -1.40 / -1.27 / -1.48 ns | 53.94 / 49.39 / 61.20 uA |
| row | within 1 ns | within 0.3 ns | at most 0 | at most 18 uA |

With no wiring the drawn devices give the schematic's turn-on, mean turn-off and current to 0.06 ns and 0.02 uA, so the shifts are all wiring, as the analysis above found on attempt 1. The turn-on shift needs k below about 0.46 to 0.49 over the corners. The turn-off shift needs k below 0.25, since all three corners miss there, and about 0.17 to 0.19 by straight-line interpolation from k = 0. The `vctl` current grows by about 37 uA per unit of k at tt and 43 uA at ff_hot, so the row `cmp_control_rf` needs k below 0.04 at tt and cannot be met at ff_hot at all, where the schematic itself reads 18.63 uA. At k = 0 the latest settled turn-off is also 0.02 to 0.16 ns late, within 0.08 ns of the schematic's own limit cycle (0.05 and 0.01 ns early at tt and ff_hot, 0.12 ns late at ss_cold), so the row on late turn-off wants some of the drawn detector's lag.

The eleven floorplans of the attempts above brought the wiring from 1161 fF to at best 1079 fF (k of about 0.93). No row-based floorplan of this circuit is known to come near k = 0.2, and none can meet `cmp_control_rf` at ff_hot. Scaling every capacitor by one factor is a model, since a real floorplan would shorten some nets more than others. It does not change the conclusion at k = 0, which is exact. Meeting the three rows needs a comparator whose schematic switches much less charge each cycle, which is a change of the circuit chosen by the sizing study rather than of its layout (design review, finding 16).

### Control current while rectifying

The specification's control-current row also holds while the block rectifies at 13.56 MHz (`control_current_rf`, the mean current into the `vctl` pin over the `ac` window, 40 uA). There the comparators' clocked parts switch every RF cycle, so their current is mostly charge, and each picofarad switched through 3.3 V costs 45 uA. The `ac` bench's `.meas` figure was counted a second time from the raw file at tt (trapezoids over the same window, tree of commit a6e0d61): 39.1158 uA against 39.116 uA.

With a 0 V source in series with each comparator's `vctl` pin (tree of commit a6e0d61, schematic, `signoff sim` on a study copy), the `ac` bench splits the pin's current as follows.

| Corner | Pin | Comparator A | Comparator B | Rest (bias, ready detector) | Comparator alone in `cmp_ac` |
|---|---|---|---|---|---|
| tt | 39.12 uA | 18.53 uA | 18.70 uA | 1.89 uA | 19.10 uA |
| ss_cold | 35.23 uA | 16.71 uA | 16.86 uA | 1.66 uA | 16.57 uA |
| ff_hot | 44.73 uA | 21.24 uA | 21.30 uA | 2.19 uA | 22.44 uA |

`cmp_ac` now prints the comparator's own mean `vctl` current over its last 20 whole cycles (`control_ua`), and the row `cmp_control_rf` holds the drawn cell to 18 uA. The limit leaves the block's row met with both comparators. The rest takes at most 2.19 uA, and the comparator's own bench reads at least 0.983 times its current inside the rectifier (ss_cold), so (40 - 2.19) / 2 x 0.983 = 18.6 uA, rounded down to 18 uA. A comparator within 18 uA on its own bench draws at most 18.3 uA in the rectifier, and two of them with the rest stay under 38.9 uA.

#### Where the charge goes

One `cmp_ac` run of the schematic and one of the extracted cell at tt (tree of commit a6e0d61, the circuit of attempt 8) were made with every drain or source on `vctl` behind its own 0 V source and every net written out. `python3 -m irilay.measure.switched` then sums, over the nets pulled up from `vctl`, the net's capacitance (wiring from the extracted netlist, devices from one operating point) times its rising swing in each cycle, times 13.56 MHz. The per-device sources add up exactly to the bench's pin current.

| Figure at tt | Schematic | Drawn |
|---|---|---|
| `vctl` current, simulated | 18.9 uA | 58.3 uA |
| switched-charge sum, wiring | 0 | 32.3 uA |
| switched-charge sum, devices | 11.1 uA | 11.7 uA |
| remainder, against the summed crowbar estimates | 7.8 / 7.8 uA | 14.3 / 14.2 uA |

The sum reads 44.0 uA against 58.3 uA simulated as drawn, and the remainder is the crowbar current of gates whose inputs pass slowly through mid-level, estimated gate by gate from each gate's current while its input lies between 0.8 and 2.5 V. Only the schematic's device charge can be compared there, since it has no wiring. Of the drawn cell's 58.3 uA, about 32 uA is wiring, 12 uA device charge and 14 uA crowbar.

| Group | Schematic | Drawn | Largest part |
|---|---|---|---|
| sample clock | 7.9 uA | 19.4 uA | `K7p1` (the 8 um clock NOR), `K1p`, `K2p` |
| late detector | 1.4 uA | 8.0 uA | precharge and latch nodes, about 32 fF of wiring each |
| blanking latch | 2.4 uA | 7.8 uA | `BAp1`, `BBp1` |
| input stage | 2.3 uA | 6.8 uA | `IBp`, crowbar while `sense` lies at mid-level 18 ns a cycle as drawn |
| charge sharing | 0.4 uA | 5.0 uA | `share` (53 fF of wiring), `share_n` |
| timer, gate logic, timeout, steps, watchdog, bodies | 4.5 uA | 11.4 uA | |

The twelve nets with 28 to 53 fF of wiring (`share`, `blank`, `clk`, `clk_n`, `blank_n`, `share_n`, `up_n`, `late_n`, `early_n`, `late`, `on`, `early`) carry about 18 uA of wiring charge. The largest crowbar currents as drawn are the inverter on `sense` (5.0 uA), the clock NOR on `ended` (3.3 uA), the timeout's first inverter on `hold` (1.6 uA), which dips to 1.5 V every cycle without crossing, and the trip inverter on `ramp`.

#### Attempts on the control current

Each was built, extracted and run in `cmp_ac` at the three corners, schematic and drawn.

| Attempt | Change | `control_ua` schematic, tt / ss_cold / ff_hot | drawn | Drawn turn-on, turn-off at tt |
|---|---|---|---|---|
| 8 (08ad891) | as before | 19.10 / 16.57 / 22.44 uA | 58.26 uA (tt) | 4.85 ns, -1.55 ns |
| 9 (beaaa40) | `IBp`, `T5p`, `T5n` and `K7n2` back at the study's sizes | 16.45 / 14.76 / 18.63 uA | 53.78 / 48.83 / 60.63 uA | 4.78 ns, -1.53 ns |
| 9b (dropped) | as 9, with the timeout's first inverter at L = 2 um | 16.09 / 14.59 / 18.02 uA | 56.36 / 52.65 / 62.05 uA | 4.93 ns, -2.06 ns |

Attempt 9 cut the schematic's current by 14 to 17 % and the drawn cell's by 8 % at tt, with the turn-on and turn-off shifts as before. In the block's `ac` bench on the schematic (`signoff sim` at the three corners, tree of commit beaaa40) the `vctl` pin now reads 34.07 / 31.36 / 38.41 uA at tt / ss_cold / ff_hot, against 39.12 / 35.23 / 44.73 uA before, so `control_current_rf` is met at schematic level at every corner, with PCE 84.95 / 86.15 / 84.04 % and `vout_ratio` 0.882 / 0.892 / 0.877. Attempt 9b changed a device's length, which changes the row placement. Its wiring rose from 1161 fF to 1284 fF, the drawn loop took 68 cycles to settle and settled 2.0 to 2.5 ns early, so it was dropped, although its schematic drew less.

The drawn comparator still misses its row by a factor of three, and the rectifier with both comparators and the bias extracted inside its schematic top cell draws 92.1 / 85.8 / 101.6 uA at the `vctl` pin (a study on the tree of commit beaaa40 with `signoff sim --schematic` on a netlist holding the extracted cells; 98.3 / 90.4 / 109.7 uA with attempt 8). The same study reads PCE 79.93 / 81.36 / 78.29 %, `vout_ratio` 0.836 / 0.845 / 0.830 and reverse charge 0 / 0.034 / 0 % (the storage still rising by 6 to 8 % over the window). The `burst` bench in the same study reads reverse charge 0 / 0.012 / 0 %, PCE 79.63 / 81.18 / 77.82 % and 94.7 / 88.3 / 104.4 uA at the `vctl` pin. Meeting 18 uA needs both of the following. The schematic's own 18.6 uA at ff_hot leaves no room for wiring, so the clocked circuit must switch fewer nodes each cycle (the sample clock alone draws 7.9 uA on the schematic). The wiring must also come down by more than a factor of ten, which the row-and-channel floorplan cannot give, because every net crosses one channel for the whole 196 um row. The track pitch (0.7 to 1.0 um) and the isolated tracks of the input stage change the wiring by under 4 % (studies on the tree of commit a6e0d61), which points to the tracks' length and to the crossings of columns and connectors, though no run has separated the two.

#### Current from the rails and `vout`

The row `control_current_rf` counts the `vctl` pin alone, while the `dc` bench counts every current into the block less the load, because the input stage's two branches are fed from the rail (`M1`) and from `vout` (`M2`), not from `vctl`. Those branches also conduct while the block rectifies. A study on the schematic split them out (tree of commit 03ed7cc, 2026-12-23): the `ac` and `dc` decks of `signoff sim --schematic` were run by ngspice on copies whose comparator subcircuit has a 0 V source in series with the sources of `M1` and `M2`, and another with the sources of the driver's PMOS (`D1p`, `D2p`, `D3p`).

| Corner | `vctl` pin | `M1`, each comparator | `M2`, each comparator | In all, without the drivers | Drivers, each comparator |
|---|---|---|---|---|---|
| tt | 34.05 uA | 1.10 uA | 3.23 uA | 42.71 uA | 27.4 uA |
| ss_cold | 31.33 uA | 1.01 uA | 2.75 uA | 38.83 uA | 26.5 uA |
| ff_hot | 38.38 uA | 1.23 uA | 3.89 uA | 48.62 uA | 28.6 uA |

Counted as the `dc` bench counts it, the comparators and bias therefore draw 42.7 / 38.8 / 48.6 uA while rectifying on the schematic, past the specification's 40 uA at tt and ff_hot. The drivers' current is the charge of the PMOS switch's gate, about 2.0 pC a cycle, which the sizing study books as switching loss, so it is left out. The split was checked on the `dc` deck at tt (polarity 1), where the bench's own `control_ua` reads 12.402 uA and the split sums to 12.393 uA (2.691 uA at `vctl`, 3.237 uA in the active comparator's `M1`, 3.232 and 3.233 uA in the two `M2`). The branches are bias currents set by the mirror, so wiring should move them little, but no run has split them on the extracted cell, whose flat netlist has no comparator pins. No row of `signoff` counts them while rectifying, and the pending row `irilay:measure:control_current_rf_branches` keeps the miss in view.

#### Solver

ngspice's KLU solver was compared with its default Sparse solver on the `ac` and `burst` decks at tt on the schematic (`signoff sim` with `[spice] options = "klu"`, tree of commit a6e0d61). KLU stops both decks before time 0 ("KLU mode cannot create a new element"), because their `.ic` names nodes that touch only sources and inductors. On copies without those three `.ic` entries KLU ran `ac` 18 % faster, with PCE 84.664 against 84.669 % and `ground_mv` 37.84 against 37.73 mV, and stopped `burst` with a time step too small. Not every printed figure agrees, so KLU is not adopted.

### Size and run time

| Cell | Size | Area | Extracted |
|---|---|---|---|
| `cmp_adc` | 196.0 um by 82.7 um | 16,216 um2 | 61 nets, 154 devices (16 of them dummies), 785 capacitors |
| `rectifier_bias` | 9.4 um by 54.1 um | 509 um2 | 12 nets, 11 devices, 35 capacitors |

Two comparators take 32,400 um2 of the rectifier's 40,000 um2 stretch row, most of it channel and the MIM capacitors below the NMOS row.

With both comparators and the bias replaced by their extracted netlists (commit 14d353a, the top cell still schematic), one `ac` run at tt took 123 s on one core against 91 s for the schematic, with other runs on the machine. It read PCE 78.7 %, `vout_ratio` 0.824 and reverse charge 5.36 % (85.2 %, 0.881 and 0 % on the schematic), because the bench settles for 20 cycles and the drawn comparator starts from `vc` at 0 V with its turn-off more than 11 ns late. In `cmp_ac` at ff_hot its first early turn-off comes at cycle 75. The same run with 100 cycles of settling and the same 20 measured (332 s on one core) read PCE 76.5 %, `vout_ratio` 0.881 (drift 0.13 %) and reverse charge 9.66 %, so in the rectifier the drawn comparators settle late, where alone on the study's bench they settle early. In its last cycles switch A turned on 5.4 ns after its rail rose through `vout` and off 1.3 to 1.4 ns after the rail fell through it, against 3.3 ns and 0.5 to 1.3 ns early on the schematic. The conduction window in the rectifier is about 0.6 ns shorter than on the comparator's bench, and a timer already at its fastest cannot follow it. The extracted rectifier of the next step would fail `reverse_charge` and `reverse_charge_mismatch` (2 %) with the comparator as drawn.

With attempt 8 the loop follows the rectifier. The rectifier's `ac` at tt with both comparators replaced by their extracted netlists (the tree of commit 08ad891, the bias and the top cell still schematic; the bench's deck from `signoff sim --schematic` with the comparator's subcircuit swapped and its window moved, run by ngspice in its folder) read, over 20 cycles after 20 of settling, PCE 79.6 %, `vout_ratio` 0.836 (the storage still rising, drift 6.8 %) and no reverse charge; after 60 cycles of settling, PCE 77.3 %, `vout_ratio` 0.881 (drift 0.75 %) and no reverse charge. The schematic reads 85.2 % and 0.881. PCE is by the post script's own sum; the deck's `.meas` figure of the 60-cycle run is void, because the window's length in its stored-energy term was edited with the start.

## Data phase

With `dis` high the bias is off and both switch gates are held at `vout`, so the block draws from the storage only the leakage of its off devices. The rails float near the network's mid-level with the data on them. The node's ground is tied to nothing but the rails, through the block, so the node floats with them. The cross-coupled pair carries the rails' net current, and the rails settle within a few tens of mV of the block's ground rather than at the middle of the storage voltage. Each switch therefore blocks the whole storage voltage.

The `data` bench holds the storage at 3.3 V against the floating node and reads the mean current into `vout` and `vctl` while a 50 mV ternary pattern at 10 Mb/s runs across the rails (Rectifier benches, Data, resume and start benches). The row `data_leakage` (at most 1 uA) is met at every corner and rail load by more than two orders of magnitude.

| `leakage_ua` (nA) | `crail` 30 pF | 35 pF | 40 pF |
|---|---|---|---|
| tt 27 C | 0.1419 | 0.1419 | 0.1418 |
| ss -40 C | 0.00390 | 0.00388 | 0.00386 |
| ff 85 C | 8.105 | 8.106 | 8.106 |

| At `crail` 35 pF | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| into `vout` (nA) | 0.0471 | 0.00329 | 2.928 |
| into `vctl` (nA) | 0.0947 | 0.00059 | 5.178 |
| rails above the block's ground (mV) | 0.69 | 40.4 | 5.25 |
| `rail_droop_mv` (uV) | 0.17 | 0.30 | -6.4 |

The rail load moves the leakage by 1 % at most. The rails' common mode moves by less than 0.5 uV over the two measured pattern periods at tt and ss -40 C. At ff 85 C the block puts a net 0.54 nA into the rails under the pattern, and they rise by 5.7 to 7.4 uV.

The figures are from `signoff sim signoff/rectifier.toml data --schematic --samples 0 -j 2`, run on 2026-12-22 at commit 682a273 with these benches.

### Leakage against a hand sum

At tt and 3.3 V the bench reads 141.9 pA (`crail` 35 pF). For the hand sum, the state of every gate was read from the bench's operating point, and each device that blocks a voltage was run alone at tt with its gate on its source and its drain at that voltage (3.3 V unless the table says otherwise). A series stack counts once, at its smaller device.

| Path | Devices | Each (pA) | Number | Sum (pA) |
|---|---|---|---|---|
| storage to the rails | switches `MPA`, `MPB`, gate at `vout`, channel and drain junction | 0.271 | 2 | 0.54 |
| `vout` to `gnd` | last driver NMOS `XD3n`, 16 um | 16.07 | 2 | 32.14 |
| | first driver NMOS `XD1n`, 1 um | 4.43 | 2 | 8.86 |
| | reference branch units `XU21`, `XU22` at 2.7 V | 0.131 | 4 | 0.52 |
| | off PMOS of the `vout` gates | | 4 | 0.06 |
| `vctl` to `gnd` | off NMOS of 0.42 um by 0.5 um in the comparators' gates and the ready inverter | 4.03 | 19 | 76.53 |
| | `XIBn`, 1 um | 4.43 | 2 | 8.86 |
| | lateness detector tail `XLT`, 2 um, at 2.6 V | 3.45 | 2 | 6.90 |
| | longer NMOS (L of 1 to 4 um), the ready replicas and the stacks under `nbias` | | 14 | 1.38 |
| | off PMOS of the `vctl` gates | | 41 | 0.56 |
| all | | | | 136.4 |

The bench reads 1.04 times the hand sum. Almost all of the difference is on `vout` (47.1 pA against 42.1 pA), where the block's operating point without the pattern draws 42.1 pA. The switches, the only devices between the storage and the rails, carry 0.54 pA, or 0.4 % of the figure. At tt the figure is the subthreshold current of the block's own gates with 3.3 V across them, about 4 pA for each minimum NMOS. The n-well of each switch, at `vout` over the substrate at `gnd`, also leaks, but the kit's transistor model does not include that junction, so no bench here counts it.

The unit currents came from one deck of single devices at tt, and the states from the operating point printed in the bench's run log (tt, `crail` 35 pF), on 2026-12-21 and 2026-12-22 at commit 682a273. The deck of single devices is not kept.

## Load bursts

A digital load beside the block draws its current from the block's own `vout` and `gnd`, inside the package. The on-chip decoupling carries each load edge at first, and the package's 1 nH on each of `vout` and `gnd` then rings against it. We keep sixteen MIM units of 30 um (29.1 pF at tt) from `vout` to `gnd`, inside the 20 to 50 pF that design review 5 asked for. The comparators, their bias and the ready detector run from `vcf`, which is `vctl` behind 3.0 kOhm (`res_xhigh_po_1p41`, 2 um long) and two more MIM units of 30 um (3.6 pF), about 11 ns. Both filter capacitors return to the block's `gnd`, the ground that the comparators switch against.

The `burst` bench runs the `ac` conditions with the 1 mA load replaced by 2 mA for each one of a PRBS5 pattern at 10 Mb/s, with 1 ns edges, across the block's `vout` and `gnd` pins (see the rectifier benches' README). After 20 RF cycles it measures 43, which is 3.171 us and the fewest whole RF cycles that hold one 3.1 us period of the pattern. The window therefore holds the whole pattern and 71 ns of the next period. Reverse charge is counted as in the `ac` bench, over whole RF cycles.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| reverse charge (%), limit 2 | 0 | 0.0002 | 0 |
| PCE by `.meas` (%) | 84.84 | 85.95 | 84.06 |
| PCE from the raw file (%) | 84.91 | 86.03 | 84.13 |
| Vout/Vpeak | 0.884 | 0.894 | 0.880 |
| current into `vctl` (uA) | 23.4 | 22.0 | 25.9 |
| run time on one core (s) | 136 | 139 | 139 |

The figures are from `signoff sim signoff/rectifier.toml burst --corner CORNER --schematic --samples 0 -j 1`, run on 2026-12-22 at commit d87f811, two runs at a time. As in the `ac` bench of that day, the storage was still rising from its start at 0.80 of the peak (4.6 to 4.9 % over the window); the bench now starts at 3.34 V (Steady state and RF onset, above). A copy of the deck with a 50 ps maximum step, run the same way at tt on 2026-12-22 from the tree that became d87f811, read 0 % reverse charge and 84.86 % PCE by both measures in 219 s, so the bench keeps 100 ps.

### Ring around a load edge

`python3 -m irilay.blocks.ring` runs the `burst` deck at tt with the source at 0 V, so that both switches stay off and only the load edges move the supply, at a 10 ps maximum step over the pattern's first four edges. Over 2 ns before to 20 ns after each edge it takes the ring of `vout` less `gnd` (the block's side of the package) and of `vcf` less `gnd` as their largest distance from their own mean over 5 ns, and their shift as their largest change against the storage.

| Around a 2 mA load edge, tt | `vout` | `vcf` |
|---|---|---|
| ring (mV) | 7.53 | 0.13 |
| shift against the storage (mV) | 8.16 | 1.72 |

The `vout` ring is the package's 2 nH against the decoupling, near 0.7 GHz, and it has not died out 30 ns after the edge. The design review's 0.13 V was for about 0.5 pF on chip. On `vcf` the ring is 0.13 mV, under 2 % of that on `vout`. The 1.7 mV shift of `vcf` against the storage is no ring but the filter's lag, about 11 ns behind a storage that starts to fall at 0.2 mV/ns (2 mA into 10 nF). The same study at the bench's 100 ps step read 7.29 mV and 0.13 mV of ring, so gear's damping at that step takes about 3 % off it.

In the `burst` bench itself, the ring of `vout` within 20 ns of a load edge reaches 76 mV and that of `vcf` 18 mV (`python3 -m irilay.blocks.ring --raw RUN.raw --start 1.4749e-6` on the tt run above). These rings come with each turn-on and turn-off of a switch, which starts and stops a rail current of up to 15 mA through the package (tt), and with the comparators' own current through the filter. They appear at the switch edges whether a load edge is near or not. From 3.845 to 3.945 us of the tt run, each of the three conductions rings `vout` by 66 to 67 mV from its 5 ns mean, and the 20 ns after the load's rise at 3.9 us by 13 mV. These figures and the 15 mA were read from the tt run's raw file with numpy and the module's `centred_mean`, not by a command of their own. The five load edges with no switch conducting in their span still read up to 26 mV on `vout`, from the tail of the last switch edge's ring. The reverse charge shows that neither the switch edges nor the load edges upset the comparators' turn-off.

The study figures are from `python3 -m irilay.blocks.ring` (and `--step-ps 100`), run on 2026-12-22 at commit d87f811.

### Bias-mirror fault

The planted fault `bias_mirror_tenth` (`tests/faults/bias_mirror_tenth.patch`) sets `BIAS_UNIT_W_UM` to 0.42 um, a tenth, which narrows all eight bias units of each comparator, the timer's `XU31` to `XU33` among them. A patch that narrows only the input units would not be caught, because the loop makes up for them within about 20 cycles (`doc/comparator_adc.md`, Planted fault). Its `[[fault]]` entry fails the row `reverse_charge`.

| `bias_mirror_tenth` | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| reverse charge (%), limit 2 | 40.6 | 43.7 | 47.5 |
| PCE by `.meas` (%) | 6.56 | 6.20 | 12.96 |
| Vout/Vpeak | 0.655 | 0.663 | 0.695 |
| predicted by the sizing study: reverse charge, PCE (%) | 92.0, 3.9 | 92.2, 4.2 | 92.0, 3.5 |

The faulted figures are from `signoff run signoff/rectifier.toml --only faults -j 2`, run on 2026-12-22 at commit d87f811, whose fault check passed for this entry. The row catches the fault at every corner by a factor of 20 or more. The simulated reverse charge is about half of the 92 % that the sizing study's model predicted (`doc/rectifier_sizing.md`, Planted faults, predicted), and the mean of `vout` falls to 2.49 to 2.64 V over the window.

## Return from the data phase

After a data phase `vout` may sit at 3.0 V while the basestation drives the rails to 3.3 V and 0 V and `dis` falls. The storage then carries the 1 mA load alone, and falls by 0.1 V/us, until the switch on the 3.3 V rail conducts. The block adds four small circuits for this case.

- **Keeper.** `MK` (NMOS 0.42 um / 20 um) pulls `dis` to `gnd`, gated by `disb`, the inverted `dis` that also drives the hold. From 0 V and with `dis` undriven, `disb` follows `vout` and `dis` stays low, so the rectifier runs while the core is unpowered or in reset. Once `dis` is driven high, `disb` falls and the keeper turns off, so the data phase draws no current through it. A driver of `dis` has to supply at most 3.1 uA, at 0.99 V, before the inverter switches.
- **Bias start.** `MSA` (gate `dis`) and `MSB` (gate `rdy`, PMOS 0.42 um / 2 um) in series charge `nbias` from `vcf` with up to 10 uA while `dis` is low and the bias is not ready. The resistor reference alone needs about 350 ns to bring `nbias` within 2 % of its value, because it charges the comparators' bias decoupling with about 2 uA.
- **Ready detector.** Two replicas of the reference diode (`MQ1`, `MQ2`, NMOS 4.2 um / 2 um on `nbias`) pull `det` down against `MQP` (PMOS 0.42 um / 20 um from `vcf`, gate `rdy`). Two inverters give `rdy` and `nrdy`. Once `rdy` rises, `MQP` turns off, so the detector latches and draws no static current while the rectifier runs (below 1 pA in `MQP` 3 us after `dis` falls, at tt). `MQS` resets `det` while `dis` is high. The bias branch itself has no zero-current state, because it is a resistor into a diode.
- **Gate hold.** `run` is NOR(`dis`, `nrdy`) from `vout`, and `MHA`, `MHB` (PMOS 2 um) hold `gpa` and `gpb` at `vout` while `run` is low, that is while `dis` is high or the bias is not ready.

Ready comes when the replicas carry more than the pull-up, which is 0.32 to 0.57 of their settled current over the three corners and `vctl` from 2.5 to 3.5 V. Ready therefore always comes, and in the resume runs below it comes once `nbias` has passed its settled value.

| Corner | `vctl` 2.5 V | 3.0 V | 3.5 V |
|---|---|---|---|
| tt 27 C | 0.33 | 0.42 | 0.49 |
| ss -40 C | 0.36 | 0.48 | 0.57 |
| ff 85 C | 0.32 | 0.39 | 0.46 |

The fractions are from `python3 -m irilay.blocks.resume --margin 2.5 3.0 3.5` (an operating point with `det` held at half `vctl` and `MQP`'s gate low), run on 2026-12-21 at commit c16b1f6. The keeper figure is from a DC sweep of `dis` from 0 to 3 V with `vout` and `vctl` at 3.0 V and the rails driven, at tt. The start current's peak and the current in `MQP` are from the tt resume run below with those device currents saved. Both decks are under `build/` and not kept (same date and commit).

### Resume runs

`python3 -m irilay.blocks.resume` runs the case at the three corners in both polarities, two ngspice processes at a time, one thread each. The storage (10 nF, 1 mA sink) and the package (1 nH and 0.1 Ohm on each of `vout`, `vctl` and `gnd`) start at 3.0 V with `dis` high, the rails are driven to 3.3 V and 0 V from a floating source with 1 MOhm from one of its terminals to ground, and `dis` falls with a 1 ns edge 20 ns into the run. The filtered supply `vcf` is also started at 3.0 V, because without it the operating point of the study's block at ss_cold put it at 19 V. Each run lasts 3 us after `dis` falls, at a 200 ps maximum step. Times are counted from `dis` crossing half its swing.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| largest fall of the storage (mV), limit 30 | 5.73 | 6.16 | 5.29 |
| hold released (ns) | 55.6 | 58.9 | 50.8 |
| `nbias` first within 2 % of its final value (ns) | 48.1 | 50.7 | 43.7 |
| `nbias` within 5 % for good (ns) | 58.0 | 77.0 | 55.2 |
| `nbias` at release above its final value (mV) | 51 | 50 | 52 |
| final `nbias` (V) | 0.894 | 0.987 | 0.810 |
| largest gate drive while held (mV) | 0.06 | 0.05 | 0.08 |
| largest gate drive of the switch on the 0 V rail (mV) | 6.1 | 5.6 | 6.5 |

Both polarities give the same figures to within 0.01 mV of storage fall, 0.2 ns and 1 mV of `nbias`, and the table shows the larger of the two. Ready comes while the start current overshoots `nbias` by about 50 mV, and `nbias` stays within 5 % of its final value from 2 to 18 ns after the release. The 5 % band is used because the switching of the comparators' timer moves `nbias` by up to about 3 % during the first few hundred ns.

The same runs with the hold on `dis` alone (variant `dis_hold`: `MHA`, `MHB` gated by `disb`, the rest as built) and with the sizing study's block (variant `study`: no bias start, no ready detector, hold on `dis` alone) give:

| Storage fall (mV) | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| as built | 5.73 | 6.16 | 5.29 |
| hold on `dis` alone | 5.73 | 6.16 | 5.29 |
| the study's block | 27.0 | 33.3 | 23.6 |

In the study's block `nbias` reaches 2 % of its final value after 350 to 370 ns, and the storage falls past the 30 mV limit at ss -40 C. The bias start is what brings the fall to about 6 mV. The hold itself changes nothing in these runs. The switch on the 0 V rail never conducts in any variant, its gate staying within 7 mV of `vout`, because the comparator's `sense` node can rise only through `M1`, whose source is the rail. The hold is there for a comparator whose state is not yet valid, as the architecture asks.

The hold cannot overpower a comparator that drives its gate: the driver's last NMOS is 16 um wide against the hold's 2 um PMOS. It holds here because no comparator drives its gate before ready comes. In one trial with half the start current (`MSB` at L 4 um, the same command with `--variant ready --corner tt ss_cold --polarity 1`, on the working tree before c16b1f6), ready came at 86 ns at tt, and the comparator on the 3.3 V rail had already pulled its gate 3.0 V below `vout` while the hold was on (at ss -40 C it had not). The start current must therefore stay high enough that ready comes before the comparators act.

The figures above are from `python3 -m irilay.blocks.resume`, run on 2026-12-21 at commit c16b1f6, which writes its run folders and `figures.json` under `build/blocks/resume/`.

### Resume bench

The `resume` bench runs the same case from the xschem bench that sign-off runs. Unlike the study's deck, it raises the rails from 0 V in 1 ns with `dis` high, as the DC benches do, and lets `dis` fall 20 ns later. The rails thus start where the data phase leaves them, at the block's ground, and the operating point has no driven rail. `vcf` needs no `.ic` from that start, and reads 2.998 to 2.999 V when `dis` falls at every corner. `drop_mv` is counted from the storage's voltage at that moment, 2.998 V after 20 ns of the 1 mA load.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| `drop_mv`, polarity 1 (limit 30) | 5.904 | 6.247 | 5.384 |
| `drop_mv`, polarity -1 | 5.904 | 6.247 | 5.382 |
| largest gate drive of the switch on the 0 V rail (mV) | 5.9 | 5.3 | 6.3 |
| largest gate drive of the switch on the 3.3 V rail (V) | 3.259 | 3.265 | 3.254 |

The row `resume` is met at every corner in both polarities. The figures are from `signoff run signoff/rectifier.toml -j 2`, run on 2026-12-22 at commit 682a273 with these benches. The same bench at tt with a 100 ps step reads 5.909 mV.

Two copies of the block were run through the same bench, to show the case with the hold and the bias both tied to `dis`, as *Irilay architecture* had them before its second review. Each was built in a copy of the project with `python3 -m irilay.build` and run with `signoff sim signoff/rectifier.toml resume --schematic --samples 0 -j 2` on 2026-12-22.

- Hold on `dis`: `MHA` and `MHB` gated by `disb` in place of `run`, so that the hold ends on the same edge as the bias switch-on, with the bias start kept.
- Hold on `dis` without the bias start: the same, with `MSA` and `MSB` removed, so that the bias comes up through its resistor alone, as in that earlier design.

| Storage fall (mV), the larger polarity | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| as drawn | 5.904 | 6.247 | 5.384 |
| hold on `dis` | 5.908 | 6.249 | 5.384 |
| hold on `dis` without the bias start | 30.87 | 40.29 | 23.96 |

The short into the low rail that was expected of that circuit does not appear in either copy. The gate of the switch on the 0 V rail stays within 6.6 mV of `vout` at every corner and in both polarities, as in the study, because the comparator's `sense` node can rise only through `M1`, whose source is the rail at 0 V. What the copy without the bias start shows instead is the late turn-on of the switch on the 3.3 V rail. The storage carries the load alone while the bias comes up through the resistor, and falls past the 30 mV row at tt and ss -40 C. The hold changes nothing in these runs, and the bias start is what meets the row.

## Cold start

From 0 V on the 13.56 MHz source (3.8 V peak), into 10 nF with no load, the storage passes 3 V after 2.343 us at tt, against the 20 us of the stretch row `cold_start`. The `start` bench stops at the crossing, and its run took 46 s on one core, so it needs no longer step while the storage is far from 3 V. A step of 100 ps reads 2.3434 us against 2.3431 us at 200 ps. The row runs at tt only. As in the `ac` bench, `dis` is driven low. A start with `dis` left to the keeper was not run.

The figure is from `signoff run signoff/rectifier.toml -j 2`, run on 2026-12-22 at commit 682a273 with these benches.
