import os
import re
from pathlib import Path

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


# DEVICE LINE

def model_parameter(text, model, name):
    """A parameter's default on the kit's subckt of model, with braces, spaces and case dropped."""
    found = re.search(rf"^\.subckt\s+{model}\s[^\n]*\n(?:\+[^\n]*\n)*\.param\s+((?:[^\n]*\n)(?:\+[^\n]*\n)*)",
                      text, re.M)
    assert found, f"no .param line after .subckt {model}"
    value = re.search(rf"(?:^|\s){name}\s*=\s*\{{([^}}]*)\}}", found.group(1))
    assert value, f"{model} has no default {name}"
    return value.group(1).replace(" ", "").lower()


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("name", ["nrd", "nrs"])
def test_series_squares_are_the_models_default(kind, name):
    sky = kit.load("sky130A")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    ours = kit.SERIES_SQUARES.strip("'").replace(" ", "").lower()
    assert model_parameter(models.read_text(), sky.mos(kind).model, name) == ours


def test_model_parameter_reads_only_its_own_subckt():
    text = (".subckt other d g s b\n.param nrd = {0.29/w}\n.ends\n"
            ".subckt mine d g s b mult=1\n+\n.param l = 1 nrd = {0.14/W} nrs = {0.14/w}\n+ x = 1\n")
    assert model_parameter(text, "mine", "nrd") == "0.14/w"
    assert model_parameter(text, "other", "nrd") == "0.29/w"
    with pytest.raises(AssertionError, match="no default nrs"):
        model_parameter(text, "other", "nrs")
    with pytest.raises(AssertionError, match="no .param"):
        model_parameter(text, "nokit_device", "nrd")


def test_spice_library_is_the_kits_combined_file():
    assert kit.spice_library().name == "sky130.lib.spice"


def test_spice_library_refuses_a_kit_without_its_models(tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="is missing"):
        kit.spice_library(pdk_root=str(tmp_path))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.spice_library("nokit")
