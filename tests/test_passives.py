import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from irilay import kit as kits
from irilay import magic
from irilay.geometry import Rect
from irilay.magic import Layout
from irilay.measure import passive
from irilay.primitives import mim, resistor
from irilay.primitives.mim import MimArray
from irilay.primitives.resistor import Resistor

from tcl_geometry import is_closed_ring, painted, shapes

MIM_SWEEP = [MimArray(**point) for point in mim.SWEEP]
RES_SWEEP = [Resistor(**point) for point in resistor.SWEEP]
ROOT = Path(__file__).resolve().parents[1]
PLACED = re.compile(r"getcell \$gen child 0 0 parent (\S+)um (\S+)um")


def placements(script):
    return [(round(float(x) * 1000), round(float(y) * 1000)) for x, y in PLACED.findall(script)]


def labels(script):
    return {text: (layer, rect) for op, layer, rect, text in shapes(script) if op == "label"}


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def groups(rects):
    """Indices of rectangles joined by touching or overlapping, as a list of sets."""
    parent = list(range(len(rects)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if touches(rects[i], rects[j]):
                parent[root(i)] = root(j)
    found = {}
    for i in range(len(rects)):
        found.setdefault(root(i), set()).add(i)
    return list(found.values())


def box(rect):
    return (rect.x1, rect.y1, rect.x2, rect.y2)


# BAD INPUT

@pytest.mark.parametrize("arguments, message", [
    ((1.99, 2, 1, 1), "minimum"),
    ((2, 1.99, 1, 1), "minimum"),
    ((30.01, 2, 1, 1), "maximum"),
    ((2, 30.01, 1, 1), "maximum"),
    ((2, 2, 0, 1), "rows"),
    ((2, 2, 1, 0), "columns"),
    ((2, 2, 1.5, 1), "whole number"),
    ((2, 2, 1, 2.0), "whole number"),
    ((2, 2, True, 1), "whole number"),
    (("2", 2, 1, 1), "number"),
    ((2.005, 2, 1, 1), "drawing step"),
])
def test_mim_refuses(arguments, message):
    with pytest.raises(ValueError, match=message):
        MimArray(*arguments)


def test_mim_dummies_must_be_a_flag():
    with pytest.raises(ValueError, match="dummies"):
        MimArray(2, 2, 1, 1, dummies=1)


@pytest.mark.parametrize("arguments, message", [
    ((0.36, 1), "not one of the kit's"),
    ((0.7, 1), "not one of the kit's"),
    ((0.3500001, 1), "not one of the kit's"),
    (("0.35", 1), "number"),
    ((0.35, 0.5), "minimum"),
    ((5.73, 2.005), "drawing step"),
    ((0.35, 1, 0), "segments"),
    ((0.35, 1, 2.0), "whole number"),
])
def test_resistor_refuses(arguments, message):
    with pytest.raises(ValueError, match=message):
        Resistor(*arguments)


@pytest.mark.parametrize("make", [
    lambda: MimArray(2, 2, 1, 1, kit="nokit"),
    lambda: Resistor(0.35, 1, kit="nokit"),
])
def test_unknown_kit(make):
    with pytest.raises(kits.KitError, match="nokit"):
        make()


@pytest.mark.parametrize("make", [
    lambda: MimArray(1.99, 2, 1, 1),
    lambda: MimArray(2, 2, 0, 1),
    lambda: Resistor(0.36, 1),
    lambda: Resistor(0.35, 0.5),
])
def test_refusal_writes_nothing(make, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError):
        make()
    assert list(tmp_path.iterdir()) == []


def test_limits_themselves_are_accepted():
    assert MimArray(2, 30, 1, 1).name == "mim_w2_l30_r1c1"
    assert Resistor(0.35, 0.51).name == "res_w0p35_l0p51_s1"


# MIM GEOMETRY

@pytest.mark.parametrize("rows, columns, dummies, placed", [
    (1, 1, False, 1), (3, 2, False, 6), (2, 3, False, 6), (1, 1, True, 9), (3, 2, True, 20),
])
def test_mim_unit_count(rows, columns, dummies, placed):
    cell = MimArray(5, 4, rows, columns, dummies=dummies)
    script = cell.layout().script()
    assert len(placements(script)) == placed
    assert script.count("gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 4 nx 1 ny 1") == placed
    assert len(cell.devices()) == rows * columns


@pytest.mark.parametrize("rows, columns", [(1, 1), (3, 2), (2, 4)])
def test_mim_dummy_ring(rows, columns):
    cell = MimArray(10, 5, rows, columns, dummies=True)
    pitch_x, pitch_y = cell.pitch
    grid = {(x // pitch_x, y // pitch_y) for x, y in placements(cell.layout().script())}
    assert grid == {(i, j) for i in range(columns + 2) for j in range(rows + 2)}
    ring = [unit for unit in cell.units() if unit.dummy]
    assert len(ring) == 2 * (rows + columns) + 4
    assert all(unit.row in (0, rows + 1) or unit.column in (0, columns + 1) for unit in ring)


@pytest.mark.parametrize("cell", MIM_SWEEP, ids=lambda cell: cell.name)
def test_mim_plates_are_joined(cell):
    script = cell.layout().script()
    found = labels(script)
    units = cell.units()

    # top: every active plate reaches the labelled spine on metal4, and no dummy plate does
    plates = [box(cell.top_plate(unit)) for unit in units]
    metal4 = painted(script, "metal4")
    rects = plates + metal4 + [found["top"][1]]
    top_group = next(group for group in groups(rects) if len(rects) - 1 in group)
    for index, unit in enumerate(units):
        assert (index in top_group) != unit.dummy, f"unit {unit} joined wrongly to the top plate"

    # dummies: the plate meets the unit's own bottom-plate strip
    strips = [box(cell.strip(unit)) for unit in units]
    for index, unit in enumerate(units):
        joined = any(group for group in groups([plates[index], strips[index]] + metal4) if {0, 1} <= group)
        assert joined == unit.dummy

    # bottom: every unit's metal3 reaches the labelled bar
    sheets = [box(cell.metal3(unit)) for unit in units]
    rects = sheets + painted(script, "metal3") + [found["bottom"][1]]
    bottom_group = next(group for group in groups(rects) if len(rects) - 1 in group)
    assert set(range(len(units))) <= bottom_group


@pytest.mark.parametrize("cell", MIM_SWEEP + RES_SWEEP, ids=lambda cell: cell.name)
def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    script = cell.layout().script()
    found = labels(script)
    assert sorted(found) == sorted(cell.ports)
    for name, (layer, rect) in found.items():
        assert re.fullmatch(r"metal[1-5]", layer)
        assert rect in painted(script, layer), f"port {name} is not on metal painted in the top cell"


def test_mim_ports_put_the_top_plate_first():
    assert MimArray.ports == ("top", "bottom")
    device = MimArray(2, 2, 1, 1).devices()[0]
    assert device.nets == {"c0": "top", "c1": "bottom"}


def test_mim_devices_are_repeated_units():
    devices = MimArray(10, 5, 3, 2, dummies=True).devices()
    assert len(devices) == 6
    assert len({device.ref for device in devices}) == 6
    for device in devices:
        assert device.symbol == "sky130_fd_pr/cap_mim_m3_1.sym"
        assert device.params == {"model": "cap_mim_m3_1", "W": "10", "L": "5", "MF": "1"}


# RESISTOR GEOMETRY

def test_resistor_generator_and_symbol_names():
    assert resistor.generator(350) == "sky130::sky130_fd_pr__res_xhigh_po_0p35"
    assert resistor.symbol(5730) == "sky130_fd_pr/res_xhigh_po_5p73.sym"


@pytest.mark.parametrize("segments", [1, 2, 3, 6])
def test_resistor_segment_count(segments):
    cell = Resistor(0.69, 2, segments)
    script = cell.layout().script()
    assert len(placements(script)) == segments
    assert script.count("gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 w 0.690 l 2 ") == segments
    assert len(cell.devices()) == segments


@pytest.mark.parametrize("cell", RES_SWEEP + [Resistor(2.85, 1, 3), Resistor(0.35, 4, 2)],
                         ids=lambda cell: cell.name)
def test_resistor_segments_run_in_series(cell):
    script = cell.layout().script()
    found = labels(script)
    ends = [box(pad) for index in range(cell.segments) for pad in cell.pads(index)]
    metal1 = [rect for rect in painted(script, "metal1")]
    nets = []
    for group in groups(ends + metal1):
        touched = sorted(index for index in group if index < len(ends))
        if touched:
            nets.append(touched)

    # a chain: p alone on one end, n alone on the other, each join two ends of neighbouring segments
    singles = [net[0] for net in nets if len(net) == 1]
    pairs = [net for net in nets if len(net) == 2]
    assert len(nets) == cell.segments + 1
    assert len(singles) == 2 and len(pairs) == cell.segments - 1
    assert all(b // 2 == a // 2 + 1 for a, b in pairs)
    assert touches(found["p"][1], ends[singles[0]])
    assert touches(found["n"][1], ends[singles[1]])


def test_resistor_series_check_of_the_test_sees_a_short():
    cell = Resistor(0.69, 2, 3)
    pads = [box(pad) for index in range(3) for pad in cell.pads(index)]
    shorted = pads + [(pads[0][0], pads[0][1], pads[5][2], pads[0][3])]
    assert any(len([i for i in group if i < 6]) > 2 for group in groups(shorted))


@pytest.mark.parametrize("cell", RES_SWEEP, ids=lambda cell: cell.name)
def test_resistor_ring_is_closed_around_the_segments(cell):
    script = cell.layout().script()
    tap = painted(script, "mvpsubdiff")
    assert len(tap) == 4 and is_closed_ring(tap)
    inner = cell.extent().grow(resistor.RING_GAP)
    assert min(r[0] for r in tap) < inner.x1 and max(r[2] for r in tap) > inner.x2
    assert labels(script)["b"][0] == "metal1"


def test_resistor_devices_form_a_chain():
    devices = Resistor(1.41, 10, 4).devices()
    assert [(d.nets["P"], d.nets["M"]) for d in devices] == [("p", "j1"), ("j1", "j2"), ("j2", "j3"), ("j3", "n")]
    assert all(d.nets["B"] == "b" and d.params["L"] == "10" and d.params["mult"] == "1" for d in devices)
    assert all(d.params["model"] == "res_xhigh_po_1p41" for d in devices)


# GENERATOR GEOMETRY that the drawing assumes, read back from Magic's own cells

def mag_rects(path):
    layers, layer = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line.strip("<> ")
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(word) * 5 for word in line.split()[1:])
            layers.setdefault(layer, []).append((x1, y1, x2, y2))
    return layers


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def generated(tmp_path, name, generator, **parameters):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    layout = Layout(name, kits.load())
    layout.device("u0", generator, 0, 0, **parameters)
    magic.run(layout, tmp_path / "gds", tmp_path / "runs")
    cells = [path for path in (tmp_path / "gds" / "mag" / name).glob("*.mag") if path.stem != name]
    assert len(cells) == 1
    return mag_rects(cells[0])


@pytest.mark.parametrize("w, l", [(2, 2), (7.5, 2.3)])
def test_mim_generator_geometry(tmp_path, w, l):
    cell = MimArray(w, l, 1, 1)
    unit = cell.units()[0]
    layers = generated(tmp_path, "mimunit", mim.GENERATOR, w=f"{w:g}", l=f"{l:g}", nx=1, ny=1, dummy=0,
                       square=0, bconnect=0, tconnect=0)
    assert bbox(layers["metal3"]) == box(cell.metal3(unit))
    assert bbox(layers["mimcapcontact"]) == box(cell.top_plate(unit).grow(-5))
    strip = box(cell.strip(unit))
    assert bbox([r for r in layers["metal4"] if r[0] >= strip[0]]) == strip


@pytest.mark.parametrize("width, length", [(0.35, 0.51), (2.85, 3.3)])
def test_resistor_generator_geometry(tmp_path, width, length):
    cell = Resistor(width, length)
    layers = generated(tmp_path, "resunit", resistor.generator(cell.width), w=f"{width:.3f}", l=f"{length:g}",
                       m=1, nx=1, guard=0)
    assert bbox(layers["xpolycontact"]) == box(cell.extent())
    vias = sorted(layers["viali"], key=lambda r: r[1])
    assert [box(Rect(*via).grow(30)) for via in vias] == [box(pad) for pad in cell.pads(0)]


# POST SCRIPT: HAND FIGURES

def test_kit_figures_match_the_kit():
    root = kits.load().root / "libs.tech" / "combined" / "continuous"
    for part in ("nom", "high", "low"):
        cap = (root / f"parameters_cap_{part}.spice").read_text()
        base, step = re.search(r"sw_cap_mim_ca = \{(\S+)\+corner_factor\*(\S+?)\}", cap).groups()
        assert passive.CAP_AREA_FF_UM2[part] == pytest.approx((float(base) + float(step)) * 1e15, abs=0.005)
        res = (root / f"parameters_res_{part}.spice").read_text()
        base, step = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+)\+corner_factor\*(\S+?)\}", res).groups()
        assert passive.SHEET_OHM[part] == pytest.approx(float(base) + float(step))
        base, step = re.search(r"sw_poly_head_res = \{(\S+)\+corner_factor\*(\S+?)\}", res).groups()
        assert passive.HEAD_FACTOR[part] == pytest.approx(float(base) + float(step))
    model = (root / "models_resistors.spice").read_text()
    assert "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}" in model
    defaults = (kits.load().root / "libs.tech" / "magic" / "sky130A.tcl").read_text()
    block = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{(.*?)\n\}", defaults, re.S)[1]
    assert re.search(r"\bcperi 0\.19\b", block) and re.search(r"\bcarea 2\.00\b", block)


def test_hand_figures_of_the_bench_cells():
    assert passive.hand_cap_ff("tt", 20, 20, 16) == pytest.approx(16 * (800 + 0.19 * 80))
    assert passive.hand_cap_ff("ss_cold", 20, 20, 16) == pytest.approx(16 * (2.23 * 400 + 15.2))
    assert passive.hand_cap_ff("ff_hot", 20, 20, 16) == pytest.approx(16 * (1.78 * 400 + 15.2))
    head = 188.2 / (1.41 + 1.41)
    assert passive.hand_res_ohm("tt", 1.41, 10, 4) == pytest.approx(4 * (2000 * 10 / 1.41 + 2 * head))
    assert passive.hand_res_ohm("ff_hot", 1.41, 10, 4) == pytest.approx(4 * (1700 * 10 / 1.41 + 1.75 * head))


@pytest.mark.parametrize("target, inside", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)])
def test_error_near_limit(target, inside):
    expected = passive.hand_cap_ff("tt", 20, 20, 16)
    error = passive.error_pct(expected * (1 + target / 100), expected)
    assert error == pytest.approx(target, abs=1e-9)
    assert (abs(error) < 10) == inside


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_is_far_outside(factor):
    expected = passive.hand_res_ohm("tt", 1.41, 10, 4)
    assert abs(passive.error_pct(expected * factor, expected)) >= 50


@pytest.mark.parametrize("cell, parsed", [
    ("mim_w20_l20_r4c4_d", ("mim", 20.0, 20.0, 16)),
    ("mim_w10_l5_r3c2", ("mim", 10.0, 5.0, 6)),
    ("mim_w7p5_l2p3_r1c2", ("mim", 7.5, 2.3, 2)),
    ("res_w1p41_l10_s4", ("res", 1.41, 10.0, 4)),
    ("res_w0p35_l0p51_s1", ("res", 0.35, 0.51, 1)),
])
def test_parse_cell(cell, parsed):
    assert passive.parse_cell(cell) == parsed


@pytest.mark.parametrize("cell", ["mim_w20_l20_4x4", "res_w1p41_l10", "mim_w0_l5_r1c1", "res_w1p41_l10_s0",
                                  "sw_n_w200_fw20_l0p5", ""])
def test_parse_cell_refuses(cell):
    with pytest.raises(passive.PassiveError):
        passive.parse_cell(cell)


@pytest.mark.parametrize("cell", MIM_SWEEP + RES_SWEEP, ids=lambda cell: cell.name)
def test_every_sweep_name_parses_back(cell):
    if isinstance(cell, MimArray):
        drawn = ("mim", cell.unit_w / 1000, cell.unit_l / 1000, cell.rows * cell.columns)
    else:
        drawn = ("res", cell.width / 1000, cell.length / 1000, cell.segments)
    assert passive.parse_cell(cell.name) == pytest.approx(drawn)


# POST SCRIPT: RUNS

CELL_CAP = "mim_w20_l20_r4c4_d"
CELL_RES = "res_w1p41_l10_s4"


def post(tmp_path, monkeypatch, log=None, corner="tt", temp="27", cell=CELL_CAP, unset=()):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    if log is not None:
        (run_dir / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    for name in unset:
        monkeypatch.delenv(name)
    return passive.main(["--cell", cell])


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def test_post_prints_cap_figures(tmp_path, monkeypatch, capsys):
    log = "Doing analysis at TEMP = 27\ncap_ff = 1.3647634300e+04\n"
    assert post(tmp_path, monkeypatch, log) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["cap_hand_ff"] == pytest.approx(13043.2)
    assert printed["cap_error_pct"] == pytest.approx(4.634, abs=1e-3)


def test_post_prints_res_figures(tmp_path, monkeypatch, capsys):
    log = "res_ohm = 6.8139035872e+04\nres_ohm = 6.8139035872e+04\n"
    assert post(tmp_path, monkeypatch, log, corner="ss_cold", temp="-40", cell=CELL_RES) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["res_hand_ohm"] == pytest.approx(passive.hand_res_ohm("ss_cold", 1.41, 10, 4), rel=1e-5)
    assert printed["res_error_pct"] == pytest.approx(3.478, abs=1e-3)


@pytest.mark.parametrize("log, corner, temp, cell, unset, message", [
    (None, "tt", "27", CELL_CAP, (), "run.log is missing"),
    ("Note: nothing here\n", "tt", "27", CELL_CAP, (), "no 'cap_ff = X' line"),
    ("res_ohm = 5e4\n", "tt", "27", CELL_CAP, (), "no 'cap_ff = X' line"),
    ("cap_ff = 13000\n", "tt", "27", CELL_RES, (), "no 'res_ohm = X' line"),
    ("cap_ff = 13000\ncap_ff = 13100\n", "tt", "27", CELL_CAP, (), "differing cap_ff lines"),
    ("cap_ff = 13100\ncap_ff = 13000\n", "tt", "27", CELL_CAP, (), "differing cap_ff lines"),
    ("cap_ff = 1.3e+O4\n", "tt", "27", CELL_CAP, (), "is not a number"),
    ("cap_ff = nan\n", "tt", "27", CELL_CAP, (), "not a finite number"),
    ("res_ohm = 0\n", "tt", "27", CELL_RES, (), "is not positive"),
    ("res_ohm = -5e4\n", "tt", "27", CELL_RES, (), "is not positive"),
    ("cap_ff = 13000\n", "nokit_corner", "27", CELL_CAP, (), "unknown corner 'nokit_corner'"),
    ("cap_ff = 13000\n", "tt", "-40", CELL_CAP, (), "runs at -40 C"),
    ("cap_ff = 13000\n", "ff_hot", "27", CELL_CAP, (), "runs at 27 C"),
    ("cap_ff = 13000\n", "tt", "warm", CELL_CAP, (), "SIGNOFF_TEMP = 'warm' is not a number"),
    ("cap_ff = 13000\n", "tt", "27", CELL_CAP, ("SIGNOFF_TEMP",), "SIGNOFF_TEMP is not set"),
    ("cap_ff = 13000\n", "tt", "27", CELL_CAP, ("SIGNOFF_CORNER",), "SIGNOFF_CORNER is not set"),
    ("cap_ff = 13000\n", "tt", "27", CELL_CAP, ("SIGNOFF_DIR",), "SIGNOFF_DIR is not set"),
    ("cap_ff = 13000\n", "tt", "27", "mim_w20_l20", (), "cannot read"),
])
def test_post_failures(tmp_path, monkeypatch, capsys, log, corner, temp, cell, unset, message):
    assert post(tmp_path, monkeypatch, log, corner, temp, cell, unset) != 0
    assert message in capsys.readouterr().err


def test_module_exits_nonzero(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "PATH": ""}
    result = subprocess.run([sys.executable, "-m", "irilay.measure.passive", "--cell", CELL_CAP],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "run.log is missing" in result.stderr


# BENCH DECKS

@pytest.mark.parametrize("deck, cell", [
    ("benches/primitives/cap_mim_w20_l20_r4c4_d.sp", MimArray(20, 20, 4, 4, dummies=True)),
    ("benches/primitives/res_res_w1p41_l10_s4.sp", Resistor(1.41, 10, 4)),
])
def test_bench_decks_instantiate_their_cell(deck, cell):
    text = (ROOT / deck).read_text()
    instance = next(line.split() for line in text.splitlines() if line.startswith("X1 "))
    assert instance[-1] == cell.name
    assert instance[1:-1] == list(cell.ports)
    assert cell.name in [point.name for point in MIM_SWEEP + RES_SWEEP]
