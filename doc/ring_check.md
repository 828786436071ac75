# Guard-ring check

Extraction gives only R and C, so nothing in the sign-off sees a power switch or comparator drawn without its guard ring. `irilay/checks/rings.py` reads the GDS with KLayout's Python module and checks every cell whose name marks it (`sw_` for a power switch, `cmp_` for a comparator, from `irilay/kit.py`), flattened, around its diffusion.

```
python -m irilay.checks.rings GDS [TOP]
make rings        # every power switch of the build
```

It prints one line for each checked cell, `PASS` or `FAIL` with the reason, and exits non-zero on any failure. A missing or unreadable file, a top cell that is not there, a file with no marked cell, or a marked cell with no diffusion fails too.

## What is checked

| Diffusion | Ring | Rule |
|---|---|---|
| n+ outside any n-well (NMOS) | p+ tap | one tap polygon whose hole holds the NMOS diffusion's bounding box |
| p+ in an n-well (PMOS) | n+ tap in the n-well | the same around the PMOS diffusion |
| | p+ tap outside it | a hole that holds the whole n-well ring |

For each ring found:

- the inner edge lies within 2.0 um of the ringed diffusion on every side (`MAX_DISTANCE_UM`)
- no part of the ring lies more than 1.0 um from a licon cut on it, nor from an mcon cut on it, so a stretch of 2.0 um without contacts fails (`MAX_CONTACT_GAP_UM`)
- the metal 1 over the ring is itself closed round the diffusion

A gap of one grid step anywhere in the tap makes the hole vanish, so the ring is reported as not closed.

## What is not checked

- The net that a ring is tied to. A substrate ring wired to the wrong supply, or an n-well ring left floating, passes here. LVS sees the ring as the body terminal of the devices inside, so a wrong body net shows up there only where the schematic says otherwise.
- Cells that are not marked by name.
- The ring's width, its contact density beyond the gap rule, and latch-up spacing, which the kit's DRC checks (its LU rules).
- Mixed cells are checked as one NMOS group and one PMOS group, each against the bounding box of all its diffusion. A comparator with two separate NMOS groups in two rings would fail, and one ring round both would pass.

## Comparison with Magic's DRC

On 2026-12-21 the 200 um NMOS switch `sw_n_w200_fw20_l0p5` was drawn with every ring shape deleted from its Tcl, and one contacted p+ tap placed 3 um to its left in its place, as a neighbouring block would have. Magic's full DRC found no error in it, and this check failed it with "no closed substrate ring around the diffusion". With no tap at all, Magic's DRC does report the latch-up rule LU.2 (n-diffusion further than 15 um from a p-tap), which a block with other taps nearby would not.

The planted fault `switch_ring_deleted` in `signoff/primitives.toml` draws every power switch without its rings and must make `make rings` fail.
