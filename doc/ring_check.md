# Guard-ring check

Extraction gives only R and C, so nothing in the sign-off sees a power switch or comparator drawn without its guard ring. `irilay/checks/rings.py` reads the GDS with KLayout's Python module and checks every cell whose name marks it (`sw_` for a power switch, `cmp_` for a comparator, from `irilay/kit.py`), flattened, around its diffusion.

```
python -m irilay.checks.rings GDS [TOP]
make rings        # every power switch and comparator of the build
```

It prints one line for each checked cell, `PASS` or `FAIL` with the reason, and exits non-zero on any failure. A missing or unreadable file, a top cell that is not there, a file with no marked cell, or a marked cell with no diffusion fails too.

## What is checked

| Diffusion | Ring | Rule |
|---|---|---|
| n+ outside any n-well (NMOS) | p+ tap wholly outside every n-well | one tap polygon whose hole holds the NMOS diffusion's bounding box |
| p+ in an n-well (PMOS) | n+ tap wholly inside one n-well | the same around the PMOS diffusion |
| | p+ tap wholly outside every n-well | a hole that holds the whole n-well ring |

For each ring found:

- the inner edge lies within 2.0 um of the ringed diffusion on every side (`MAX_DISTANCE_UM`)
- no part of the ring lies more than 1.0 um from a licon cut on it, nor from an mcon cut on it, so a stretch of 2.0 um without contacts fails (`MAX_CONTACT_GAP_UM`)
- the metal 1 over the ring is itself closed round the diffusion

A gap of one grid step anywhere in the tap makes the hole vanish, so the ring is reported as not closed.

A tap polygon counts as a whole or not at all. A p+ ring that overlaps n-well anywhere, whether by one grid step at its edge or across its full width, is no substrate ring, and an n+ ring that reaches out of its n-well anywhere is no n-well ring. The cell then fails with that ring named as lying in the wrong well. We do not count the part of such a ring that lies in the right well, because p+ in n-well forms a junction to the well rather than a contact to the substrate, and the layout breaks the kit's tap-to-well rules anyway. A tap that only touches the well edge still counts, since tap-to-well spacing and enclosure are left to DRC.

## Rings from the kit's generator

Magic's sky130 device generator draws its guard ring (`guard 1`) in li only by default. Its contacts reach li all round, but the via options of the four sides (`viagb`, `viagt`, `viagl`, `viagr`) default to 0, so the ring carries no mcon and no metal 1. Such a ring is DRC-clean and always fails this check, on mcon and on metal 1. That failure comes from our rule and does not point to a fault in the layout. We want every ring tied to its supply in metal 1 along its whole length, which li alone does not give, so our own rings are drawn with mcon and metal 1 all round.

## What is not checked

- The net that a ring is tied to. A substrate ring wired to the wrong supply, or an n-well ring left floating, passes here. LVS sees the ring as the body terminal of the devices inside, so a wrong body net shows up there only where the schematic says otherwise.
- Cells that are not marked by name.
- The ring's width, its contact density beyond the gap rule, the spacing and enclosure between tap and n-well, and latch-up spacing, which the kit's DRC checks (its diff/tap and LU rules).
- Mixed cells are checked as one NMOS group and one PMOS group, each against the bounding box of all its diffusion. A comparator with two separate NMOS groups in two rings would fail, and one ring round both would pass.

## Comparison with Magic's DRC

On 2026-12-21 the 200 um NMOS switch `sw_n_w200_fw20_l0p5` was drawn with every ring shape deleted from its Tcl, and one contacted p+ tap placed 3 um to its left in its place, as a neighbouring block would have. Magic's full DRC found no error in it, and this check failed it with "no closed substrate ring around the diffusion". With no tap at all, Magic's DRC does report the latch-up rule LU.2 (n-diffusion further than 15 um from a p-tap), which a block with other taps nearby would not.

On 2026-12-21 the built switches `sw_n_w0p42_fw0p42_l0p5` and `sw_p_w0p42_fw0p42_l0p5` were flattened in Magic and n-well was painted or erased in the wrong place, in seven variants:

- n-well under the whole p+ ring of the NMOS, across one side of it, and 5 nm into its outer edge
- the PMOS's n-well grown over its whole outer p+ ring, and grown up to that ring all round and 5 nm into one side
- the PMOS's n-well cut back along one side of its n+ ring, 5 nm into the ring's outer edge, and across the ring's full width

Magic's DRC (`drc check`) reported every variant, with diff/tap.11 (p+ tap to n-well) on each p+ case and diff/tap.19 (n-well enclosure of the n+ tap) on each n+ case, and found no error in the two unchanged cells. This check at commit d0732cd failed all seven with the ring named as lying in the wrong well, and passed the two unchanged cells. At commit 07104a9 it had passed six of the seven, and failed only the n+ ring cut across its width, as not closed. On the same day an NMOS drawn by the generator alone (`magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5` with `w 10 l 0.5 nf 1 guard 1` and every other parameter at its default), flattened into a cell named `sw_n_probe_flat`, was clean in Magic's DRC and failed here on mcon and metal 1.

The planted fault `switch_ring_deleted` in `signoff/primitives.toml` draws every power switch without its rings and must make `make rings` fail.

## The comparator

The comparator `cmp_adc` holds all its NMOS in one substrate ring and all its PMOS in one n-well ring inside a substrate ring, so it passes with the rules unchanged: the NMOS 0.80 um and the PMOS 0.85 um inside their rings (`make rings`, 2026-12-22). `tests/test_rows.py` draws the comparator with Magic at run time, passes it, and fails two copies drawn with the NMOS ring or the PMOS n-well ring left out, each with the ring named.
