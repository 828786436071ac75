# Primitives

The primitives are drawn by Python into Magic Tcl. Devices come from Magic's sky130 generators (`magic::gencell_makecell`) and are wired in the top cell with paint, contacts and port labels. Each cell also gets an xschem symbol and schematic, and the netlist xschem writes from them.

## Sweep

`irilay/sweep.py` lists the cells that `signoff/primitives.toml` judges. Each cell passes the kit's DRC (Magic and KLayout), LVS and extraction there, apart from the lone guard rings, which the sign-off's LVS refuses because they hold no device (listed in `signoff/pending`).

| Primitive | Points |
|---|---|
| `Transistor` | minimum NMOS and PMOS (0.42 um by 0.5 um), NMOS 20 um in 4 fingers at L = 1 um, PMOS 48 um in 8 fingers |
| `GuardRing` | smallest box for a 0.29 um ring (0.45 um square), both kinds; 6 by 3 um substrate ring; 3 by 8 um n-well ring; 40 by 20 um substrate ring 0.61 um wide |
| `PowerSwitch` | minimum NMOS and PMOS; NMOS 200 um in 10 fingers; PMOS 300 um in 12 fingers and 200 um in 20 fingers |
| `InterdigitatedPair` | minimum NMOS (0.42 um fingers, one unit a side, no dummies) and PMOS with dummies; NMOS 2 um fingers, 4 a side, ABAB with dummies; PMOS 5 um fingers at L = 1 um, 8 a side, ABBA with dummies; NMOS 10 um fingers, 8 a side, ABBA without |
| `CommonCentroidPair` | minimum 2 x 2 NMOS without and PMOS with dummy ring; NMOS 2 um fingers 2 x 2 with ring; NMOS 1 um fingers at L = 1 um, 4 x 4 with ring; PMOS 2 um fingers 4 x 4 without |
| `RatioedMirror` | minimum 1:1 NMOS without and PMOS with dummies; NMOS 3:7 and PMOS 1:4 at L = 1 um with dummies; NMOS 2:5 at L = 2 um without |
| `MimArray` | one 2 um square unit, without and with its dummy ring; 10 by 5 um units in 3 rows of 2, without and with ring; 20 um square units 4 x 4 with ring |
| `Resistor` | one 0.35 um segment 0.51 um long; 1.41 um by 10 um in 4 segments; 0.69 um by 3 um in 7 segments; 5.73 um by 20 um in 2 segments |
| `VerticalPnp` | one `pnp_05v5_W3p40L3p40` unit; the 1:8 common-centroid array of nine units |

## Drawing

- Fingers share source and drain diffusion. Every source and drain stripe carries 0.5 um of metal 1, via 1 and metal 2, so the straps add little to the on-resistance. Drains leave on metal 2 to a bar above the device, sources to a bar below.
- Gates are contacted at both ends of each finger and strapped on metal 1 at both ends.
- A tap ring is tap diffusion with a contact stripe on each side, li all round, mcon over the contacts and metal 1 all round. The contact stripes stop short of the corners, so that li and metal 1 overlap the contacts by the kit's end rule and corner cuts stay apart.
- An NMOS sits in a substrate ring that is also its body contact. A PMOS sits in an n-well ring tied to its well, and a PMOS power switch has an outer substrate ring (`sub`) 0.8 um outside the n-well ring, because its drain can forward-bias into the well during cold start.

## Pairs and mirrors

The pairs and the mirror are built from one row generator. A unit is two fingers that share their drain stripe, so units of different devices meet only on a common source stripe. Drains leave on metal 3, device A's upwards and device B's downwards, and the common source leaves on metal 2 to a bar below the row. The two gate nets are strapped on metal 1, A above the row and B below it, or together at both ends for a mirror, whose gate strap is tied to the input drain bar.

- An interdigitated pair is one row of units in the pattern ABAB or ABBA, so each side needs an even finger count.
- A common-centroid pair stacks rows AB / BA (2 x 2 units) or ABBA / BAAB / BAAB / ABBA (4 x 4). The rows are joined by metal 4 risers, gates and source on the left and drains on the right, with a via stack down to each row's bar.
- A ratioed mirror of n:m is one row of n + m identical units with the n input units spread as evenly as the count allows (3:7 gives BABBABBBAB). Its schematic repeats the unit device n + m times.
- Dummies are a unit at each row end, and for the common-centroid pair also a row above and below. A dummy's gate pads are strapped onto its own source stripes, so every dummy is a shorted device on the source net.

## MIM arrays and resistors

A MIM array places every `cap_mim_m3_1` unit as its own generator cell (one unit, no generator wiring), so the array's wiring is drawn in the top cell.

- Units sit on a pitch of the unit's metal 3 plus 1.2 um across (the generator's own spacing) and plus 1.6 um between rows, which leaves a channel for the top-plate wiring.
- Each top plate has a 1 um metal 4 stub up to a 0.6 um metal 4 bar in the channel above its row, and the bars meet a spine on the left of the array, where `top` is labelled. The bars run clear of metal 3 except where they cross the column strips, so they add little capacitance between the plates.
- The bottom plates are joined by a metal 3 strip down the right of every column into a bar below the array, where `bottom` is labelled. The generator's own metal 4 contact to each bottom plate is left in place.
- The dummy ring is one unit all round on the same pitch. A dummy's top plate is bridged on metal 4 to its own bottom-plate contact, so each dummy is a shorted device on `bottom`, and the schematic holds only the active units.

We kept the top-plate bars in the channels on metal 4 rather than on metal 5 over the units, so metal 5 stays free above the array.

A resistor is `segments` generator cells of `res_xhigh_po` (without their own guard rings), side by side at the generator's 0.48 um spacing. Metal 1 pads over the end contacts join the segments in series, alternately at the top and at the bottom, and `p` and `n` are labelled on the two free ends. One substrate ring (`b`), 1 um clear of the end contacts, surrounds all the segments. The length is that of each segment, so the cell is `segments` times `length` long. The shortest segment is 0.51 um, because the generator draws the body 0.16 um shorter than L and a shorter body breaks the kit's poly resistor width rule.

## Vertical PNP

`irilay/primitives/pnp.py` draws the kit's vertical PNP from its layers, not from the kit's fixed cell: a 3.4 um square p+ emitter with its contacts to metal 1, in a base well of its own (the kit's PNP well, which Magic writes to GDS as an n-well with the PNP marker), an n+ base ring inside the well 0.295 um from the emitter, and the substrate as collector, tied by one substrate ring 0.43 um outside the wells. Magic's extraction tells `pnp_05v5_W3p40L3p40` from the other PNPs by the emitter's area, 11.56 um2, so the emitter is drawn to that size exactly; the planted fault `pnp_emitter_short` draws it 3.3 um square, and LVS then finds two `pnp_05v5` devices where the schematic has `pnp_05v5_W3p40L3p40` (`signoff run` of a copy of the configuration with only the two PNP cells and this fault, 2026-12-24: caught). The taps are the kit's low-voltage `nsubdiff` and `psubdiff`, as in the kit's own drawing of the device; the device is rated at 5 V through its junctions.

- One unit (`pnp_w3p4`) is 7.1 um square (50.4 um2), with ports `e`, `b` and `c` on metal 1.
- The array (`pnp_w3p4_1x8`) is nine units on a 6.57 um pitch, each in its own well, because Magic takes one well under two emitters for one device. The wells lie 1.4 um apart (the rule is 1.27 um), and the base rings are joined to their neighbours on metal 1 across the gaps. The centre emitter is `e1` and leaves on metal 3; the eight round it are `e8`, joined on a 1.2 um metal 2 frame through their centres, so that both nets have their centroid at the array's centre. It is 20.7 um square, 427 um2 by signoff's figure. The reset's reference takes this array for its 1:8 pair and one more unit for its third PNP.

Both cells pass DRC (Magic and KLayout), LVS (one device and three ports; nine devices and four ports) and extraction in `signoff/primitives.toml` (run of the two cells alone, 2026-12-24). No bench measures the PNP alone; the reset, which draws its reference from these cells, is held to its rows after extraction (reset note, Layout).

## Switch on-resistance

The `ron` benches take the two wide switches fully on at |Vgs| = 3.1 V and |Vds| = 50 mV, on the netlists extracted from their layouts, and compare Ron with the hand figure RonW / W (see `benches/primitives/README.md`). The rows allow 20 % either way. The same bench runs on the schematic netlists under CACE (NMOS switch) and under `signoff sim --schematic` (both switches).

| Cell | Corner | Hand (Ohm) | Schematic (Ohm) | Extracted (Ohm) | Schematic before 61e1752 (Ohm) |
|---|---|---|---|---|---|
| `sw_n_w200_fw20_l0p5` | tt | 11.254 | 11.444 (+1.7 %) | 11.444 (+1.7 %) | 12.106 (+7.6 %) |
| | ss_cold | 9.374 | 9.461 (+0.9 %) | 9.463 (+1.0 %) | 10.122 (+8.0 %) |
| | ff_hot | 12.870 | 13.184 (+2.4 %) | 13.181 (+2.4 %) | 13.847 (+7.6 %) |
| `sw_p_w300_fw25_l0p5` | tt | 24.265 | 23.883 (-1.6 %) | 23.883 (-1.6 %) | 25.378 (+4.6 %) |
| | ss_cold | 20.856 | 20.546 (-1.5 %) | 20.550 (-1.5 %) | 22.037 (+5.7 %) |
| | ff_hot | 26.446 | 26.008 (-1.7 %) | 26.003 (-1.7 %) | 27.504 (+4.0 %) |

All figures are from runs on 2026-12-21. The NMOS schematic column is from `make cace` at commit 61e1752 (run `RUN_2026-12-21_22-37-47`), and `signoff sim signoff/primitives.toml ron_n --schematic` and `ron_p --schematic` at the same commit gave the same figures for both switches. The extracted column is from `python3 -m irilay.build` and `signoff run signoff/primitives.toml` at 61e1752, pinned with `taskset -c 0,1`. The last column is from `signoff sim ... --schematic` on an export of commit 07104a9 with its committed netlists copied into `build/netlist`, and the NMOS figures match `make cace` at that commit (run `RUN_2026-12-21_22-30-01`).

The extraction is capacitive only (the sign-off's default), so neither side includes the straps' resistance. Two planted faults draw the wide switches at half and at double their width under the same cell name. In the same sign-off run they read +100 % on `ron_n` and -50.8 % on `ron_p`, and both were caught.

### Schematic against extracted

Up to commit 07104a9 the schematic read 5 to 7 points above the extracted layout. The cause is the drain and source resistance in the device line. The 5 V models put rsh times nrd in series with the drain and rsh times nrs with the source, where rsh is a fitted 443.5 + 89.1 nf / W Ohm per square for the NMOS (1489 + 361 nf / W for the PMOS), and nrd and nrs default to 0.14 / W. Magic writes each finger as its own device (W = 20, no nf, nrd, nrs, sa or sb), and the hand figure's unit device gives none of them, so both get the model's default. The kit's xschem symbol writes nrd = nrs = 0.29 / W, which doubles that resistance: 0.65 Ohm instead of 0.31 Ohm on each side of the 200 um NMOS switch. That put 0.66 Ohm, about 6 % of Ron, into the schematic that the extracted devices do not carry. Our primitives' schematics and the sizing netlists now set nrd = nrs = 0.14 / W, and a unit test holds that figure to the kit's model file.

One-device decks at the three corners, changing one thing at a time on the NMOS switch's schematic line, located the difference (hand runs of ngspice with the kit's combined library, one thread, 2026-12-21, not kept in the project):

| Change to the old schematic line | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (nrd = nrs = 0.29 / W) | +7.6 % | +8.0 % | +7.6 % |
| nrd and nrs left out, or set to 0.14 / W | +1.7 % | +0.9 % | +2.4 % |
| nrd = nrs = 0 | -3.8 % | -5.6 % | -2.4 % |
| ad, as, pd and ps left out | +7.6 % | +8.0 % | +7.6 % |
| sa, sb and sd left out, or sa = sb = 0.29 um | +7.6 % | +8.0 % | +7.6 % |
| ten devices of W = 20 (the extracted netlist) | +1.7 % | +1.0 % | +2.4 % |
| ten extracted devices with nrd = nrs = 0.29 / 20 | +7.6 % | +8.0 % | +7.6 % |

The areas, perimeters and stress distances do not move Ron at DC. With the model's default squares, W = 200 in 10 fingers and ten 20 um devices agree to 0.03 %, and 10 um fingers (W = 200 in 20 fingers, and the PMOS at W = 300 in 30) reproduce the hand figure to 0.06 %. The remaining +0.9 to +2.4 % (NMOS) and -1.5 to -1.7 % (PMOS) is therefore the model's dependence on finger width, as the hand figure's unit device has 10 um fingers.

## Other bench figures

From `signoff run signoff/primitives.toml` in CI's form (a clean clone of commit 9d1d926 with an empty HOME, pinned to two cores, 2026-12-21), on the extracted netlists.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `mirror_n` (3:7) ratio error | within 2 % | 0.000 % | 0.000 % | 0.000 % |
| `mirror_p` (1:4) ratio error | within 2 % | 0.000 % | 0.000 % | 0.000 % |
| `pair_ip_match` | within 1 %, tt only | 0.000 % | | |
| `pair_ip_sense` (Ia / Ib, gate A 50 mV high) | at least 1.1 | 1.199 | 1.310 | 1.148 |
| `pair_ip_swap` | within 1 % | -0.0004 % | -0.0002 % | -0.0001 % |
| `pair_cc_match` | within 1 %, tt only | 0.000 % | | |
| `pair_cc_sense` | at least 1.1 | 1.199 | 1.310 | 1.148 |
| `pair_cc_swap` | within 1 % | -0.0004 % | -0.0002 % | -0.0001 % |
| `cap_mim` (16 units of 20 x 20 um) | within 10 % | +4.6 % | +5.3 % | +4.1 % |
| `res_xhigh` (4 segments of 1.41 x 10 um) | within 10 % | +3.5 % | +3.5 % | +3.4 % |

The mirror and pair figures are at the simulator's rounding, because the extraction carries capacitance only and no mismatch was simulated, so at DC these benches check the wiring, the unit counts and the device sizes. They say nothing about random matching. The planted faults of the same run were all caught: the mirror with twice its output units read +100 % on `mirror_n`, the pair with swapped drain labels read 0.76 to 0.87 on `pair_ip_sense`, the MIM array with twice its rows read +108 to +111 % on `cap_mim`, and the resistor at half its length read -48 % on `res_xhigh`.
