import shutil

import klayout.db as db
import pytest

from irilay import kit as kits
from irilay import magic
from irilay.blocks import CmpAdc, rows
from irilay.blocks.rows import METAL4_SLOT, TRACK_END, TRACK_SPACE, RowError
from irilay.checks import rings
from irilay.geometry import Rect
from irilay.magic import Layout

STEP = 5                                      # the kit's grid, nm
TRACK_GAP = 2 * TRACK_END + TRACK_SPACE       # span end to span start for two nets on one track


# UNITS

@pytest.mark.parametrize("kind, body", [("p", "gnd"), ("p", "vout"), ("n", "vctl"), ("n", "sense")])
def test_unit_refuses_a_body_off_the_ring_net(kind, body):
    with pytest.raises(RowError, match=f"body {body} is not"):
        rows.unit("M1", kind, "d", "g", "s", body, 2, 0.5)


@pytest.mark.parametrize("w, fingers", [(1, 3), (2.01, 4), (0.85, 4)])
def test_unit_refuses_a_width_that_does_not_split(w, fingers):
    with pytest.raises(RowError, match=f"does not split into {fingers} equal fingers"):
        rows.unit("M1", "n", "d", "g", "s", "gnd", w, 0.5, fingers)


@pytest.mark.parametrize("kind, body", [("p", "vctl"), ("n", "gnd")])
def test_unit_accepts_a_good_device(kind, body):
    unit = rows.unit("D3", kind, "gp", "drive2", "vout", body, 48, 0.5, 4)
    assert unit == rows.Unit("D3", kind, "gp", "drive2", "vout", 12000, 500, 4)


@pytest.mark.parametrize("w, fingers", [(0.84, 4), (2.535, 3)])
def test_unit_refuses_an_undrawable_finger(w, fingers):
    with pytest.raises(RowError):
        rows.unit("M1", "n", "d", "g", "s", "gnd", w, 0.5, fingers)


# MATCHED PAIRS

def device(ref, finger_w=2000, l=500, kind="n", fingers=1):
    return rows.Unit(ref, kind, f"{ref}_d", "g", "tail", finger_w, l, fingers)


@pytest.mark.parametrize("other", [device("B", finger_w=2020), device("B", l=600), device("B", kind="p")],
                         ids=["width", "length", "type"])
@pytest.mark.parametrize("swap", [False, True])
def test_matched_refuses_unequal_devices(other, swap):
    pair = (other, device("A")) if swap else (device("A"), other)
    with pytest.raises(RowError, match="differ in type or size"):
        rows.matched(*pair)


def test_matched_refuses_multi_finger_devices():
    with pytest.raises(RowError, match="2 fingers"):
        rows.matched(device("A", fingers=2), device("B", fingers=2))


@pytest.mark.parametrize("finger_w", [820, 850, 1690])
def test_matched_refuses_an_undrawable_half(finger_w):
    with pytest.raises(RowError, match="no drawable unit"):
        rows.matched(device("A", finger_w), device("B", finger_w))


@pytest.mark.parametrize("finger_w", [840, 860])
def test_matched_accepts_a_half_at_the_minimum_and_on_the_step(finger_w):
    assert all(unit.finger_w == finger_w // 2 for unit in rows.matched(device("A", finger_w), device("B", finger_w)))


def test_matched_refuses_an_odd_width():
    with pytest.raises(RowError, match="no drawable unit"):
        rows.matched(device("A", 1681), device("B", 1681))


@pytest.mark.parametrize("kind, body", [("p", "vctl"), ("n", "gnd")])
def test_matched_draws_dummy_abba_dummy(kind, body):
    units = rows.matched(device("A", 4000, 1000, kind), device("B", 4000, 1000, kind))
    assert [unit.ref for unit in units] == ["AB_dl", "A_1", "B_1", "B_2", "A_2", "AB_dr"]
    assert all((unit.kind, unit.finger_w, unit.l, unit.fingers) == (kind, 2000, 1000, 1) for unit in units)
    assert [(unit.drain, unit.gate, unit.source) for unit in units[1:5]] == [
        ("A_d", "g", "tail"), ("B_d", "g", "tail"), ("B_d", "g", "tail"), ("A_d", "g", "tail")]
    for dummy in (units[0], units[-1]):
        assert (dummy.drain, dummy.gate, dummy.source) == (body, body, body)


# TRACKS

def test_spans_apart_share_a_track_and_overlapping_ones_do_not():
    assert rows.left_edge([("a", 0, 1000), ("b", 5000, 6000)]) == ({"a": 0, "b": 0}, 1)
    assert rows.left_edge([("a", 0, 3000), ("b", 1000, 2000)]) == ({"a": 0, "b": 1}, 2)


@pytest.mark.parametrize("gap, tracks", [(TRACK_GAP - STEP, 2), (TRACK_GAP, 1)])
def test_track_sharing_at_the_spacing(gap, tracks):
    found, count = rows.left_edge([("a", 0, 1000), ("b", 1000 + gap, 3000 + gap)])
    assert count == tracks
    assert found == {"a": 0, "b": tracks - 1}


@pytest.mark.parametrize("spans, expected", [
    ([("long", 0, 9000), ("short", 500, 1500), ("late", 2400, 4000)], ({"long": 0, "short": 1, "late": 1}, 2)),
    ([("a", 0, 1000), ("b", 0, 3000), ("c", 1800, 2500)], ({"a": 0, "b": 1, "c": 0}, 2)),
])
def test_tracks_do_not_depend_on_span_order(spans, expected):
    assert rows.left_edge(spans) == expected
    assert rows.left_edge(spans[::-1]) == expected


# METAL4 SLOTS

def test_free_centre_is_taken_as_it_is():
    assert rows.free_slot(5000, [], 0, 10000) == 5000
    assert rows.free_slot(5000, [5000 - METAL4_SLOT, 5000 + METAL4_SLOT], 0, 10000) == 5000


@pytest.mark.parametrize("taken, expected", [([5300], 4300), ([4700], 5700)])
def test_nearest_free_slot_on_either_side(taken, expected):
    assert rows.free_slot(5000, taken, 0, 10000) == expected


@pytest.mark.parametrize("taken", [[5000 - METAL4_SLOT + STEP], [4005, 6000], [2000, 3500, 5200, 6100, 8000]])
def test_no_slot_closer_than_the_pitch_nor_a_nearer_free_one(taken):
    found = rows.free_slot(5000, taken, 0, 10000)
    assert all(abs(found - other) >= METAL4_SLOT for other in taken)
    nearer = [x for x in range(0, 10001, 100) if abs(x - 5000) < abs(found - 5000)]
    assert all(any(abs(x - other) < METAL4_SLOT for other in taken) for x in nearer)


@pytest.mark.parametrize("low, high, expected", [(4000, 5995, 4000), (4005, 6000, 6000)])
def test_slot_at_the_channel_end(low, high, expected):
    assert rows.free_slot(5000, [5000], low, high) == expected


def test_no_slot_left_is_refused():
    with pytest.raises(RowError, match="no free metal4 slot"):
        rows.free_slot(5000, [5000], 4005, 5995)


# TINY BLOCK

@pytest.fixture(scope="module")
def kit():
    return kits.load()


def tiny(kit, ports=("out", "gnd"), p=True, n=True):
    p_groups = [[rows.unit("MP", "p", "out", "in", "vctl", "vctl", 1, 0.5)]] if p else []
    n_groups = [[rows.unit("MN", "n", "out", "in", "gnd", "gnd", 1, 0.5)]] if n else []
    return rows.draw_block("tiny", kit, ports, p_groups, n_groups)


def test_tiny_block_labels_its_ports_on_metal3(kit):
    script = tiny(kit, ports=("in", "out", "vctl", "gnd")).script()
    labels = [line.split() for line in script.splitlines() if line.strip().startswith("label ")]
    assert [(words[1], words[-1]) for words in labels] == [(net, "metal3") for net in ("in", "out", "vctl", "gnd")]


def test_port_that_joins_no_device_is_refused(kit):
    with pytest.raises(RowError, match="port absent of tiny joins no device"):
        tiny(kit, ports=("out", "absent"))


@pytest.mark.parametrize("row, kind", [({"p": False}, "p"), ({"n": False}, "n")])
def test_row_without_a_device_is_refused(kit, row, kind):
    with pytest.raises(RowError, match=f"no {kind}-type device"):
        tiny(kit, **row)


def test_device_in_the_wrong_row_is_refused(kit):
    stray = rows.unit("MN", "n", "out", "in", "gnd", "gnd", 1, 0.5)
    with pytest.raises(RowError, match="MN is not a p-type device"):
        rows.draw_block("tiny", kit, ("out",), [[stray]], [[stray]])


# FLAT LAYOUT SCRIPT

LABEL = "label out FreeSans 0.1um 0 0 0 c metal3"


def probe_script(flat, kit):
    layout = Layout("probe", kit, flat=flat)
    layout.device("u0", kit.mos("n").generator, 0, 0, w="1", l="0.5")
    layout.paint("metal3", Rect(0, 0, 1000, 400))
    layout.port("out", "metal3", Rect(0, 0, 1000, 400))
    return [line.strip() for line in layout.script().splitlines()]


def test_flat_script_draws_flattens_then_labels(kit):
    lines = probe_script(True, kit)
    order = [lines.index(line) for line in ("load probe_drawn -silent", "paint metal3", "flatten probe",
                                            "load probe -silent", LABEL, "gds write probe.gds")]
    assert order == sorted(order)
    assert lines.index("identify u0") < lines.index("flatten probe")
    assert lines.count("flatten probe") == 1


def test_script_that_is_not_flat_does_not_flatten(kit):
    lines = probe_script(False, kit)
    assert not any(line.startswith("flatten") or "_drawn" in line for line in lines)
    order = [lines.index(line) for line in ("load probe -silent", "paint metal3", LABEL, "gds write probe.gds")]
    assert order == sorted(order)


def test_block_is_drawn_flat(kit):
    assert "    flatten tiny" in tiny(kit).script().splitlines()


# COMPARATOR RINGS, drawn by Magic at run time

class LeftOut:
    """Draws one row's ring of one tap kind into a scratch sketch, keeping only its n-well, so the tap is left out."""

    def __init__(self, row, tap):
        self.row, self.tap = row, tap
        self.current = None
        self.dropped = set()
        self.draw_row, self.draw_ring = rows.draw_row, rows.draw_ring

    def row_wrapper(self, kit, kind, *args, **options):
        self.current = kind
        try:
            return self.draw_row(kit, kind, *args, **options)
        finally:
            self.current = None

    def ring_wrapper(self, sketch, tap, inner, width):
        if (self.current, tap.kind) != (self.row, self.tap):
            return self.draw_ring(sketch, tap, inner, width)
        scratch = rows.Sketch()
        ring = self.draw_ring(scratch, tap, inner, width)
        for layer, rect in scratch.shapes:
            if layer == tap.well:
                sketch.rect(layer, rect)
            else:
                self.dropped.add(layer)
        return ring


def painted(script, layer):
    return sum(line.strip() == f"paint {layer}" for line in script.splitlines())


RING_FAULTS = {
    "nmos_substrate": ("n", "substrate", "NMOS: no closed substrate ring"),
    "pmos_nwell": ("p", "nwell", "PMOS: no closed n-well ring"),
}


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    """Script and GDS of the comparator as drawn, and of each copy with one ring left out."""
    # a missing tool is a failure, never a skip; the three runs go one after another
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    root = tmp_path_factory.mktemp("comparator")
    drawn = {}
    layout = CmpAdc().layout()
    drawn["good"] = (layout.script(), magic.run(layout, root / "good", root / "runs"), None)
    for name, (row, tap, _) in RING_FAULTS.items():
        fault = LeftOut(row, tap)
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(rows, "draw_row", fault.row_wrapper)
            patch.setattr(rows, "draw_ring", fault.ring_wrapper)
            layout = CmpAdc().layout()
        drawn[name] = (layout.script(), magic.run(layout, root / name, root / "runs"), fault.dropped)
    return drawn


def test_comparator_is_flattened_with_its_ports(comparator):
    _, gds, _ = comparator["good"]
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.each_cell()] == ["cmp_adc"]
    mag = (gds.parent / "mag" / "cmp_adc" / "cmp_adc.mag").read_text()
    assert "\nuse " not in mag
    assert "\nuse " in (gds.parent / "mag" / "cmp_adc" / "cmp_adc_drawn.mag").read_text()
    assert [line.split()[-1] for line in mag.splitlines() if line.startswith("flabel")] == \
        [name for name, _ in CmpAdc.ports]


def test_comparator_rings_pass(comparator, capsys):
    _, gds, _ = comparator["good"]
    assert rings.main([str(gds)]) == 0
    assert capsys.readouterr().out.startswith("PASS cmp_adc: NMOS in a substrate ring")


@pytest.mark.parametrize("name", RING_FAULTS)
def test_comparator_without_a_ring_fails(comparator, capsys, name):
    _, tap, message = RING_FAULTS[name]
    script, gds, dropped = comparator[name]
    good = comparator["good"][0]

    # the copy lost exactly one ring's tap, contacts and metal, and kept its n-well
    layer = kits.load().taps[tap].diffusion
    assert painted(good, layer) - painted(script, layer) == 4
    assert painted(good, f"{layer}cont") - painted(script, f"{layer}cont") == 4
    assert painted(script, "nwell") == painted(good, "nwell")
    assert dropped == {layer, f"{layer}cont", "locali", "viali", "metal1"}

    assert rings.main([str(gds)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL cmp_adc:") and message in out


# ISOLATED TRACKS

def test_isolated_net_has_empty_tracks_either_side():
    spans = [("a", 0, 10000), ("quiet", 0, 10000), ("b", 0, 10000)]
    found, count = rows.left_edge(spans, isolated={"quiet"})
    assert found == {"a": 0, "b": 1, "quiet": 3} and count == 4
    assert not {found["quiet"] - 1, found["quiet"] + 1} & {found["a"], found["b"]}


@pytest.mark.parametrize("order", [1, -1])
def test_net_beside_an_isolated_one_only_where_their_spans_lie_apart(order):
    gap = 2 * rows.TRACK_END + rows.TRACK_SPACE
    spans = [("quiet", 0, 10000), ("near", 5000, 20000), ("far", 10000 + gap, 20000)][::order]
    found, _ = rows.left_edge(spans, isolated={"quiet"})
    assert found["quiet"] == 0
    assert abs(found["near"] - found["quiet"]) >= 2
    assert found["far"] == 0


def test_isolation_costs_nothing_without_isolated_nets():
    spans = [("a", 0, 10000), ("b", 0, 10000)]
    assert rows.left_edge(spans) == rows.left_edge(spans, isolated={"absent"}) == ({"a": 0, "b": 1}, 2)
