import pytest

from irilay.primitives import pnp
from irilay.primitives.pnp import VerticalPnp
from tcl_geometry import is_closed_ring, painted, shapes

AREA_UM2 = 11.56                 # the emitter area by which Magic tells this PNP from the others


def emitters(cell):
    return painted(cell.layout().script(), "pdiff")


@pytest.mark.parametrize("centroid, count", [(False, 1), (True, 9)])
def test_every_emitter_has_the_area_of_the_model(centroid, count):
    found = emitters(VerticalPnp(centroid=centroid))
    assert len(found) == count
    for x1, y1, x2, y2 in found:
        assert (x2 - x1) * (y2 - y1) / 1e6 == pytest.approx(AREA_UM2)


def test_wells_of_neighbouring_units_lie_apart_by_the_rule():
    wells = painted(VerticalPnp(centroid=True).layout().script(), "nbase")
    assert len(wells) == 9
    gaps = [max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) for i, a in enumerate(wells)
            for b in wells[i + 1:]]
    assert min(gaps) >= 1270


@pytest.mark.parametrize("centroid", [False, True])
def test_base_and_collector_rings_are_closed(centroid):
    script = VerticalPnp(centroid=centroid).layout().script()
    collector = painted(script, "psubdiff")
    assert len(collector) == 4 and is_closed_ring(collector)
    base = painted(script, "nsubdiff")
    assert len(base) == 4 * (9 if centroid else 1)
    for start in range(0, len(base), 4):
        assert is_closed_ring(base[start:start + 4])


def test_the_centroid_of_both_emitter_nets_is_the_array_centre():
    cell = VerticalPnp(centroid=True)
    centres = [((x1 + x2) / 2, (y1 + y2) / 2) for x1, y1, x2, y2 in emitters(cell)]
    outer = [centre for centre in centres if centre != (0, 0)]
    assert (0, 0) in centres and len(outer) == 8
    assert sum(x for x, _ in outer) == 0 and sum(y for _, y in outer) == 0


def test_ports_and_devices():
    unit, array = VerticalPnp(), VerticalPnp(centroid=True)
    assert (unit.name, unit.ports) == ("pnp_w3p4", ("e", "b", "c"))
    assert (array.name, array.ports) == ("pnp_w3p4_1x8", ("e1", "e8", "b", "c"))
    assert [device.nets["emitter"] for device in array.devices()] == ["e1"] + ["e8"] * 8
    assert all(device.params["model"] == pnp.MODEL and device.nets["collector"] == "c"
               and device.nets["base"] == "b" for device in unit.devices() + array.devices())
    labels = {text: layer for op, layer, _, text in shapes(array.layout().script()) if op == "label"}
    assert labels == {"e1": "metal3", "e8": "metal2", "b": "metal1", "c": "metal1"}


@pytest.mark.parametrize("centroid", [1, "yes", None])
def test_centroid_must_be_a_bool(centroid):
    with pytest.raises(ValueError, match="centroid must be True or False"):
        VerticalPnp(centroid=centroid)
