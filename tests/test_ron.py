import subprocess
import sys

import pytest

from irilay.measure import ron

TABLE = """\
[nfet_g5v0d10v5]
tt = 2.25
ss_cold = 1.87
ff_hot = 2.57

[pfet_g5v0d10v5]
tt = 7.28
ss_cold = 6.26
ff_hot = 7.93
"""
CELL_N = "sw_n_w200_fw20_l0p5"
CELL_P = "sw_p_w300_fw25_l0p5"
HAND_N_TT = 2.25 * 1000 / 200


def post(tmp_path, monkeypatch, log=None, corner="tt", table=TABLE, cell=CELL_N):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    if log is not None:
        (run_dir / "run.log").write_text(log)
    table_path = tmp_path / "ron_hand.toml"
    if table is not None:
        table_path.write_text(table)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    return ron.main(["--cell", cell, "--table", str(table_path)])


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# ERROR FIGURE

@pytest.mark.parametrize("target, inside", [(19.9, True), (20.1, False), (-19.9, True), (-20.1, False)])
def test_error_near_limit(target, inside):
    measured = HAND_N_TT * (1 + target / 100)
    error = ron.error_pct(measured, HAND_N_TT)
    assert error == pytest.approx(target, abs=1e-9)
    assert (abs(error) < 20) == inside


@pytest.mark.parametrize("ron_ohm, expected", [
    (11.44376, 1.7),   # stand-in, W 200 nf 10
    (22.88752, 100),   # stand-in, W 100 nf 5
    (5.72188, -50),    # stand-in, W 400 nf 20
])
def test_standin_width(ron_ohm, expected):
    # ron_ohm as printed by the n deck at tt with a one-device stand-in
    assert ron.error_pct(ron_ohm, HAND_N_TT) == pytest.approx(expected, abs=5)


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    log = "Doing analysis at TEMP = 27\nron_ohm = 1.350420e+01\nron_ohm = 1.350420e+01\n"
    assert post(tmp_path, monkeypatch, log) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["ron_hand_ohm"] == pytest.approx(11.25)
    assert printed["ron_error_pct"] == pytest.approx(20.037, abs=1e-3)


def test_post_pfet_corner(tmp_path, monkeypatch, capsys):
    assert post(tmp_path, monkeypatch, "ron_ohm = 20\n", corner="ss_cold", cell=CELL_P) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["ron_hand_ohm"] == pytest.approx(6.26 * 1000 / 300, rel=1e-5)


# FAILURES

@pytest.mark.parametrize("log, corner, table, message", [
    (None, "tt", TABLE, "run.log is missing"),
    ("Note: nothing here\n", "tt", TABLE, "no 'ron_ohm = X' line"),
    ("ron_ohm = 11.4\nron_ohm = 11.5\n", "tt", TABLE, "differing ron_ohm lines"),
    ("ron_ohm = abc\n", "tt", TABLE, "is not a number"),
    ("ron_ohm = nan\n", "tt", TABLE, "not a finite number"),
    ("ron_ohm = 0\n", "tt", TABLE, "is not positive"),
    ("ron_ohm = -11.4\n", "tt", TABLE, "is not positive"),
    ("ron_ohm = 11.4\n", "nokit_corner", TABLE, "unknown corner 'nokit_corner'"),
    ("ron_ohm = 11.4\n", "tt", None, "is missing"),
    ("ron_ohm = 11.4\n", "tt", "[nfet_g5v0d10v5\ntt = ", "is not valid TOML"),
    ("ron_ohm = 11.4\n", "tt", TABLE.replace("[pfet", "[qfet"), "has no [pfet_g5v0d10v5] table"),
    ("ron_ohm = 11.4\n", "tt", TABLE.replace("tt = 2.25", "tt = \"2.25\""), "not a number"),
    ("ron_ohm = 11.4\n", "tt", TABLE.replace("tt = 2.25", "tt = -2.25"), "not a positive figure"),
])
def test_post_failures(tmp_path, monkeypatch, capsys, log, corner, table, message):
    assert post(tmp_path, monkeypatch, log, corner, table) != 0
    assert message in capsys.readouterr().err


def test_module_exits_nonzero(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "PATH": ""}
    result = subprocess.run(
        [sys.executable, "-m", "irilay.measure.ron", "--cell", CELL_N],
        cwd=ron.ROOT, env=env, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "run.log is missing" in result.stderr


# CELLS AND DECKS

def test_parse_cell():
    assert ron.parse_cell(CELL_N) == ("n", 200.0)
    assert ron.parse_cell("sw_p_w12p5_fw12p5_l0p5") == ("p", 12.5)
    with pytest.raises(ron.RonError):
        ron.parse_cell("nokit_switch")


@pytest.mark.parametrize("cell", [CELL_N, CELL_P])
def test_decks_match_generator(cell):
    kind, _ = ron.parse_cell(cell)
    assert (ron.BENCH_DIR / f"ron_{cell}.sp").read_text() == ron.deck(cell, kind)


def test_deck_around_another_size():
    text = ron.deck("sw_p_w200_fw10_l0p5", "p")
    assert "\nx1 d g s b sub sw_p_w200_fw10_l0p5\n" in text
    assert not [line for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_deck_refuses_other_ports():
    with pytest.raises(ron.RonError, match="ports"):
        ron.deck(CELL_P, "n")


# UNIT DEVICES

def test_unit_deck_matches_table(tmp_path):
    measured = ron.run_unit("tt", tmp_path / "tt")
    table = ron.load_hand_table()
    for kind in ron.DEVICES:
        assert measured[kind] == pytest.approx(table[kind]["tt"], rel=0.02)
