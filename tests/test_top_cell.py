"""The rectifier's top cell: subcells in one Magic run, pins at the cells' top edges, the switches' metal3
terminals, and the guard rings of the drawn top cell."""

import shutil

import klayout.db as db
import pytest

from irilay import kit as kits
from irilay import magic
from irilay.blocks import rectifier_layout, rows
from irilay.blocks.comparator import CmpAdc
from irilay.blocks.rectifier import Rectifier
from irilay.blocks.rows import PIN_SLOT, RowError
from irilay.checks import rings
from irilay.geometry import Rect
from irilay.magic import Layout
from irilay.primitives.switch import STACK_SPACE, PowerSwitch

METAL3_SPACE = 300
METAL4_SPACE = 300


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def lines(layout):
    return [line.strip() for line in layout.script().splitlines()]


# SUBCELLS IN ONE MAGIC RUN

def leaf(kit, name="leaf", port="a"):
    layout = Layout(name, kit)
    layout.paint("metal1", Rect(0, 0, 1000, 1000))
    layout.port(port, "metal1", Rect(0, 0, 1000, 1000))
    return layout


def test_subcell_is_drawn_once_before_the_top_and_without_its_labels(kit):
    top = Layout("top", kit)
    cell = leaf(kit)
    top.place("X1", cell, 0, 0)
    top.place("X2", cell, 5000, 0)
    top.port("a", "metal1", Rect(0, 0, 1000, 1000))
    found = lines(top)
    assert found.count("load leaf -silent") == 1
    assert found.index("load leaf -silent") < found.index("load top -silent")
    assert [line.split()[1] for line in found if line.startswith("label ")] == ["a"]
    assert sum(line.startswith("getcell leaf child 0 0 parent") for line in found) == 2
    assert found.index("gds write top.gds") > found.index("identify X2")


def test_placed_extent_is_the_subcell_moved(kit):
    top = Layout("top", kit)
    assert top.place("X1", leaf(kit), 2000, -3000) == Rect(2000, -3000, 3000, -2000)
    assert top.extent == Rect(2000, -3000, 3000, -2000)


def test_two_different_cells_of_one_name_are_refused(kit):
    top = Layout("top", kit)
    top.place("X1", leaf(kit), 0, 0)
    with pytest.raises(ValueError, match="two different cells are both named leaf"):
        top.place("X2", leaf(kit), 5000, 0)


def test_one_instance_name_twice_is_refused(kit):
    top = Layout("top", kit)
    cell = leaf(kit)
    top.place("X1", cell, 0, 0)
    with pytest.raises(ValueError, match="instance X1 placed twice"):
        top.place("X1", cell, 5000, 0)


def test_empty_cell_cannot_be_placed(kit):
    with pytest.raises(ValueError, match="has nothing painted"):
        Layout("top", kit).place("X1", Layout("empty", kit), 0, 0)


def test_flat_cell_cannot_hold_instances(kit):
    top = Layout("top", kit, flat=True)
    top.place("X1", leaf(kit), 0, 0)
    with pytest.raises(ValueError, match="is flat"):
        top.script()


def test_label_is_no_port_and_refuses_a_port_name(kit):
    top = leaf(kit, "top")
    top.label("probe", "metal1", Rect(0, 0, 500, 500))
    found = lines(top)
    at = found.index("label probe FreeSans 0.1um 0 0 0 c metal1")
    assert not found[at + 1].startswith("port make")
    with pytest.raises(ValueError, match="a is a port of top"):
        top.label("a", "metal1", Rect(0, 0, 500, 500))


# PINS AT A CELL'S TOP EDGE

def test_every_comparator_port_has_a_metal4_pin_on_one_top_edge():
    layout = CmpAdc().layout()
    assert sorted(layout.pins) == sorted(name for name, _ in CmpAdc.ports)
    tops = {pin.y2 for pin in layout.pins.values()}
    assert tops == {layout.extent.y2}
    xs = sorted((pin.x1 + pin.x2) // 2 for pin in layout.pins.values())
    assert all(b - a >= PIN_SLOT for a, b in zip(xs, xs[1:]))
    labels = [line.split() for line in layout.script().splitlines() if line.strip().startswith("label ")]
    assert {words[-1] for words in labels} == {"metal4"}


def test_without_pins_the_ports_stay_on_their_tracks(kit):
    p = [[rows.unit("MP", "p", "out", "in", "vctl", "vctl", 1, 0.5)]]
    n = [[rows.unit("MN", "n", "out", "in", "gnd", "gnd", 1, 0.5)]]
    plain = rows.draw_block("tiny", kit, ("out",), p, n)
    pinned = rows.draw_block("tiny", kit, ("out",), p, n, pins=True)
    assert "c metal3" in plain.script() and "c metal4" not in plain.script()
    assert pinned.pins["out"].y2 == pinned.extent.y2


def spans_and_tracks(*spans):
    return list(spans), {net: 0 for net, _, _ in spans}


def test_pin_slot_along_the_span_when_free():
    spans, tracks = spans_and_tracks(("a", 10000, 20000))
    track = Rect(10000 - rows.TRACK_END, 0, 20000 + rows.TRACK_END, 400)
    assert rows.pin_slot("a", track, [], spans, tracks, 0, 40000) == 15000


@pytest.mark.parametrize("taken, expected", [([15000], 14300), ([15000, 14300], 15700)])
def test_pin_slot_nearest_on_either_side(taken, expected):
    spans, tracks = spans_and_tracks(("a", 10000, 20000))
    track = Rect(10000 - rows.TRACK_END, 0, 20000 + rows.TRACK_END, 400)
    assert rows.pin_slot("a", track, taken, spans, tracks, 0, 40000) == expected


@pytest.mark.parametrize("left", [True, False])
def test_pin_slot_runs_the_track_on_past_a_blocked_span(left):
    # a short span whose only place is taken: the pin goes to the free side, away from the other net
    spans, tracks = spans_and_tracks(("a", 10000, 10300), ("b", 7000, 9000) if left else ("b", 11300, 13300))
    track = Rect(10000 - rows.TRACK_END, 0, 10300 + rows.TRACK_END, 400)
    x = rows.pin_slot("a", track, [10000, 10300, 10200, 10100], spans, tracks, 0, 40000)
    assert x is not None and (x > 10300 if left else x < 10000)


def test_pin_slot_refuses_where_the_track_cannot_run_on():
    spans, tracks = spans_and_tracks(("a", 10000, 10300), ("b", 8000, 9200), ("c", 11100, 12000))
    track = Rect(10000 - rows.TRACK_END, 0, 10300 + rows.TRACK_END, 400)
    assert rows.pin_slot("a", track, [10000, 10100, 10200, 10300], spans, tracks, 0, 40000) is None


def test_pin_slot_ignores_spans_on_other_tracks():
    spans = [("a", 10000, 10300), ("b", 10600, 12000)]
    tracks = {"a": 0, "b": 1}
    track = Rect(10000 - rows.TRACK_END, 0, 10300 + rows.TRACK_END, 400)
    assert rows.pin_slot("a", track, [10000, 10100, 10200, 10300], spans, tracks, 0, 40000) is not None


# the pin's net or its neighbour isolated: the track must not run on beside the other
@pytest.mark.parametrize("isolated, left", [(set(), False), ({"b"}, True), ({"a"}, True)])
def test_pin_slot_keeps_clear_of_an_isolated_neighbour(isolated, left):
    spans = [("a", 10000, 10300), ("b", 11200, 12000)]
    tracks = {"a": 0, "b": 1}
    track = Rect(10000 - rows.TRACK_END, 0, 10300 + rows.TRACK_END, 400)
    x = rows.pin_slot("a", track, [9000, 10000, 10100, 10200, 10300], spans, tracks, 0, 40000, isolated)
    assert x is not None and (x < 10000 if left else x > 10300)


@pytest.mark.parametrize("isolated", [{"b", "c"}, {"a"}])
def test_pin_slot_refuses_between_isolated_neighbours(isolated):
    spans = [("a", 10000, 10300), ("b", 8000, 9200), ("c", 11100, 12000)]
    tracks = {"a": 1, "b": 0, "c": 2}
    track = Rect(10000 - rows.TRACK_END, 0, 10300 + rows.TRACK_END, 400)
    assert rows.pin_slot("a", track, [10000, 10100, 10200, 10300], spans, tracks, 0, 40000, isolated) is None


def test_pin_slot_ignores_an_isolated_net_two_tracks_away():
    spans = [("a", 10000, 10300), ("b", 11200, 12000)]
    tracks = {"a": 0, "b": 2}
    track = Rect(10000 - rows.TRACK_END, 0, 10300 + rows.TRACK_END, 400)
    x = rows.pin_slot("a", track, [9000, 10000, 10100, 10200, 10300], spans, tracks, 0, 40000, {"b"})
    assert x is not None and x > 10300


# the run-on track's end against an isolated neighbour's span: at the track space, then one grid step closer
@pytest.mark.parametrize("step, allowed", [(0, True), (5, False)])
def test_pin_slot_at_the_space_to_an_isolated_neighbour(step, allowed):
    slot = 11050                # the first slot PIN_SLOT clear of the taken ones, right of the span
    start = slot + 2 * rows.TRACK_END + rows.TRACK_SPACE - step
    spans = [("a", 10000, 10300), ("b", start, start + 2000)]
    tracks = {"a": 0, "b": 1}
    track = Rect(10000 - rows.TRACK_END, 0, 10300 + rows.TRACK_END, 400)
    x = rows.pin_slot("a", track, [10000, 10100, 10200, 10300], spans, tracks, 10300, slot + 100, {"b"})
    assert (x == slot) if allowed else (x is None)


# THE CHANNEL'S MIDDLE, where the last tracks of its two halves face each other
def halves(upper_start, upper_index=1, lower_index=0):
    upper = ([("u", upper_start, upper_start + 2000), ("w", 0, 500)], {"u": upper_index, "w": 1 - upper_index}, 2)
    lower = ([("l", 10000, 12000)], {"l": lower_index}, 1)
    return upper, lower


@pytest.mark.parametrize("isolated", [{"u"}, {"l"}])
def test_facing_spans_with_an_isolated_net(isolated):
    assert rows.facing(*halves(11000), isolated)


def test_facing_spans_without_isolation_are_allowed():
    assert not rows.facing(*halves(11000), set())


def test_facing_ignores_a_track_that_is_not_the_last():
    assert not rows.facing(*halves(11000, upper_index=0), {"u"})


# the upper span beyond the lower one's end: at the track space, then one grid step closer
@pytest.mark.parametrize("step, apart", [(0, True), (5, False)])
def test_facing_at_the_track_space(step, apart):
    start = 12000 + 2 * rows.TRACK_END + rows.TRACK_SPACE - step
    assert rows.facing(*halves(start), {"l"}) is not apart


# A RESISTOR OF ONE SEGMENT

def test_single_segment_resistor_ends_rise_apart():
    sketch = rows.Sketch()
    part = rows.SeriesResistor("RF", "p", "n", 1410, 2000, 1)
    extent, ends = rows.draw_resistor(sketch, part, 0, 0)
    (bottom, top) = ends
    assert abs(bottom.centre[0] - top.centre[0]) >= rows.METAL4_SLOT
    assert extent.contains(bottom) and extent.contains(top)


def test_even_segment_resistor_ends_stay_on_their_segments():
    sketch = rows.Sketch()
    part = rows.SeriesResistor("R1", "p", "n", 350, 25000, 8)
    _, ends = rows.draw_resistor(sketch, part, 0, 0)
    pitch = part.width + rows.SEGMENT_GAP
    assert [end.centre[0] for end in ends] == [0, 7 * pitch]


# SWITCH TERMINALS ON METAL3

@pytest.mark.parametrize("kind, w, finger", [("p", 280, 20), ("n", 130, 13)])
def test_switch_terminals_on_metal3_clear_of_each_other(kind, w, finger):
    switch = PowerSwitch(kind, w, finger, 0.5, upper=True)
    layout = switch.layout()
    assert switch.name.endswith("_m3")
    drain, source, gates = switch.terminals["d"], switch.terminals["s"], switch.terminals["g"]
    assert len(gates) == 4
    for gate in gates:
        for bar in (drain, source):
            apart = max(gate.x1 - bar.x2, bar.x1 - gate.x2, gate.y1 - bar.y2, bar.y1 - gate.y2)
            assert apart >= METAL3_SPACE
    inner = switch.rings[0].inner
    assert all(inner.contains(gate) for gate in gates)
    assert layout.extent.contains(switch.rings[-1].outer)
    assert STACK_SPACE >= METAL3_SPACE


def test_switch_without_upper_is_drawn_as_before():
    plain = PowerSwitch("n", 200, 20, 0.5)
    assert plain.name == "sw_n_w200_fw20_l0p5"
    assert "metal3" not in plain.layout().script()


@pytest.mark.parametrize("upper", [1, "yes", None])
def test_switch_upper_must_be_a_truth_value(upper):
    with pytest.raises(ValueError, match="upper must be True or False"):
        PowerSwitch("n", 200, 20, 0.5, upper=upper)


# THE TOP CELL

@pytest.fixture(scope="module")
def top():
    cell = rectifier_layout.TopCell(Rectifier())
    cell.draw()
    return cell


def test_top_cell_labels_every_port_and_the_probed_nets(top):
    found = [line.split() for line in top.layout.script().splitlines() if line.strip().startswith("label ")]
    names = [words[1] for words in found]
    assert sorted(top.layout.ports) == sorted(name for name, _ in Rectifier.ports)
    assert {"gpa", "gpb", "vcf"} <= set(names)


def test_every_bus_joins_its_parts(top):
    joined = {net: len(top.pins.get(net, [])) + sum(riser.net == net for riser in top.risers) for net, _ in
              rectifier_layout.BUSES}
    assert joined["vctl"] == 1                # the port, the filter resistor's end
    assert all(count >= 2 for net, count in joined.items() if net != "vctl")
    assert joined["gnd"] >= 9 and joined["vout"] >= 5


def test_buses_lie_apart(top):
    ys = sorted(top.bus_y.values())
    assert all(b[0] - a[1] >= rectifier_layout.BUS_SPACE for a, b in zip(ys, ys[1:]))


def test_risers_lie_apart(top):
    spans = sorted((riser.x - riser.half, riser.x + riser.half) for riser in top.risers)
    assert all(b[0] - a[1] >= METAL4_SPACE for a, b in zip(spans, spans[1:]))


def test_pins_reach_no_higher_than_the_band(top):
    band_top = max(y2 for _, y2 in top.bus_y.values()) + rectifier_layout.BAND_MARGIN
    assert all(rect.y2 <= band_top for _, rect in top.metal4)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """GDS of the top cell as drawn, and of a copy whose low-side pair lost its ring."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    root = tmp_path_factory.mktemp("top")
    good = magic.run(Rectifier().layout(), root / "good", root / "runs")

    draw_ring = rectifier_layout.draw_ring

    def scratch_ring(layout, tap, inner, width):
        return draw_ring(Layout("scratch", layout.kit), tap, inner, width)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(rectifier_layout, "draw_ring", scratch_ring)
        layout = Rectifier().layout()
    bare = magic.run(layout, root / "bare", root / "runs")
    return good, bare


def test_top_cell_holds_its_marked_cells_each_in_its_rings(drawn, capsys):
    good, _ = drawn
    layout = db.Layout()
    layout.read(str(good))
    assert [cell.name for cell in layout.top_cells()] == ["rectifier"]
    assert rings.main([str(good)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in out] == ["cmp_edge:", "sw_n_pair_w130_fw13_l0p5:", "sw_p_w280_fw20_l0p5_m3:"]


def test_top_cell_without_the_pair_ring_fails(drawn, capsys):
    _, bare = drawn
    assert rings.main([str(bare)]) == 1
    out = capsys.readouterr().out
    assert "FAIL sw_n_pair_w130_fw13_l0p5: NMOS: no closed substrate ring" in out
    assert "PASS cmp_edge" in out and "PASS sw_p_w280" in out


def test_power_ports_lie_at_the_switches_and_signal_ports_along_their_bus(top):
    for net in ("ra", "rb", "vout", "gnd"):
        port = top.port_rect(net)
        xs = [x for riser in top.risers if riser.net == net for x in (riser.x - riser.half, riser.x + riser.half)]
        assert (port.x1, port.x2) == (min(xs), max(xs))
        assert top.bus[net].contains(port) and port.width < top.bus[net].width
    for net in ("vctl", "dis"):
        assert top.port_rect(net) == top.bus[net]
