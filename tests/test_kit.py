import pytest

from irilay import kit


def test_sky130a_loads():
    sky = kit.load("sky130A")
    assert sky.mos("n").model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert sky.mos("p").model == "sky130_fd_pr__pfet_g5v0d10v5"
    assert sky.magicrc.is_file()
    assert sky.xschemrc.is_file()


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit")


def test_missing_pdk_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.load("sky130A")
    with pytest.raises(kit.KitError, match="not found"):
        kit.load("sky130A", pdk_root=str(tmp_path))


def test_unknown_device_type():
    with pytest.raises(kit.KitError, match="device type"):
        kit.load().mos("x")


@pytest.mark.parametrize("cell, mark", [
    ("sw_n_w200_fw20_l0p5", "power switch"),
    ("cmp_rail_a", "comparator"),
    ("tr_n_w0p42_l0p5_f1", None),
    ("ring_sw_n", None),
])
def test_cell_marks(cell, mark):
    assert kit.marked(cell) == mark
