import pytest
import klayout.db as db

from irilay.checks import rings
from irilay.checks.rings import DIFF, LICON, MCON, MET1, NSDM, NWELL, PSDM, TAP

STEP = 5                     # the kit's grid, in nm at a 1 nm database unit
LIMIT = round(rings.MAX_DISTANCE_UM * 1000)
WIDTH = 410


def frame(inner, width):
    outer = inner.enlarged(width, width)
    return db.Region(outer) - db.Region(inner)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def cell(self, name):
        cell = self.layout.create_cell(name)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        return cell

    def paint(self, cell, layer, shapes):
        index = self.layout.layer(*layer)
        if isinstance(shapes, db.Box):
            shapes = db.Region(shapes)
        cell.shapes(index).insert(shapes)

    def device(self, cell, kind, box):
        self.paint(cell, DIFF, box)
        self.paint(cell, NSDM if kind == "n" else PSDM, box)
        if kind == "p":
            self.paint(cell, NWELL, box.enlarged(330, 330))

    def ring(self, cell, implant, inner, gap=None, cuts=True, metal=True, well=False):
        taps = frame(inner, WIDTH)
        if gap is not None:
            taps -= db.Region(gap)
        self.paint(cell, TAP, taps)
        self.paint(cell, implant, taps)
        if well:
            self.paint(cell, NWELL, inner.enlarged(WIDTH + 330, WIDTH + 330))
        centre = inner.enlarged(120, 120)
        stripes = frame(centre, 170)
        if cuts:
            self.paint(cell, LICON, stripes)
            self.paint(cell, MCON, stripes)
        if metal:
            self.paint(cell, MET1, frame(inner.enlarged(90, 90), 230) - (db.Region(gap) if gap else db.Region()))

    def write(self, tmp_path, name="test.gds"):
        path = tmp_path / name
        self.layout.write(str(path))
        return path


DEVICE = db.Box(0, 0, 4000, 2000)


def nmos_switch(drawing, name="sw_n_test", distance=(500, 500, 500, 500), **ring):
    cell = drawing.cell(name)
    drawing.device(cell, "n", DEVICE)
    left, bottom, right, top = distance
    inner = db.Box(DEVICE.left - left, DEVICE.bottom - bottom, DEVICE.right + right, DEVICE.top + top)
    drawing.ring(cell, PSDM, inner, **ring)
    return cell


SIDES = ["left", "right", "bottom", "top"]
RING = DEVICE.enlarged(500, 500)                           # inner edge of the ring round DEVICE
OUTER_RING = RING.enlarged(WIDTH + 800, WIDTH + 800)       # inner edge of a PMOS's outer ring


def pmos_switch(drawing, name="sw_p_test", outer=True, well=None):
    """PMOS in its n-well ring, drawn over `well` when given instead of the ring's own n-well."""
    cell = drawing.cell(name)
    drawing.device(cell, "p", DEVICE)
    drawing.ring(cell, NSDM, RING, well=well is None)
    if well is not None:
        drawing.paint(cell, NWELL, well)
    if outer:
        drawing.ring(cell, PSDM, OUTER_RING)
    return cell


def reach(outer, side, depth):
    """A 1 um stretch of `side` of the box `outer`, from 1 um outside it to `depth` inside it."""
    middle = outer.center()
    if side == "left":
        return db.Box(outer.left - 1000, middle.y - 500, outer.left + depth, middle.y + 500)
    if side == "right":
        return db.Box(outer.right - depth, middle.y - 500, outer.right + 1000, middle.y + 500)
    if side == "bottom":
        return db.Box(middle.x - 500, outer.bottom - 1000, middle.x + 500, outer.bottom + depth)
    return db.Box(middle.x - 500, outer.top - depth, middle.x + 500, outer.top + 1000)


def pulled_in(outer, side, depth):
    """The box `outer` with `side` moved `depth` inwards, or outwards for a negative depth."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    if side == "left":
        left += depth
    elif side == "right":
        right -= depth
    elif side == "bottom":
        bottom += depth
    else:
        top -= depth
    return db.Box(left, bottom, right, top)


def findings(path, top="top"):
    return {finding.cell: finding for finding in rings.check(path, top)}


# PASSING RINGS

def test_complete_nmos_ring_passes(tmp_path):
    drawing = Drawing()
    nmos_switch(drawing)
    assert findings(drawing.write(tmp_path))["sw_n_test"].passed


def test_complete_pmos_rings_pass(tmp_path):
    drawing = Drawing()
    pmos_switch(drawing)
    assert findings(drawing.write(tmp_path))["sw_p_test"].passed


def test_ring_at_the_distance_limit_passes(tmp_path):
    drawing = Drawing()
    nmos_switch(drawing, distance=(500, LIMIT, 500, 500))
    assert findings(drawing.write(tmp_path))["sw_n_test"].passed


# FAILING RINGS

def test_gap_of_one_grid_step_fails(tmp_path):
    drawing = Drawing()
    gap = db.Box(DEVICE.left + 1000, DEVICE.top + 500, DEVICE.left + 1000 + STEP, DEVICE.top + 500 + WIDTH)
    nmos_switch(drawing, gap=gap)
    finding = findings(drawing.write(tmp_path))["sw_n_test"]
    assert not finding.passed and "no closed substrate ring" in finding.text


@pytest.mark.parametrize("distance", [
    (LIMIT + STEP, 500, 500, 500),
    (500, 500, LIMIT + STEP, 500),
    (500, LIMIT + STEP, 500, 500),
    (500, 500, 500, LIMIT + STEP),
])
def test_one_step_past_the_distance_limit_fails_on_any_side(tmp_path, distance):
    drawing = Drawing()
    nmos_switch(drawing, distance=distance)
    finding = findings(drawing.write(tmp_path))["sw_n_test"]
    assert not finding.passed and "from the diffusion" in finding.text


def test_wrong_implant_fails(tmp_path):
    drawing = Drawing()
    cell = drawing.cell("sw_n_test")
    drawing.device(cell, "n", DEVICE)
    drawing.ring(cell, NSDM, RING)
    finding = findings(drawing.write(tmp_path))["sw_n_test"]
    assert not finding.passed and "substrate ring" in finding.text


def test_pmos_without_outer_substrate_ring_fails(tmp_path):
    drawing = Drawing()
    pmos_switch(drawing, outer=False)
    finding = findings(drawing.write(tmp_path))["sw_p_test"]
    assert not finding.passed and "outer ring" in finding.text


def test_ring_without_contacts_fails(tmp_path):
    drawing = Drawing()
    nmos_switch(drawing, cuts=False)
    finding = findings(drawing.write(tmp_path))["sw_n_test"]
    assert not finding.passed and "without licon" in finding.text and "without mcon" in finding.text


def test_ring_open_in_metal_fails(tmp_path):
    drawing = Drawing()
    cell = nmos_switch(drawing, metal=False)
    drawing.paint(cell, MET1, db.Box(DEVICE.left - 410, DEVICE.top + 590, DEVICE.right, DEVICE.top + 820))
    finding = findings(drawing.write(tmp_path))["sw_n_test"]
    assert not finding.passed and "metal 1" in finding.text


@pytest.mark.parametrize("side", SIDES)
def test_metal_plate_ending_on_the_ring_passes(tmp_path, side):
    drawing = Drawing()
    cell = nmos_switch(drawing)
    drawing.paint(cell, MET1, pulled_in(RING.enlarged(WIDTH + 1000, WIDTH + 1000), side, 1000 + STEP))
    assert findings(drawing.write(tmp_path))["sw_n_test"].passed


@pytest.mark.parametrize("order", [("sw_n_a", "sw_n_b"), ("sw_n_b", "sw_n_a")])
def test_two_cells_fail_on_the_unringed_one(tmp_path, order):
    drawing = Drawing()
    ringed, bare = order
    nmos_switch(drawing, name=ringed)
    cell = drawing.cell(bare)
    drawing.device(cell, "n", DEVICE)
    result = findings(drawing.write(tmp_path))
    assert result[ringed].passed
    assert not result[bare].passed


def test_marked_cell_without_diffusion_fails(tmp_path):
    drawing = Drawing()
    cell = drawing.cell("cmp_empty")
    drawing.ring(cell, PSDM, DEVICE)
    finding = findings(drawing.write(tmp_path))["cmp_empty"]
    assert not finding.passed and "no diffusion" in finding.text


# RINGS IN THE WRONG WELL

def test_nmos_ring_wholly_over_nwell_fails(tmp_path):
    drawing = Drawing()
    cell = nmos_switch(drawing)
    drawing.paint(cell, NWELL, frame(RING.enlarged(-100, -100), WIDTH + 200))
    finding = findings(drawing.write(tmp_path))["sw_n_test"]
    assert not finding.passed and "no substrate ring" in finding.text


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("depth", [STEP, WIDTH + 200])
def test_nmos_ring_partly_over_nwell_fails(tmp_path, side, depth):
    drawing = Drawing()
    cell = nmos_switch(drawing)
    drawing.paint(cell, NWELL, reach(RING.enlarged(WIDTH, WIDTH), side, depth))
    finding = findings(drawing.write(tmp_path))["sw_n_test"]
    assert not finding.passed and "no substrate ring" in finding.text


@pytest.mark.parametrize("side", SIDES)
def test_nmos_ring_touching_nwell_passes(tmp_path, side):
    drawing = Drawing()
    cell = nmos_switch(drawing)
    drawing.paint(cell, NWELL, reach(RING.enlarged(WIDTH, WIDTH), side, 0))
    assert findings(drawing.write(tmp_path))["sw_n_test"].passed


def test_pmos_nwell_grown_over_outer_ring_fails(tmp_path):
    drawing = Drawing()
    pmos_switch(drawing, well=OUTER_RING.enlarged(WIDTH + 330, WIDTH + 330))
    finding = findings(drawing.write(tmp_path))["sw_p_test"]
    assert not finding.passed and "outer ring" in finding.text and "no substrate ring" in finding.text


@pytest.mark.parametrize("side", SIDES)
def test_pmos_nwell_one_step_into_outer_ring_fails(tmp_path, side):
    drawing = Drawing()
    pmos_switch(drawing, well=pulled_in(OUTER_RING, side, -STEP))
    finding = findings(drawing.write(tmp_path))["sw_p_test"]
    assert not finding.passed and "outer ring" in finding.text and "no substrate ring" in finding.text


def test_pmos_nwell_up_to_outer_ring_passes(tmp_path):
    drawing = Drawing()
    pmos_switch(drawing, well=OUTER_RING)
    assert findings(drawing.write(tmp_path))["sw_p_test"].passed


def test_nwell_ring_wholly_outside_nwell_fails(tmp_path):
    drawing = Drawing()
    pmos_switch(drawing, well=DEVICE.enlarged(330, 330))
    finding = findings(drawing.write(tmp_path))["sw_p_test"]
    assert not finding.passed and "no n-well ring" in finding.text


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("depth", [STEP, WIDTH + 200])
def test_nwell_ring_partly_outside_nwell_fails(tmp_path, side, depth):
    drawing = Drawing()
    pmos_switch(drawing, well=pulled_in(RING.enlarged(WIDTH, WIDTH), side, depth))
    finding = findings(drawing.write(tmp_path))["sw_p_test"]
    assert not finding.passed and "no n-well ring" in finding.text


def test_nwell_ring_flush_with_nwell_edge_passes(tmp_path):
    drawing = Drawing()
    pmos_switch(drawing, well=RING.enlarged(WIDTH, WIDTH))
    assert findings(drawing.write(tmp_path))["sw_p_test"].passed


@pytest.mark.parametrize("order", [("sw_n_a", "sw_n_b"), ("sw_n_b", "sw_n_a")])
def test_two_cells_fail_on_the_ring_over_nwell(tmp_path, order):
    drawing = Drawing()
    clean, over_well = order
    nmos_switch(drawing, name=clean)
    cell = nmos_switch(drawing, name=over_well)
    drawing.paint(cell, NWELL, reach(RING.enlarged(WIDTH, WIDTH), "top", STEP))
    result = findings(drawing.write(tmp_path))
    assert result[clean].passed
    assert not result[over_well].passed


# INPUTS THAT STOP THE CHECK

def test_missing_file_fails(tmp_path):
    with pytest.raises(rings.RingError, match="no such file"):
        rings.check(tmp_path / "absent.gds")
    assert rings.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a layout" * 10)
    with pytest.raises(rings.RingError):
        rings.check(path)
    assert rings.main([str(path)]) != 0


def test_missing_top_cell_fails(tmp_path):
    drawing = Drawing()
    nmos_switch(drawing)
    with pytest.raises(rings.RingError, match="no cell named"):
        rings.check(drawing.write(tmp_path), "nokit_top")


def test_file_without_marked_cells_fails(tmp_path):
    drawing = Drawing()
    cell = drawing.cell("tr_n_test")
    drawing.device(cell, "n", DEVICE)
    with pytest.raises(rings.RingError, match="no power switch or comparator"):
        rings.check(drawing.write(tmp_path))


def test_exit_status_and_lines(tmp_path, capsys):
    drawing = Drawing()
    nmos_switch(drawing, name="sw_n_a")
    cell = drawing.cell("sw_n_b")
    drawing.device(cell, "n", DEVICE)
    assert rings.main([str(drawing.write(tmp_path)), "top"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("PASS sw_n_a") and lines[1].startswith("FAIL sw_n_b")


# A BLOCK IN TIERS: a ring round each tier's diffusion

LOWER = db.Box(0, -10000, 4000, -8000)          # a second tier's device, 6 um below DEVICE


def tiered(drawing, ringed=(True, True), kind="n", name="cmp_test"):
    cell = drawing.cell(name)
    for box, ring in zip((DEVICE, LOWER), ringed):
        drawing.device(cell, kind, box)
        if ring and kind == "n":
            drawing.ring(cell, PSDM, box.enlarged(500, 500))
        elif ring:
            drawing.ring(cell, NSDM, box.enlarged(500, 500), well=True)
            drawing.ring(cell, PSDM, box.enlarged(500 + WIDTH + 800, 500 + WIDTH + 800))
    return cell


@pytest.mark.parametrize("kind", ["n", "p"])
def test_a_ring_round_each_tier_passes(tmp_path, kind):
    drawing = Drawing()
    tiered(drawing, kind=kind)
    finding = findings(drawing.write(tmp_path))["cmp_test"]
    assert finding.passed
    assert ("2 substrate rings" if kind == "n" else "2 n-well rings") in finding.text


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("ringed", [(True, False), (False, True)], ids=["lower_bare", "upper_bare"])
def test_a_tier_without_its_ring_fails_in_either_place(tmp_path, kind, ringed):
    drawing = Drawing()
    tiered(drawing, ringed=ringed, kind=kind)
    finding = findings(drawing.write(tmp_path))["cmp_test"]
    assert not finding.passed
    bare = LOWER if ringed == (True, False) else DEVICE
    assert f"{bare.bottom / 1000:.3f}" in finding.text


def test_one_ring_round_both_tiers_is_judged_by_its_distance(tmp_path):
    drawing = Drawing()
    cell = drawing.cell("cmp_test")
    for box in (DEVICE, LOWER):
        drawing.device(cell, "n", box)
    drawing.ring(cell, PSDM, (DEVICE + LOWER).enlarged(500, 500))
    finding = findings(drawing.write(tmp_path))["cmp_test"]
    assert finding.passed and "NMOS in a substrate ring 0.500 um out" in finding.text
