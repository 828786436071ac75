import re

import pytest

from irilay import kit as kits
from irilay.primitives.mim import MimArray
from irilay.primitives.ring import GuardRing
from irilay.primitives.switch import PowerSwitch
from irilay.primitives.transistor import Transistor
from irilay.sweep import primitives

from tcl_geometry import is_closed_ring, painted, shapes


# BAD INPUT

@pytest.mark.parametrize("arguments, message", [
    (("n", 0.40, 0.5, 1), "minimum"),
    (("n", 0.84, 0.5, 2 * 1 + 1), "minimum"),
    (("p", 2, 0.45, 1), "minimum"),
    (("n", 2, 0.5, 0), "fingers"),
    (("n", 2, 0.5, 1.5), "whole number"),
    (("x", 2, 0.5, 1), "device type"),
    (("n", 2.005, 0.5, 1), "drawing step"),
    (("n", "2", 0.5, 1), "number"),
])
def test_transistor_refuses(arguments, message):
    with pytest.raises(ValueError, match=message):
        Transistor(*arguments)


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan")])
@pytest.mark.parametrize("make", [
    lambda v: Transistor("n", v, 0.5, 1),
    lambda v: Transistor("n", 2, v, 1),
    lambda v: PowerSwitch("p", 200, 20, 0.5, strap=v),
    lambda v: GuardRing("substrate", v, 3),
    lambda v: MimArray(v, 10, 1, 1),
])
def test_a_width_that_is_not_finite_is_refused(make, value):
    with pytest.raises(ValueError, match="not a finite number"):
        make(value)


def test_transistor_refuses_unknown_kit():
    with pytest.raises(kits.KitError, match="nokit"):
        Transistor("n", 2, 0.5, 1, kit="nokit")


@pytest.mark.parametrize("arguments, message", [
    (("n", 200, 30, 0.5), "does not divide"),
    (("p", 200, 0.4, 0.5), "minimum"),
    (("n", 0.3, 0.42, 0.5), "minimum"),
    (("n", 200, 20, 0.4), "minimum"),
    (("q", 200, 20, 0.5), "device type"),
])
def test_switch_refuses(arguments, message):
    with pytest.raises(ValueError, match=message):
        PowerSwitch(*arguments)


@pytest.mark.parametrize("arguments, message", [
    (("psub", 3, 3), "ring kind"),
    (("substrate", 0.3, 3), "minimum"),
    (("substrate", 0.44, 3, 0.29), "no contact"),
    (("nwell", 3, 0.40, 0.33), "no contact"),
    (("nwell", 3, 3, 0.28), "minimum"),
    (("nwell", 3, 3, 0.415), "step"),
])
def test_ring_refuses(arguments, message):
    with pytest.raises(ValueError, match=message):
        GuardRing(*arguments)


def test_refusal_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError):
        PowerSwitch("n", 200, 30, 0.5)
    assert list(tmp_path.iterdir()) == []


# GEOMETRY OF THE TCL

def test_finger_count_reaches_the_generator():
    script = PowerSwitch("n", 200, 20, 0.5).layout().script()
    assert re.search(r"gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 .*\bnf 10\b", script)
    assert re.search(r"\bw 20\b", script)


@pytest.mark.parametrize("kind, fingers", [("n", 1), ("n", 4), ("p", 5), ("p", 12)])
def test_every_finger_is_strapped(kind, fingers):
    cell = Transistor(kind, 2.0 * fingers, 0.5, fingers)
    script = cell.layout().script()
    vias = painted(script, "via1")
    assert len(vias) == fingers + 1
    drain_bar = next(r for op, layer, r, text in shapes(script) if op == "label" and text == "d")
    source_bar = next(r for op, layer, r, text in shapes(script) if op == "label" and text == "s")
    metal2 = painted(script, "metal2")
    for index, via in enumerate(vias):
        bar = drain_bar if index % 2 else source_bar
        reaching = [r for r in metal2 if r[0] <= via[0] and r[2] >= via[2] and r[1] <= via[1] and r[3] >= via[3]
                    and (r[3] >= bar[1] if bar is drain_bar else r[1] <= bar[3])]
        assert reaching, f"stripe {index} does not reach its bar"


@pytest.mark.parametrize("cell", primitives(), ids=lambda cell: cell.name)
def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    labels = [(layer, text) for op, layer, _, text in shapes(cell.layout().script()) if op == "label"]
    assert sorted(text for _, text in labels) == sorted(cell.ports)
    assert all(layer in ("metal1", "metal2", "metal3", "metal4") for layer, _ in labels)


# a MIM array lies on metal 3 and 4 only, and draws no tap ring
@pytest.mark.parametrize("cell", [cell for cell in primitives() if not isinstance(cell, MimArray)],
                         ids=lambda cell: cell.name)
def test_rings_are_closed(cell):
    script = cell.layout().script()
    for tap in ("mvpsubdiff", "mvnsubdiff"):
        rects = painted(script, tap)
        assert len(rects) % 4 == 0
        for start in range(0, len(rects), 4):
            assert is_closed_ring(rects[start:start + 4]), f"{tap} ring {start // 4} is open"
    metal = [r for r in painted(script, "metal1") if r[2] - r[0] == 230 or r[3] - r[1] == 230]
    assert metal


def test_ring_check_of_the_test_sees_a_gap():
    ring = painted(GuardRing("substrate", 6, 3).layout().script(), "mvpsubdiff")
    assert is_closed_ring(ring)
    bottom = ring[0]
    assert not is_closed_ring([(bottom[0] + 5, bottom[1], bottom[2], bottom[3])] + ring[1:])


def test_pmos_switch_has_two_rings():
    script = PowerSwitch("p", 300, 25, 0.5).layout().script()
    assert len(painted(script, "mvnsubdiff")) == 4
    assert len(painted(script, "mvpsubdiff")) == 4
    well = painted(script, "nwell")
    outer_tap = painted(script, "mvpsubdiff")
    assert all(not (t[0] >= w[0] and t[2] <= w[2] and t[1] >= w[1] and t[3] <= w[3])
               for t in outer_tap for w in well)


def test_sweep_names_are_unique_and_marked():
    names = [cell.name for cell in primitives()]
    assert len(names) == len(set(names))
    switches = [cell for cell in primitives() if isinstance(cell, PowerSwitch)]
    assert all(kits.marked(cell.name) == "power switch" for cell in switches)
    assert any(cell.kind == "n" and cell.w >= 200000 and cell.fingers >= 10 for cell in switches)
    assert any(cell.kind == "p" and cell.w >= 200000 and cell.fingers >= 10 for cell in switches)


# NAMES carry every drawing option

@pytest.mark.parametrize("first, second", [
    (PowerSwitch("p", 200, 20, 0.5), PowerSwitch("p", 200, 20, 0.5, strap=0.14)),
    (PowerSwitch("p", 200, 20, 0.5, strap=0.14), PowerSwitch("p", 200, 20, 0.5, strap=0.14, ring=0.29)),
    (PowerSwitch("n", 200, 20, 0.5, ring=0.61), PowerSwitch("n", 200, 20, 0.5, strap=1.5)),
    (Transistor("n", 20, 1.0, 4), Transistor("n", 20, 1.0, 4, strap=1.0)),
])
def test_cells_that_differ_only_in_an_option_get_two_names(first, second):
    assert first.name != second.name
    assert first.layout().script() != second.layout().script()


def test_default_options_keep_the_plain_name():
    assert PowerSwitch("p", 300, 25, 0.5, strap=1.0, ring=0.41).name == "sw_p_w300_fw25_l0p5"
    assert PowerSwitch("p", 300, 25, 0.5, strap=0.14).name == "sw_p_w300_fw25_l0p5_s0p14"


def test_build_refuses_two_different_cells_of_one_name(tmp_path):
    from irilay import build

    first = PowerSwitch("p", 200, 20, 0.5)
    second = PowerSwitch("p", 200, 20, 0.5, strap=0.14)
    second.name = first.name
    for cells in ([first, second], [second, first]):
        with pytest.raises(ValueError, match="two different cells"):
            build.build(cells, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_build_draws_one_cell_given_twice_once():
    from irilay import build

    cells = [PowerSwitch("n", 200, 20, 0.5), PowerSwitch("n", 200, 20, 0.5)]
    assert [cell.name for cell in build.distinct(cells)] == ["sw_n_w200_fw20_l0p5"]


def test_every_mos_line_carries_the_models_series_squares():
    symbols = {mos.symbol for mos in kits.load().devices.values()}
    lines = [device for cell in primitives() for device in cell.devices() if device.symbol in symbols]
    assert lines
    assert all(device.params.get("nrd") == device.params.get("nrs") == kits.SERIES_SQUARES for device in lines)
