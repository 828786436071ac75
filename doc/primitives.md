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

## Switch on-resistance

The `ron` benches take the two wide switches fully on at |Vgs| = 3.1 V and |Vds| = 50 mV, on the netlists extracted from their layouts, and compare Ron with the hand figure RonW / W (see `benches/primitives/README.md`). The rows allow 20 % either way. Figures from `signoff run signoff/primitives.toml` in a clean clone of commit aad6267 (CI run of 2026-12-21 under `taskset -c 0,1`):

| Cell | Corner | Ron (Ohm) | Hand (Ohm) | Error |
|---|---|---|---|---|
| `sw_n_w200_fw20_l0p5` | tt | 11.44 | 11.25 | +1.7 % |
| | ss_cold | 9.46 | 9.37 | +1.0 % |
| | ff_hot | 13.18 | 12.87 | +2.4 % |
| `sw_p_w300_fw25_l0p5` | tt | 23.88 | 24.27 | -1.6 % |
| | ss_cold | 20.55 | 20.86 | -1.5 % |
| | ff_hot | 26.00 | 26.45 | -1.7 % |

The extraction is capacitive only (the sign-off's default), so neither side includes the straps' resistance. Two planted faults draw the wide switches at half and at double their width under the same cell name. In the same run they read +100 % on `ron_n` and -50.8 % on `ron_p`, and both were caught.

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
