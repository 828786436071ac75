import math
import re

import numpy as np
import pytest

from irilay import kit as kits
from irilay.measure import ron
from irilay.sizing import benches, schematic
from irilay.sizing.benches import BenchError, Run

# SCHEMATIC


def test_committed_netlist_matches_generator():
    assert schematic.NETLIST.read_text() == schematic.netlist()


def test_mos_lines_carry_the_models_series_squares():
    squares = f"nrd={kits.SERIES_SQUARES} nrs={kits.SERIES_SQUARES}"
    texts = [schematic.netlist("cmp_cg")] + [(schematic.SPICE_DIR / name).read_text()
                                            for name in ("cmp_cg.spice", "bias.spice")]
    for text in texts:
        lines = [line for line in text.splitlines() if line.startswith("X") and " nrd=" in line]
        assert lines
        assert all(squares in line for line in lines), [line for line in lines if squares not in line]


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_switches_and_their_nets():
    text = schematic.netlist(wp_um=300, wn_um=150)
    expected = {
        "XMNA": ("ra", "rb", "gnd", "gnd", schematic.NFET, "W=150", "nf=6"),
        "XMNB": ("rb", "ra", "gnd", "gnd", schematic.NFET, "W=150", "nf=6"),
        "XMPA": ("ra", "gpa", "vout", "vout", schematic.PFET, "W=300", "nf=12"),
        "XMPB": ("rb", "gpb", "vout", "vout", schematic.PFET, "W=300", "nf=12"),
    }
    for name, (drain, gate, source, body, device, width, count) in expected.items():
        (line,) = lines_of(text, name + " ")
        words = line.split()
        assert words[1:6] == [drain, gate, source, body, device]
        assert width in words and count in words and "L=0.5" in words
    assert lines_of(text, "XCA ") == ["XCA ra vout gpa vcf gnd nbias cmp_ideal"]
    assert lines_of(text, "XCB ") == ["XCB rb vout gpb vcf gnd nbias cmp_ideal"]
    assert not lines_of(text, "XBIAS")
    assert len(lines_of(text, "XCD")) == schematic.DECAP_UNITS
    assert not re.search(r"\bm=", text)


def test_transistor_comparator_brings_the_bias():
    text = schematic.netlist("cmp_adc")
    assert lines_of(text, "XCA ") == ["XCA ra vout gpa vcf gnd nbias cmp_adc"]
    assert lines_of(text, "XBIAS ") == ["XBIAS vcf gnd nbias dis bias"]


def test_delayed_ideal_comparator():
    text = schematic.netlist(delay_ns=0.7)
    assert lines_of(text, "XCA ") == ["XCA ra vout gpa vcf gnd nbias cmp_ideal_delayed delay=0.7n"]


@pytest.mark.parametrize("width, count", [(300, 12), (150, 6), (312.4, 12), (312.6, 13), (10, 1), (0.42, 1)])
def test_fingers(width, count):
    assert schematic.fingers(width) == count


@pytest.mark.parametrize("options, message", [
    ({"comparator": "cmp_xyz"}, "unknown comparator"),
    ({"wp_um": 0}, "not a positive width"),
    ({"wn_um": -150}, "not a positive width"),
    ({"delay_ns": -0.1}, "negative"),
    ({"comparator": "cmp_cg", "delay_ns": 1.0}, "ideal comparator only"),
])
def test_netlist_refusals(options, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.netlist(**options)


# PREDICTED VOUT against a second calculation

def test_predicted_vout_delivers_the_load():
    resistance = 40.0
    vout = benches.predicted_vout(3.8, resistance, 1e-3)

    # the mean of the rectified current over a finely sampled cycle, with no closed form used
    phase = np.linspace(0, 2 * math.pi, 2_000_001)
    current = np.maximum(3.8 * np.abs(np.sin(phase)) - vout, 0) / resistance
    assert np.trapezoid(current, phase) / (2 * math.pi) == pytest.approx(1e-3, rel=1e-4)
    assert vout == pytest.approx(3.55, abs=0.01)


@pytest.mark.parametrize("resistance, passes", [(2417, True), (2421, False)])
def test_predicted_vout_at_the_resistance_limit(resistance, passes):
    # ideal switches give at most 2 Vp / (pi R), here 1 mA at 2418.9 Ohm
    if passes:
        assert 0 < benches.predicted_vout(3.8, resistance, 1e-3) < 0.01
    else:
        with pytest.raises(BenchError, match="cannot deliver"):
            benches.predicted_vout(3.8, resistance, 1e-3)


def test_initial_vout_of_the_dc_bench():
    table = ron.load_hand_table()
    resistance = table["p"]["tt"] * 1000 / 300 + table["n"]["tt"] * 1000 / 150
    assert benches.initial_vout(Run("dc", "tt", "ideal")) == pytest.approx(3.3 - 1e-3 * resistance)


# DECKS AND RUN NAMES

def test_ac_deck():
    text = benches.bench_text(Run("ac", "tt", "ideal"), 3.5)
    stop = 40 / 13.56e6
    assert f"tran 1e-10 {stop!r} 0 1e-10" in text
    assert "VSRC sa sb SIN(0 3.8 1.356e+07)" in text
    assert "X1 ra rb vout node_gnd vctl dis rectifier" in text
    assert "CS cs 0 1e-08" in text
    assert ".option method=gear" in text
    assert re.search(r"^\.ic .*v\(vout\)=3\.500000 .*v\(vctl\)=3\.500000", text, re.MULTILINE)


@pytest.mark.parametrize("polarity, level", [(1, "3.3"), (-1, "-3.3")])
def test_dc_deck(polarity, level):
    text = benches.bench_text(Run("dc", "tt", "ideal", polarity), 3.26)
    assert f"VSRC sa sb {level}\n" in text
    assert "CS " not in text
    assert "tran 2e-10 " in text


def test_step_of_a_study_run():
    run = Run("ac", "tt", "ideal", step_ps=50)
    assert "tran 5e-11 " in benches.bench_text(run, 3.5)
    assert run.name() == "ac_tt_ideal_wp300_wn150_s50ps"


def test_matrix_names_are_unique():
    runs = benches.matrix(300, 150)
    assert len(runs) == 3 * 3 * 3
    assert len({run.name() for run in runs}) == len(runs)


@pytest.mark.parametrize("run, message", [
    (Run("tran", "tt", "ideal"), "unknown bench"),
    (Run("ac", "ss", "ideal"), "unknown corner"),
    (Run("ac", "tt", "cmp_xyz"), "unknown comparator"),
    (Run("dc", "tt", "ideal", 0), "polarity"),
    (Run("ac", "tt", "ideal", step_ps=0.0), "maximum step"),
])
def test_run_refusals(run, message):
    with pytest.raises(BenchError, match=message):
        run.check()


def test_missing_comparator_file(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "SPICE_DIR", tmp_path)
    with pytest.raises(BenchError, match="cmp_cg.spice is not there yet"):
        benches.block_text(Run("ac", "tt", "cmp_cg"))
    (tmp_path / "cmp_cg.spice").write_text("* stand-in\n")
    with pytest.raises(BenchError, match="bias.spice is not there yet"):
        benches.block_text(Run("ac", "tt", "cmp_cg"))


def test_parse_figures():
    text = ("pce_pct = 9.467521e+01\n"
            "p_in                =  3.810589e-03 from=  1.474926e-06 to=  2.949853e-06\n"
            "control_ua = nan\nground_mv = abc\n")
    assert benches.parse_figures(text) == {"pce_pct": 94.67521}


@pytest.mark.parametrize("printed, message", [
    ({"pce_pct": 90.0, "control_ua": 1.0, "ground_mv": 0.0101}, None),
    ({"pce_pct": 90.0, "control_ua": 1.0, "ground_mv": 0.0099}, "bypasses the package"),
    ({"control_ua": 1.0, "ground_mv": 5.0}, "printed no pce_pct"),
    ({"pce_pct": 90.0, "ground_mv": 5.0}, "printed no control_ua"),
])
def test_printed_figures_of_the_ac_deck(printed, message):
    if message is None:
        benches.check_printed(printed, "ac", "run.log")
    else:
        with pytest.raises(BenchError, match=message):
            benches.check_printed(printed, "ac", "run.log")


# BENCH RUNS at the typical corner

def test_ac_bench_with_ideal_comparators(tmp_path):
    _, figures = benches.run_bench(Run("ac", "tt", "ideal"), runs=tmp_path)
    assert abs(figures["pce_difference_pct"]) < 0.1
    assert figures["reverse_pct"] < 1.0
    assert figures["vout_ratio"] == pytest.approx(figures["vout_v"] / 3.8, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(figures["vout_ic_v"], abs=0.03)
    # forward charge is the load's, the storage's gain and what flows back, a cycle at a time
    stored_pc = 10e-9 * figures["drift_pct"] / 100 * figures["vout_v"] / 20 * 1e12
    load_pc = 1e-3 / 13.56e6 * 1e12
    assert figures["forward_pc"] == pytest.approx(load_pc + stored_pc + figures["reverse_pc"], rel=0.01)


def test_dc_bench_against_the_switch_resistance(tmp_path):
    _, figures = benches.run_bench(Run("dc", "tt", "ideal", -1), runs=tmp_path)
    table = ron.load_hand_table()
    resistance = table["p"]["tt"] * 1000 / 300 + table["n"]["tt"] * 1000 / 150
    assert figures["efficiency_pct"] == pytest.approx(100 * (1 - 1e-3 * resistance / 3.3), abs=0.3)
    assert abs(figures["control_ua"]) < 0.01


def test_ground_port_joined_to_node_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "SPICEINIT", benches.SPICEINIT.replace("set no_auto_gnd\n", ""))
    with pytest.raises(BenchError, match="bypasses the package"):
        benches.run_bench(Run("dc", "tt", "ideal"), runs=tmp_path)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "block_text", lambda run: ".subckt rectifier ra rb vout gnd vctl dis\n.ends\n")
    with pytest.raises(BenchError):
        benches.run_bench(Run("dc", "tt", "ideal"), runs=tmp_path)
