import subprocess

import pytest

from irilay import magic
from irilay.primitives.ring import GuardRing
from irilay.primitives.transistor import Transistor
from irilay.sweep import primitives

RINGS = [cell for cell in primitives() if isinstance(cell, GuardRing)]


def extract(cell, folder):
    """Magic's own extraction of a freshly drawn cell, as SPICE text."""
    gds = magic.run(cell.layout(), folder / "gds", folder / "runs")
    script = folder / "extract.tcl"
    script.write_text(f"""gds read {gds}
load {cell.name}
extract all
ext2spice lvs
ext2spice -o {cell.name}.spice
quit -noprompt
""")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(cell.kit.magicrc), script.name],
                   cwd=folder, capture_output=True, text=True, timeout=300, check=True,
                   stdin=subprocess.DEVNULL)
    return (folder / f"{cell.name}.spice").read_text()


def subcircuit(text, name):
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header = next(words for words in lines if words[0].lower() == ".subckt" and words[1] == name)
    body = [words for words in lines if words[0][0].upper() in "XMRCDQ"]
    return header[2:], body


@pytest.mark.parametrize("ring", RINGS, ids=lambda cell: cell.name)
def test_ring_extracts_as_one_port_and_no_device(ring, tmp_path):
    ports, devices = subcircuit(extract(ring, tmp_path), ring.name)
    assert ports == ["tap"]
    assert devices == []


def test_extraction_of_the_test_sees_a_device(tmp_path):
    cell = Transistor("n", 0.84, 0.5, 2)
    ports, devices = subcircuit(extract(cell, tmp_path), cell.name)
    assert sorted(ports) == ["b", "d", "g", "s"]
    assert len(devices) >= 1
