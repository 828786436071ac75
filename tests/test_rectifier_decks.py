import re
import shutil

import numpy as np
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
    return {node: float(value) for node, value in re.findall(r"v\(([\w.]+)\)=(\S+)", line)}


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


# just under the storage that the drawn block settles to at ff_hot, the lowest of the three corners
SETTLED_START_V = 3.34


def test_start_of_each_bench():
    for bench in ("ac", "burst"):
        start = initial((decks.BENCH_DIR / f"{bench}.sp").read_text())
        assert set(start.values()) == {SETTLED_START_V}
        assert {"sp", "cs", "vout", "pv", "vctl", "pc", "pcs", "x1.vcf"} <= set(start)
    start = initial((decks.BENCH_DIR / "dcstart.sp").read_text())
    assert start["vout"] == 0 and start["vctl"] == 0 and start["cs"] == 0


def test_ac_reads_the_onset_over_the_settling_cycles():
    text = (decks.BENCH_DIR / "ac.sp").read_text()
    settle = int(re.search(r"let settle_cycles = (\d+)", text)[1])
    window = re.search(r"^meas tran v_onset_min min v\(sp\) from=0 to=(\S+)$", text, re.M)
    assert window and float(window[1]) == pytest.approx(settle * RF_PERIOD, rel=1e-12)
    assert "let v_first = v(sp)[0]" in text.splitlines()
    assert re.search(r"^print .*\bonset_drop_mv\b", text, re.M)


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
# BURST BENCH

PRBS5 = "1111100011011101010000100101100"
RF_PERIOD = 1 / 13.56e6


def deck_line(text, name):
    """One element's line of a deck, continuation lines joined."""
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"{name} "))
    joined = lines[index]
    for line in lines[index + 1:]:
        if not line.startswith("+"):
            break
        joined += " " + line[1:].strip()
    return joined


def pwl_points(line):
    body = re.search(r"PWL\((.*)\)", line)[1].split()
    scale = {"n": 1e-9, "m": 1e-3}

    def value(token):
        return float(token[:-1]) * scale[token[-1]] if token[-1] in scale else float(token)

    return [(value(t), value(v)) for t, v in zip(body[::2], body[1::2])]


def test_prbs5_is_the_maximal_sequence():
    bits = decks.prbs5()
    assert "".join(map(str, bits)) == PRBS5
    # every nonzero 5-bit state once per period
    states = {tuple((bits * 2)[i:i + 5]) for i in range(31)}
    assert len(states) == 31 and (0, 0, 0, 0, 0) not in states


def test_burst_load_on_the_block_pins():
    text = (decks.BENCH_DIR / "burst.sp").read_text()
    lines = text.splitlines()
    assert "VML vout ld 0" in lines
    assert deck_line(text, "IL").startswith("IL ld node_gnd PWL(")
    # no load at the storage, and the storage through the package as in ac
    assert "VMS sp cs 0" in lines and "CS cs 0 10n m=1" in lines
    assert not [line for line in lines if line.startswith("VML sp")]


def test_burst_load_is_prbs5_at_10_mbps():
    text = (decks.BENCH_DIR / "burst.sp").read_text()
    points = pwl_points(deck_line(text, "IL"))
    assert deck_line(text, "IL").endswith(")")
    times = np.array([t for t, _ in points])
    current = np.array([v for _, v in points])
    assert np.all(np.diff(times) > 0)
    stop = float(re.search(r"^tran 100p (\S+) 0 100p$", text, re.M)[1])
    assert times[-1] >= stop
    bits = "".join("1" if np.interp(k * 100e-9 + 50e-9, times, current) == pytest.approx(2e-3) else "0"
                   for k in range(int(stop / 100e-9)))
    assert bits == (PRBS5 * 2)[:len(bits)]
    assert set(np.round(current * 1e3, 9)) == {0.0, 2.0}
    # every edge takes 1 ns from a bit boundary
    edges = np.nonzero(np.diff(current))[0]
    assert len(edges) > 0
    for index in edges:
        assert times[index + 1] - times[index] == pytest.approx(1e-9)
        assert times[index] / 100e-9 == pytest.approx(round(times[index] / 100e-9))


def test_burst_window_holds_one_pattern_period():
    text = (decks.BENCH_DIR / "burst.sp").read_text()
    settle = int(re.search(r"let settle_cycles = (\d+)", text)[1])
    measured = int(re.search(r"let measured_cycles = (\d+)", text)[1])
    stop = float(re.search(r"^tran 100p (\S+) 0 100p$", text, re.M)[1])
    assert settle == 20
    # the fewest whole RF cycles that hold 31 bits of 100 ns
    assert (measured - 1) * RF_PERIOD < 3.1e-6 <= measured * RF_PERIOD
    assert stop == pytest.approx((settle + measured) * RF_PERIOD, rel=1e-12)
    window = re.findall(r"from=(\S+) to=(\S+)", text)
    assert window and all(float(a) == pytest.approx(settle * RF_PERIOD, rel=1e-12)
                          and float(b) == pytest.approx(stop, rel=1e-12) for a, b in window)


def test_burst_load_from_the_generator():
    text = (decks.BENCH_DIR / "burst.sch").read_text()
    assert f'name=IL value="{decks.burst_load()}"' in text


@pytest.mark.parametrize("bits, expected", [
    ([1, 0, 1], "PWL(0 2m 100n 2m 101n 0 200n 0 201n 2m 300n 2m)"),
    ([0, 1, 1], "PWL(0 0 100n 0 101n 2m 300n 2m)"),
])
def test_burst_load_of_a_short_pattern(bits, expected):
    assert decks.burst_load(bits, len(bits)) == expected
