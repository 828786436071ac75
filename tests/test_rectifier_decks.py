import re
import shutil

import pytest

from irilay import xschem
from irilay.measure import rectifier_decks as decks
from irilay.xschem import Pin

BENCHES = list(decks.TITLES)
INSTANCE = "x1 ra rb vout node_gnd vctl dis rectifier"


@pytest.fixture(autouse=True)
def tools():
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")


def initial(text):
    line = next(line for line in text.splitlines() if line.startswith(".ic "))
    return {node: float(value) for node, value in re.findall(r"v\((\w+)\)=(\S+)", line)}


@pytest.mark.parametrize("bench", BENCHES)
def test_decks_match_generator(bench):
    assert (decks.BENCH_DIR / f"{bench}.sp").read_text() == decks.deck(bench)


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_holds_the_instance_and_no_cell(bench):
    text = (decks.BENCH_DIR / f"{bench}.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith(f"** {bench}: ")
    assert INSTANCE in lines
    assert not [line for line in lines if line.lower().startswith((".subckt", ".include", ".lib"))]
    # the floating source's common mode, and the block's pin currents
    assert "RCM sb 0 1Meg m=1" in lines
    assert "VMA sa ra 0" in lines and "VMB sb rb 0" in lines


def test_start_of_each_bench():
    ac = initial((decks.BENCH_DIR / "ac.sp").read_text())
    assert ac["vout"] == pytest.approx(0.80 * 3.8) and ac["vctl"] == pytest.approx(0.80 * 3.8)
    start = initial((decks.BENCH_DIR / "dcstart.sp").read_text())
    assert start["vout"] == 0 and start["vctl"] == 0 and start["cs"] == 0


def test_symbol_with_the_interface_gives_the_same_deck(tmp_path, monkeypatch):
    # the block's own symbol, once written by the project's writer, netlists every bench alike
    symbol = xschem.write_symbol(tmp_path / "rectifier.sym", "rectifier", decks.PORTS, "tests")
    monkeypatch.setattr(decks, "BLOCK_SYMBOL", symbol)
    assert decks.deck("dc") == (decks.BENCH_DIR / "dc.sp").read_text()


def test_symbol_with_other_pins_is_refused(tmp_path, monkeypatch):
    swapped = [decks.PORTS[1], decks.PORTS[0]] + decks.PORTS[2:]
    symbol = xschem.write_symbol(tmp_path / "rectifier.sym", "rectifier", swapped, "tests")
    monkeypatch.setattr(decks, "BLOCK_SYMBOL", symbol)
    with pytest.raises(decks.DeckError, match="has the pins rb ra vout"):
        decks.deck("ac")


def test_symbol_with_another_pin_is_refused(tmp_path, monkeypatch):
    symbol = xschem.write_symbol(tmp_path / "rectifier.sym", "rectifier", decks.PORTS + [Pin("vsub", "inout")],
                                 "tests")
    monkeypatch.setattr(decks, "BLOCK_SYMBOL", symbol)
    with pytest.raises(decks.DeckError, match="vsub"):
        decks.deck("dc")


def test_block_on_other_nets_is_refused(tmp_path, monkeypatch):
    text = (decks.BENCH_DIR / "dc.sch").read_text()
    # the label on the block's rb pin names ra instead
    moved = re.sub(r"(C \{devices/lab_pin.sym\} 80 -30 0 1 \{name=l\d+ lab=)rb\}", r"\1ra}", text)
    assert moved != text
    (tmp_path / "dc.sch").write_text(moved)
    monkeypatch.setattr(decks, "BENCH_DIR", tmp_path)
    with pytest.raises(decks.DeckError, match="does not place the block"):
        decks.deck("dc")


def test_unknown_bench():
    with pytest.raises(decks.DeckError, match="unknown bench"):
        decks.deck("nokit")


def test_missing_schematic(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "BENCH_DIR", tmp_path)
    with pytest.raises(decks.DeckError, match="is missing"):
        decks.deck("ac")


def test_garbled_schematic(tmp_path, monkeypatch):
    (tmp_path / "ac.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\nC {nokit.sym} 0 0 0 0 {name=x1}\n")
    monkeypatch.setattr(decks, "BENCH_DIR", tmp_path)
    with pytest.raises(decks.DeckError):
        decks.deck("ac")


def test_start_of_the_data_resume_and_start_benches():
    data = (decks.BENCH_DIR / "data.sp").read_text()
    lines = data.splitlines()
    # the data phase starts from its own operating point: rails at the reference, the node floated onto them
    assert not [line for line in lines if line.startswith(".ic ")]
    assert "VST sp sg {vdd}" in lines and "CG sg 0 10p m=1" in lines
    assert "CRA sa 0 {crail} m=1" in lines and "CRB sb 0 {crail} m=1" in lines
    assert "VDIS dis node_gnd {vdd}" in lines
    assert ".option gmin=1e-15" in lines
    resume = initial((decks.BENCH_DIR / "resume.sp").read_text())
    assert resume["vout"] == 3.0 and resume["vctl"] == 3.0 and resume["cs"] == 3.0
    start_text = (decks.BENCH_DIR / "start.sp").read_text()
    start = initial(start_text)
    assert start["vout"] == 0 and start["vctl"] == 0 and start["cs"] == 0
    assert not [line for line in start_text.splitlines() if line.startswith(("IL ", "VML "))]
