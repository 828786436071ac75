import pytest

from irilay import kit as kits
from irilay.blocks import cmp_edge, rows
from irilay.blocks.cmp_edge import CmpEdge
from irilay.blocks.rows import METAL4_SLOT, RowError
from irilay.blocks.tiers import OWN_CLEAR, Tier, Vertical, draw_tiers, slot
from tcl_geometry import painted, shapes


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def pair(tag, out, inp, p_body="vctl"):
    """A PMOS and an NMOS inverter on one tier."""
    p = [[rows.unit(f"MP{tag}", "p", out, inp, p_body, p_body, 1, 0.5, bodies={"p": p_body})]]
    n = [[rows.unit(f"MN{tag}", "n", out, inp, "gnd", "gnd", 1, 0.5)]]
    return Tier(f"t{tag}", p, n, p_body=p_body)


def two_tiers(kit, ports=("in", "out", "gnd"), capacitors=()):
    # mid joins the two tiers; in and out each stay in one
    return draw_tiers("two", kit, ports, [pair("a", "mid", "in"), pair("b", "out", "mid", p_body="vdrv")],
                      capacitors)


# SLOTS

def test_slot_keeps_the_pitch_from_a_vertical_that_shares_a_tier():
    taken = [Vertical("a", 5000, 0, 1)]
    assert slot(5000, "b", 1, 2, taken, 0, 20000) in (5000 - METAL4_SLOT, 5000 + METAL4_SLOT)


def test_slot_is_shared_with_the_same_net_and_with_tiers_apart():
    assert slot(5000, "a", 1, 2, [Vertical("a", 5000, 0, 1)], 0, 20000) == 5000
    assert slot(5000, "b", 2, 3, [Vertical("a", 5000, 0, 1)], 0, 20000) == 5000


@pytest.mark.parametrize("offset", [400, -400, 600, -600])
def test_slot_clears_a_line_of_its_own_net_by_a_metal4_space(offset):
    # a riser of net a at 5000 and a trunk of a wanted near it: on it, or 0.7 um centre to centre (0.3 um apart)
    found = slot(5000 + offset, "a", 1, 2, [Vertical("a", 5000, 2, 3)], 0, 20000)
    assert abs(found - 5000) == OWN_CLEAR == 700
    assert (found > 5000) == (offset > 0)


def test_slot_clear_of_its_own_net_keeps_the_pitch_from_another():
    # 5700, clear of its own riser, is too near b; the riser's own x is the nearest that suits both
    taken = [Vertical("a", 5000, 2, 3), Vertical("b", 6200, 1, 2)]
    assert slot(5500, "a", 1, 2, taken, 0, 20000) == 5000


def test_slot_refused_when_none_is_left():
    with pytest.raises(RowError, match="no free metal4 slot for b"):
        slot(5000, "b", 0, 0, [Vertical("a", 5000, 0, 0)], 4600, 5400)


# BLOCKS

def test_net_in_two_tiers_has_one_trunk_landing_on_both(kit):
    layout = two_tiers(kit)
    mid = layout.wiring["mid"]
    assert mid.via3 == 4                    # both tracks of tier a (drains) and of tier b (gates)
    assert mid.metal4 > 0


def test_net_on_one_side_of_one_tier_has_no_metal4(kit):
    # vctl is only on tier a's PMOS side, its source and its n-well ring
    assert two_tiers(kit, ports=("out",)).wiring["vctl"].metal4 == 0


def test_ports_are_metal4_pins_at_the_top_edge(kit):
    layout = two_tiers(kit)
    labels = [(text, layer, rect) for operation, layer, rect, text in shapes(layout.script()) if operation == "label"]
    assert sorted(text for text, _, _ in labels) == ["gnd", "in", "out"]
    assert {layer for _, layer, _ in labels} == {"metal4"}
    assert len({rect[3] for _, _, rect in labels}) == 1


def test_second_tier_lies_below_the_first(kit):
    first, second = two_tiers(kit).tiers
    assert second["top_edge"] < first["bottom_edge"]


def test_capacitor_rises_to_the_last_tier(kit):
    layout = two_tiers(kit, capacitors=[rows.Capacitor("C1", "out", 5000, 5000)])
    assert layout.wiring["out"].terminals == 3         # the two drains and the capacitor's top plate
    assert layout.wiring["out"].metal4 > 0


@pytest.mark.parametrize("tiers, message", [
    ([], "no tier"),
    ("twice", "a tier name is used twice"),
    ("no_p", "has no p-type device"),
])
def test_bad_tiers_are_refused(kit, tiers, message):
    if tiers == "twice":
        tiers = [pair("a", "out", "in"), pair("a", "out", "in")]
    elif tiers == "no_p":
        tier = pair("a", "out", "in")
        tiers = [Tier("a", [], tier.n_groups)]
    with pytest.raises(RowError, match=message):
        draw_tiers("bad", kit, ("out",), tiers)


def test_port_that_joins_no_device_is_refused(kit):
    with pytest.raises(RowError, match="port absent of two joins no device"):
        two_tiers(kit, ports=("out", "absent"))


def test_tiers_draw_the_same_script_twice(kit):
    assert two_tiers(kit).script() == two_tiers(kit).script()


# THE CHOSEN COMPARATOR

def test_comparator_tiers_leave_no_device_out(monkeypatch):
    tiers = [(name, [ref for ref in p if ref != "PL"], n) for name, p, n in cmp_edge.TIERS]
    monkeypatch.setattr(cmp_edge, "TIERS", tiers)
    with pytest.raises(RowError, match=r"missing \['PL'\]"):
        CmpEdge().layout()


def test_comparator_tiers_draw_no_device_twice(monkeypatch):
    tiers = [(name, p + (["PL"] if name == "timer" else []), n) for name, p, n in cmp_edge.TIERS]
    monkeypatch.setattr(cmp_edge, "TIERS", tiers)
    with pytest.raises(RowError, match=r"twice \['PL'\]"):
        CmpEdge().layout()


def test_comparator_driver_sits_in_a_well_of_vdrv():
    layout = CmpEdge().layout()
    assert layout.wiring["vdrv"].terminals >= 4         # three PMOS sources and the driver tier's n-well ring
    driver = [name for name, _, _ in cmp_edge.TIERS].index(cmp_edge.DRIVER_TIER)
    assert driver == len(cmp_edge.TIERS) - 1


def test_comparator_ports_are_pins(kit):
    labels = {text for operation, _, _, text in shapes(CmpEdge().layout().script()) if operation == "label"}
    assert labels == set(CmpEdge().port_names())


# GUARD RINGS of the drawn comparator, and of a copy whose driver tier lost its NMOS ring

@pytest.fixture(scope="module")
def ring_gds(tmp_path_factory):
    import shutil

    from irilay import magic
    from irilay.magic import Layout

    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    root = tmp_path_factory.mktemp("edge")
    good = magic.run(CmpEdge().layout(), root / "good", root / "runs")
    draw_ring = rows.draw_ring
    calls = []

    def scratch_last_nmos_ring(sketch, tap, inner, width):
        # draw_row draws the PMOS rings (two) or the NMOS ring (one) of each tier in turn; the last call is the
        # driver tier's NMOS ring, which goes into a scratch cell that is never written
        calls.append(tap)
        if len(calls) == 3 * len(cmp_edge.TIERS):
            return draw_ring(Layout("scratch", kits.load()), tap, inner, width)
        return draw_ring(sketch, tap, inner, width)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(rows, "draw_ring", scratch_last_nmos_ring)
        layout = CmpEdge().layout()
    bare = magic.run(layout, root / "bare", root / "runs")
    return good, bare


def test_comparator_passes_the_ring_check(ring_gds, capsys):
    from irilay.checks import rings

    good, _ = ring_gds
    assert rings.main([str(good)]) == 0
    assert "PASS cmp_edge: NMOS in 4 substrate rings" in capsys.readouterr().out


def test_comparator_without_one_ring_fails_the_ring_check(ring_gds, capsys):
    from irilay.checks import rings

    _, bare = ring_gds
    assert rings.main([str(bare)]) == 1
    assert "FAIL cmp_edge: NMOS: no closed substrate ring" in capsys.readouterr().out


# PARTS BELOW: resistors in their rings and PNPs, each reaching its tracks on metal4

def test_resistor_and_pnp_below_reach_their_nets(kit):
    from irilay.blocks.tiers import Bipolar

    resistor = rows.SeriesResistor("R1", "out", "gnd", 690, 20000, 1)
    bipolars = [Bipolar("Q1", False, {"e": "mid", "b": "gnd", "c": "gnd"})]
    layout = draw_tiers("below", kit, ("in", "out", "gnd"), [pair("a", "mid", "in"), pair("b", "out", "mid")],
                        resistors=[resistor], bipolars=bipolars)
    # out: two drains and the resistor's end; mid: two drains, two gates and the emitter
    assert layout.wiring["out"].terminals == 3
    assert layout.wiring["mid"].terminals == 5
    assert len(painted(layout.script(), "pdiff")) == 1


def test_a_ring_stack_close_to_its_side_is_joined_to_it(kit):
    # one segment: both ends' risers take the middle of the narrow ring, so its gnd stack goes to a corner
    resistor = rows.SeriesResistor("R1", "out", "in", 690, 20000, 1)
    layout = draw_tiers("below", kit, ("in", "out", "gnd"), [pair("a", "out", "in")], resistors=[resistor])
    metal = painted(layout.script(), "metal1")
    pads = [r for r in metal if r[2] - r[0] == 500 and r[3] - r[1] == 500]
    sides = [r for r in metal if r[2] - r[0] == 230 and r[3] - r[1] > 10000]
    close = [(pad, side) for pad in pads for side in sides
             if 0 < max(side[0] - pad[2], pad[0] - side[2]) < 140 and side[1] < pad[3] and side[3] > pad[1]]
    assert close
    for pad, side in close:
        assert (min(side[2], pad[2]), pad[1], max(side[0], pad[0]), pad[3]) in metal
