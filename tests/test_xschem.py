import os
import shutil
from pathlib import Path

import pytest

from irilay.xschem import Device, Pin, XschemError, netlist, write_schematic, write_symbol

GENERATOR = "tests.test_xschem"
PORTS = [Pin("d", "inout"), Pin("g", "in"), Pin("s", "inout"), Pin("b", "inout")]
NETS = {"D": "d", "G": "g", "S": "s", "B": "b"}
NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
SIZE = {"W": "20", "L": "0.5", "nf": "4", "mult": "1"}


@pytest.fixture
def tools():
    # a missing tool is a failure, never a skip
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc").is_file():
        pytest.fail(f"no sky130A xschem setup under PDK_ROOT={root!r}")


def cell_views(folder, cell, devices, pins=PORTS):
    write_symbol(folder / f"{cell}.sym", cell, pins, GENERATOR)
    return write_schematic(folder / f"{cell}.sch", cell, pins, devices, GENERATOR)


def statements(path):
    """Netlist lines with continuations joined, split into words."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined if line.strip()]


def device_line(words, model):
    found = [line for line in words if model in line]
    assert len(found) == 1, words
    line = found[0]
    at = line.index(model)
    params = dict(word.split("=", 1) for word in line[at + 1:] if "=" in word)
    return line[1:at], params


# NETLISTS

@pytest.mark.parametrize("symbol, model", [
    (NFET, "sky130_fd_pr__nfet_g5v0d10v5"),
    (PFET, "sky130_fd_pr__pfet_g5v0d10v5"),
])
def test_single_device(tools, tmp_path, symbol, model):
    cell = "mos_w20_l0p5_nf4"
    schematic = cell_views(tmp_path, cell, [Device("M1", symbol, NETS, SIZE)])
    assert GENERATOR in schematic.read_text().splitlines()[1]
    assert GENERATOR in (tmp_path / f"{cell}.sym").read_text().splitlines()[1]

    spice = netlist(schematic, tmp_path / "out")
    assert spice == tmp_path / "out" / f"{cell}.spice"
    first = spice.read_text().splitlines()[0]
    assert first.startswith("*") and "xschem" in first and schematic.name in first

    words = statements(spice)
    assert [".subckt", cell, "d", "g", "s", "b"] in words
    assert [".ends"] in words
    nets, params = device_line(words, model)
    assert nets == ["d", "g", "s", "b"]
    assert params["W"] == "20" and params["nf"] == "4" and params["L"] == "0.5"
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".")] == []


def test_symbol_reads_back(tools, tmp_path):
    write_symbol(tmp_path / "leaf.sym", "leaf", PORTS, GENERATOR)
    write_schematic(tmp_path / "leaf.sch", "leaf", PORTS, [Device("M1", NFET, NETS, SIZE)], GENERATOR)
    top = write_schematic(tmp_path / "top.sch", "top", [Pin("a", "in"), Pin("z", "out")], [
        Device("x1", str(tmp_path / "leaf.sym"), {"d": "z", "g": "a", "s": "0", "b": "0"}, {}),
    ], GENERATOR)

    words = statements(netlist(top, tmp_path / "out"))
    assert ["x1", "z", "a", "0", "0", "leaf"] in words
    assert [".subckt", "leaf", "d", "g", "s", "b"] in words


def test_own_symbol_from_the_library(tools, tmp_path):
    library = tmp_path / "library"
    cell_views(library, "leaf", [Device("M1", NFET, NETS, SIZE)])
    pins = [Pin("a", "in"), Pin("z", "out")]
    top = write_schematic(library / "top.sch", "top", pins, [
        Device("x1", "leaf.sym", {"d": "z", "g": "a", "s": "gnd", "b": "gnd"}, {}),
        Device("x2", "leaf.sym", {"d": "z", "g": "a", "s": "gnd", "b": "gnd"}, {}),
    ], GENERATOR, library=[library])
    assert "C {leaf.sym}" in top.read_text()

    spice = netlist(top, tmp_path / "out", library=[library])
    words = statements(spice)
    assert ["x1", "z", "a", "gnd", "gnd", "leaf"] in words
    assert ["x2", "z", "a", "gnd", "gnd", "leaf"] in words
    assert [line[:2] for line in words].count([".subckt", "leaf"]) == 1
    assert str(library) not in spice.read_text()


def test_own_symbol_outside_the_library_fails(tools, tmp_path):
    library = tmp_path / "library"
    cell_views(library, "leaf", [Device("M1", NFET, NETS, SIZE)])
    leaf = [Device("x1", "leaf.sym", {"d": "z", "g": "a", "s": "gnd", "b": "gnd"}, {})]
    pins = [Pin("a", "in"), Pin("z", "out")]
    with pytest.raises(ValueError, match="leaf.sym"):
        write_schematic(tmp_path / "top.sch", "top", pins, leaf, GENERATOR)
    assert not (tmp_path / "top.sch").exists()

    top = write_schematic(tmp_path / "top.sch", "top", pins, leaf, GENERATOR, library=[library])
    with pytest.raises(XschemError, match="leaf.sym"):
        netlist(top, tmp_path / "out")


def test_missing_symbol_fails(tools, tmp_path):
    schematic = cell_views(tmp_path, "garbled", [Device("M1", NFET, NETS, SIZE)])
    schematic.write_text(schematic.read_text().replace(NFET, "sky130_fd_pr/nfet_g5v0dXX10v5.sym"))
    with pytest.raises(XschemError, match="nfet_g5v0dXX10v5"):
        netlist(schematic, tmp_path / "out")
    assert not (tmp_path / "out").exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["garbled.sch", "garbled.sym"]


# BAD INPUT

BAD = {
    "direction": ([Pin("d", "bidir")], [], "direction"),
    "duplicate pin": ([Pin("d", "in"), Pin("d", "out")], [], "twice"),
    "unknown pin": (PORTS, [Device("M1", NFET, dict(NETS, X="d"), SIZE)], "no pin X"),
    "open pin": (PORTS, [Device("M1", NFET, {"D": "d", "G": "g", "S": "s"}, SIZE)], "B .* not connected"),
    "unknown symbol": (PORTS, [Device("M1", "sky130_fd_pr/nfet_nothing.sym", NETS, SIZE)], "not found"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input(tools, tmp_path, case):
    pins, devices, message = BAD[case]
    if not devices:
        with pytest.raises(ValueError, match=message):
            write_symbol(tmp_path / "bad.sym", "bad", pins, GENERATOR)
    with pytest.raises(ValueError, match=message):
        write_schematic(tmp_path / "bad.sch", "bad", pins, devices, GENERATOR)
    assert list(tmp_path.iterdir()) == []
