# Primitive benches

## Switch on-resistance

The benches are the xschem schematics `ron_n.sch` and `ron_p.sch`, drawn around `sw_n_w200_fw20_l0p5` and `sw_p_w300_fw25_l0p5` with the cells' own symbols from `xschem/`. They bias a power switch fully on and print its on-resistance as `ron_ohm`. An operating point is taken at |Vgs| = 3.1 V and |Vds| = 50 mV, and Ron is Vds over the drain current, positive for both polarities.

| Switch | Source, body | Gate | Drain |
|---|---|---|---|
| NMOS | 0 | 3.1 V | 50 mV |
| PMOS | `{vdd}` | `{vdd}` - 3.1 V | `{vdd}` - 50 mV |

The `ron_<cell>.sp` decks that signoff runs are the schematics' netlists, written by xschem through `deck(cell, kind)` in `irilay/measure/ron.py` and committed. A unit test holds each one equal to a fresh netlist. The switch's symbol goes in as a primitive, as it does under CACE, so a deck holds the instance line (`x1 d g s b <cell>`) and no copy of the cell, and signoff and CACE each bring their own netlist of it. The deck sets no corner, temperature or `vdd`. `deck()` can netlist a bench around any switch with the same ports, so a new size from the sweep needs no hand editing:

```
python3 -m irilay.measure.ron --decks sw_n_w200_fw20_l0p5 sw_p_w300_fw25_l0p5
```

To open a bench in xschem, start it in this folder, where `xschemrc` adds `xschem/` to the kit's symbol path. A netlist written from the GUI descends into the cell's schematic, which signoff would drop in any case.

### Hand figure

We predict the switch from a unit device (10 um by 0.5 um, one finger) of the same type at the same bias:

Ron_hand = RonW(corner) / W_total

RonW is kept in `ron_hand.toml` in kOhm um, one table per device type keyed by corner. `ron_unit.sp` measures it directly with ngspice and the kit's combined library.

| Device | ss_cold (ss, -40 C) | tt (tt, 27 C) | ff_hot (ff, 85 C) |
|---|---|---|---|
| `nfet_g5v0d10v5` | 1.875 | 2.251 | 2.574 |
| `pfet_g5v0d10v5` | 6.257 | 7.280 | 7.934 |

Ron rises with temperature at this gate drive, because mobility dominates, so the hot fast corner is the worst one.

| Cell | W_total (um) | Fingers | ss_cold (Ohm) | tt (Ohm) | ff_hot (Ohm) |
|---|---|---|---|---|---|
| `sw_n_w200_fw20_l0p5` | 200 | 10 x 20 um | 9.37 | 11.25 | 12.87 |
| `sw_p_w300_fw25_l0p5` | 300 | 12 x 25 um | 20.86 | 24.27 | 26.45 |

A one-device stand-in of each cell (`W=200 nf=10` and `W=300 nf=12`) reads 11.44 Ohm (+1.7 %) and 23.88 Ohm (-1.6 %) at tt, and stays within 2.5 % at the other two corners. The residue is the model's dependence on finger width, because the unit device has 10 um fingers and the switches have 20 and 25 um fingers. Note that in the kit model `W` is the total width and `nf` divides it into fingers.

The hand figure leaves out all wiring resistance (finger straps, contacts above the diffusion, vias and metal up to the ports). The extracted netlist in "c" mode carries no wiring resistance either, so at that level the bench checks the drawn W, L and finger count rather than the routing. Under "rc" extraction the measured Ron will sit above the hand figure by the strap resistance.

### Post script

`irilay.measure.ron` runs after each run of a deck. It reads `ron_ohm` from `$SIGNOFF_DIR/run.log`, looks up RonW for `$SIGNOFF_CORNER` and prints two figures.

| Figure | Meaning |
|---|---|
| `ron_hand_ohm` | Ron_hand for the cell at this corner |
| `ron_error_pct` | 100 (ron_ohm - Ron_hand) / Ron_hand |

Kind and total width are read from the cell name (`sw_<n|p>_w<W>_...`, with `p` for the decimal point, so `w12p5` is 12.5 um). `--kind n|p` and `--width-um W` override the name. The script exits with status 1 and a message on a missing `run.log`, a missing, non-numeric or non-positive `ron_ohm`, two `ron_ohm` lines that differ, a corner outside tt, ss_cold and ff_hot, or a missing or unreadable hand table.

```
[[bench]]
name = "ron_n"
deck = "benches/primitives/ron_sw_n_w200_fw20_l0p5.sp"
cell = "sw_n_w200_fw20_l0p5"
post = "python3 -m irilay.measure.ron --cell sw_n_w200_fw20_l0p5"
```

The spec rows hold `ron_error_pct` within -20 % and +20 % at every corner, close enough that a switch drawn at half or double its width fails.

### CACE

`cace/primitives.yaml` is the CACE datasheet of `sw_n_w200_fw20_l0p5`, whose parameter `ron` runs this bench at the three locked corners on the netlist that CACE writes from `xschem/sw_n_w200_fw20_l0p5.sch`. Its template, `cace/templates/ron_n.sch`, adds only what CACE supplies to the committed deck:

- the corner, as `build/cace/corners/<corner>.spice` (the kit section, temperature and `vdd` of a locked corner, written by `python3 -m irilay.views.cace corners`)
- the switch, from `CACE{DUT_path}`
- a line that writes `ron_ohm` to the file that CACE reads

`cace/scripts/ron_error.py` then works out `ron_hand_ohm` and `ron_error_pct` with the same hand table as the post script, and the datasheet holds `ron_error_pct` to the rows' -20 % and +20 %. `make cace` runs it into `build/cace/` and prints a short report that names the CACE version and the run. It fails when CACE fails, and also when CACE leaves no figures, because CACE exits with status 0 on a datasheet that it cannot read.

At schematic level the switch reads 11.444, 9.461 and 13.184 Ohm at tt, ss_cold and ff_hot (+1.7, +0.9 and +2.4 %), within 0.03 % of the extracted netlist, from `make cace` at commit 61e1752 (run `RUN_2026-12-21_22-37-47`, 2026-12-21). `signoff sim signoff/primitives.toml ron_n --schematic` gives the same three figures. Before that commit the schematic's device line carried the kit symbol's nrd = nrs = 0.29 / W, twice the model's own 0.14 / W, and read 7.6 to 8.0 % above the hand figure. The design note "Primitives", section "Switch on-resistance", gives the comparison and the cause.

### Refreshing the unit figures

```
python3 -m irilay.measure.ron --unit --write
```

This runs `ron_unit.sp` once at each corner, each in its own run folder under a new temporary folder (or `--run-dir DIR`), and rewrites `ron_hand.toml` with the command and date in its header. Without `--write` it only prints the six figures. It needs `ngspice` on the path and `PDK_ROOT` set.

To run one corner by hand, make an empty folder and place in it a copy of `ron_unit.sp`, a `.spiceinit` and a `corner.spice` holding the section and temperature, then run `ngspice -b ron_unit.sp` there.

```
# .spiceinit
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

# corner.spice (ss_cold)
.lib "/path/to/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp -40
```

The deck prints `ronw_n_kohm_um` and `ronw_p_kohm_um`.

## Mirror ratio

`mirror_<cell>.sp` feeds the input of a mirror with a fixed current (30 uA into the NMOS 3:7, 10 uA out of the PMOS 1:4) and holds the output at the input's voltage with a voltage-controlled source, so that channel-length modulation drops out. The hand figure is the unit count ratio m/n (7/3 and 4), and the bench prints `ratio` and `ratio_error_pct` = 100 (ratio / (m/n) - 1). The rows allow 2 % either way at every corner. A mirror drawn with twice the output units reads +100 %.

## Pair matching

`pair_<cell>.sp` holds both drains of an NMOS pair at 1.65 V and the common source at 0, and prints three figures.

| Figure | Set-up | Expected |
|---|---|---|
| `match_pct` | both gates at 1.2 V; 200 (Ia - Ib) / (Ia + Ib) | within 1 % at tt |
| `a_high` | gate A 50 mV above gate B; Ia / Ib | above 1.1 at every corner |
| `swap_error_pct` | the same with gate B high; 100 (a_high / b_high - 1) | within 1 % at every corner |

A pair whose drain labels are swapped in the layout reads `a_high` below 1.

## MIM array capacitance

`cap_<cell>.sp` drives the top plate of a MIM array with 1 V of AC at 1 MHz, holds the bottom plate at ground, and prints `cap_ff`, the imaginary part of the top-plate current over 2 pi f. The cell is instantiated as `X1 top bottom <cell>`.

### Hand figure

C_hand = N (carea W L + cperi 2 (W + L))

N counts the array's units without its dummy ring, and W and L are the unit's. carea is the kit model's area density (`sw_cap_mim_ca`) in the corner's passive section, and cperi is the 0.19 fF/um of the Magic generator's defaults. The corner moves carea by -11 % and +11.5 %, more than the row allows, so the hand figure depends on the corner and is computed by the post script rather than in the deck.

| Corner | Passive section | carea (fF/um2) |
|---|---|---|
| ss_cold | high | 2.23 |
| tt | typical | 2.00 |
| ff_hot | low | 1.78 |

| Cell | Units | ss_cold (fF) | tt (fF) | ff_hot (fF) |
|---|---|---|---|---|
| `mim_w20_l20_r4c4_d` | 16 of 20 um by 20 um (4 x 4, ring of 20 dummies) | 14515.2 | 13043.2 | 11635.2 |

The kit model has no perimeter term of its own. It widens the plate by dw on each axis (0.055, 0.15 and 0.245 um in the low, typical and high sections), which amounts to 0.05 to 0.27 fF/um of perimeter, so the generator's fixed cperi suits large units. For a single 2 um unit at ff_hot the model gives 13 % less than the hand figure, which is why the bench uses 20 um units.

The bench reads 4 to 5.5 % over the hand figure at every corner. The extracted netlist carries about 0.64 pF of wiring capacitance between the plates of this cell. A bare 20 um unit already extracts with 36 fF between its plates beside the device, mostly the top-plate contact metal 4 counted as a wire over the bottom plate's metal 3 (0.084 fF/um2), an area that the device model already covers. That makes 0.57 pF for the 16 units, and the stubs and bars add the rest.

## Resistor value

`res_<cell>.sp` holds 100 mV across the resistor's ends with the ring at ground and prints `res_ohm`. The cell is instantiated as `X1 p n b <cell>`. At 25 mV a segment, the model's voltage coefficient moves the value by less than 1 ppm.

### Hand figure

R_hand = N (Rs L / W + 2 R_end), with R_end = k 188.2 Ohm um / (W + 1.41 um)

N is the segment count and L the length of each segment. Rs is the model's sheet resistance (`sw_sky130_fd_pr__res_xhigh_po_rs`) in the corner's passive section. R_end is the head resistance that the kit model puts in series at each end of every device, with its factor k (`sw_poly_head_res`), so the end terms are the model's own.

| Corner | Passive section | Rs (Ohm/sq) | k | R_end at W = 1.41 um (Ohm) |
|---|---|---|---|---|
| ss_cold | high | 2300 | 1.125 | 75.08 |
| tt | typical | 2000 | 1.0 | 66.74 |
| ff_hot | low | 1700 | 0.875 | 58.40 |

| Cell | Segments | ss_cold (Ohm) | tt (Ohm) | ff_hot (Ohm) |
|---|---|---|---|---|
| `res_w1p41_l10_s4` | 4 of 1.41 um by 10 um | 65849 | 57272 | 48694 |

The hand figure has no temperature term. The kit gives the body a coefficient of about -2.5e-3 /K, but it is written on the `.model` card of a resistor whose value depends on its own voltage, and ngspice 45 applies no model temperature coefficient to such a resistor. One 1.41 um by 10 um device in the typical section reads 14816, 14820 and 14810 Ohm at -40, 27 and 85 C, where the heads' own coefficient accounts for the small change. The hand figure follows the simulator.

The bench reads 3.4 to 3.5 % over the hand figure at every corner. That is the model's effective size, W - 0.056 um and L - 0.059 um, against the drawn squares.

## Passive post script

`irilay.measure.passive` runs after each run of the two decks. It reads the kind and size from the cell name (`mim_w<W>_l<L>_r<rows>c<columns>[_d]` or `res_w<W>_l<L>_s<segments>`, with `p` for the decimal point), reads `cap_ff` or `res_ohm` from `$SIGNOFF_DIR/run.log`, and prints two figures.

| Figure | Meaning |
|---|---|
| `cap_hand_ff`, `res_hand_ohm` | the hand figure at this corner |
| `cap_error_pct`, `res_error_pct` | 100 (measured - hand) / hand |

The kit figures are constants of the module, and a unit test holds them against the kit's parameter files. The script exits with status 1 and a message on a cell name it cannot read, a missing `run.log`, a missing, non-numeric, non-finite or non-positive figure, two lines of the figure that differ, a missing or unknown corner, or a `SIGNOFF_TEMP` that is missing, not a number, or not the temperature of the corner's hand figures.

```
[[bench]]
name = "cap_mim"
deck = "benches/primitives/cap_mim_w20_l20_r4c4_d.sp"
cell = "mim_w20_l20_r4c4_d"
post = "python3 -m irilay.measure.passive --cell mim_w20_l20_r4c4_d"
```

The spec rows hold both errors within -10 % and +10 % at every corner. A MIM array drawn with twice its rows reads about +110 %, and a resistor drawn at half its segment length about -48 %.
