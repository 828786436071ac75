import json
import math
import re

import numpy as np
import pytest

from irilay.sizing import adc_study as study

PERIOD = study.PERIOD
V_OUT = study.V_OUT
GATE_LEVEL = 2.3


def good_row():
    return {"t_on_ns": 3.3, "t_off_ns": -0.3, "q_pc_per_um": 0.0044, "q_fixed_pc": 1.2,
            "i_static_ua": 9.2, "offset_mv": -9.4}


def good_table():
    corner = {"comparator": good_row(), "fault": {"comparator": good_row()}}
    sizing = {"nominal": good_row(), "bias_tenth": good_row()}
    return {"generated": "by hand for a test",
            "corners": {name: json.loads(json.dumps(corner)) for name in study.CORNERS},
            "sizing": {name: json.loads(json.dumps(sizing)) for name in study.CORNERS}}


def write(tmp_path, text):
    path = tmp_path / "comparator_adc.json"
    path.write_text(text)
    return path


# TABLE

def test_committed_table_loads():
    data = study.load_table()
    assert data["generator"] == "irilay.sizing.adc_study"
    for corner in study.CORNERS:
        assert data["corners"][corner]["ac"]["w300"]["cycles"] == study.AC_CYCLES


def test_good_table_loads(tmp_path):
    assert study.load_table(write(tmp_path, json.dumps(good_table())))["corners"]["tt"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(study.TableError, match="missing"):
        study.load_table(tmp_path / "absent.json")


def test_garbled_table_fails(tmp_path):
    text = json.dumps(good_table())
    with pytest.raises(study.TableError, match="not valid JSON"):
        study.load_table(write(tmp_path, text[: len(text) // 2]))


def test_table_must_say_it_is_generated(tmp_path):
    table = good_table()
    del table["generated"]
    with pytest.raises(study.TableError, match="generated"):
        study.load_table(write(tmp_path, json.dumps(table)))


def test_table_needs_every_corner(tmp_path):
    table = good_table()
    del table["corners"]["ss_cold"]
    with pytest.raises(study.TableError, match="corners"):
        study.load_table(write(tmp_path, json.dumps(table)))


@pytest.mark.parametrize("value", [None, "1.0", True, math.nan, math.inf])
def test_table_figure_must_be_a_number(tmp_path, value):
    table = good_table()
    table["corners"]["ff_hot"]["fault"]["comparator"]["t_off_ns"] = value
    with pytest.raises(study.TableError, match="ff_hot fault.t_off_ns"):
        study.load_table(write(tmp_path, json.dumps(table)))


def test_table_without_sizing_rows_fails(tmp_path):
    table = good_table()
    del table["sizing"]["tt"]["bias_tenth"]
    with pytest.raises(study.TableError, match="tt has no sizing.bias_tenth row"):
        study.load_table(write(tmp_path, json.dumps(table)))


def test_table_without_fault_row_fails(tmp_path):
    table = good_table()
    del table["corners"]["tt"]["fault"]
    with pytest.raises(study.TableError, match="tt has no fault row"):
        study.load_table(write(tmp_path, json.dumps(table)))


# CROSSINGS AND EDGE DELAYS

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    assert study.crossings(t, y, 1.0, True) == pytest.approx([0.5])
    assert study.crossings(t, y, 1.0, False) == pytest.approx([2.5])


def test_crossings_at_the_level():
    t = np.arange(5.0)
    from_below = np.array([0.0, 1.0, 0.0, 0.999, 0.0])
    from_above = np.array([2.0, 1.0, 2.0, 0.0, 2.0])
    assert study.crossings(t, from_below, 1.0, True) == pytest.approx([1.0])
    assert study.crossings(t, from_below, 1.0, False) == pytest.approx([1.0])
    assert study.crossings(t, from_above, 1.0, True) == pytest.approx([3.5])
    assert study.crossings(t, from_above, 1.0, False) == pytest.approx([2.5])


def test_effective_delay_just_either_side_of_the_crossing():
    assert study.effective_delay([-0.001] * 4) == 0
    assert study.effective_delay([0.001] * 4) == pytest.approx(0.001)


def hand_cycle(off_ns, on_ns, cycles=3):
    """Rail through vout twice a period; the gate is low from on_ns after each rising crossing
    to off_ns after each falling one, with 20 ps edges."""
    t = np.arange(0, cycles * PERIOD, 5e-12)
    rail = V_OUT + 0.5 * np.sin(2 * np.pi * t / PERIOD)
    gate = np.full_like(t, 3.3)
    edge = 20e-12
    for k in range(cycles):
        rise, fall = k * PERIOD, (k + 0.5) * PERIOD
        start, stop = rise + on_ns * 1e-9, fall + off_ns * 1e-9
        down = np.clip((t - start) / edge, 0, 1)
        up = np.clip((t - stop) / edge, 0, 1)
        gate = np.minimum(gate, 3.3 * (1 - down + up))
    return t, rail, gate


@pytest.mark.parametrize("off_ns", [-0.4, 0.0, 0.6, 12.0])
def test_turn_off_delay(off_ns):
    t, rail, gate = hand_cycle(off_ns, on_ns=3.0)
    _, delays = study.edge_delays(t, rail, gate, V_OUT, GATE_LEVEL, rail_rising=False)
    # the gate reaches 2.3 V 70 % of the way up its 20 ps edge
    assert delays == pytest.approx([off_ns + 0.014] * len(delays), abs=2e-3)


def test_turn_on_delay():
    t, rail, gate = hand_cycle(0.0, on_ns=3.0)
    _, delays = study.edge_delays(t, rail, gate, V_OUT, GATE_LEVEL, rail_rising=True)
    # falling through 2.3 V takes 30 % of the edge; the first rising crossing at t = 0 is not a crossing
    assert delays == pytest.approx([3.006] * len(delays), abs=2e-3)


def test_turn_off_just_past_the_window_is_missing():
    quarter_ns = PERIOD / 4 * 1e9
    inside = hand_cycle(quarter_ns - 0.05, on_ns=3.0)
    outside = hand_cycle(quarter_ns + 0.05, on_ns=3.0)
    _, found = study.edge_delays(*inside, V_OUT, GATE_LEVEL, rail_rising=False)
    _, missed = study.edge_delays(*outside, V_OUT, GATE_LEVEL, rail_rising=False)
    assert not np.isnan(found).any()
    assert np.isnan(missed).all()


# SETTLING

def test_settle_cycle_at_the_tolerance():
    tail = [0.0, 0.1] * 10
    just_inside = [3.0, 0.1 + study.SETTLE_TOLERANCE_NS - 0.001] + tail
    just_outside = [3.0, 0.1 + study.SETTLE_TOLERANCE_NS + 0.001] + tail
    assert study.settle_cycle(just_inside) == 1
    assert study.settle_cycle(just_outside) == 2


def test_settle_cycle_needs_a_full_tail():
    with pytest.raises(study.StudyError):
        study.settle_cycle([0.0] * study.TAIL_CYCLES)
    assert study.settle_cycle([0.0] * (study.TAIL_CYCLES + 1)) == 0


def test_unsettled_tail_gives_none():
    values = [0.0] * 30
    values[-3] = math.nan
    assert study.settle_cycle(values) is None


def test_effective_delay_counts_late_turn_off_only():
    assert study.effective_delay([-0.5, -0.1]) == 0
    assert study.effective_delay([0.3, -0.3, 0.4, -0.2]) == pytest.approx(math.sqrt((0.09 + 0.16) / 4))


# DC FIGURES

def test_count_crossings_window_edges():
    t = np.linspace(0, 10e-6, 10001)
    gate = np.where((t > 2e-6) & (t < 6e-6), 0.0, 3.3)
    assert study.count_crossings(t, gate, GATE_LEVEL, 0, 10e-6) == 2
    assert study.count_crossings(t, gate, GATE_LEVEL, 2.002e-6, 10e-6) == 1
    assert study.count_crossings(t, gate, GATE_LEVEL, 2.002e-6, 5.999e-6) == 0


def test_threshold_from_a_slow_sweep():
    t = np.linspace(0, 20e-6, 20001)
    rail = V_OUT - 0.05 + 0.1 * t / 20e-6
    gate = np.where(rail > V_OUT - 0.012, 0.0, 3.3)
    assert study.threshold_mv(t, rail, gate, V_OUT, GATE_LEVEL, 0, 20e-6, False) == pytest.approx(-12, abs=0.01)
    assert study.threshold_mv(t, rail, gate, V_OUT, GATE_LEVEL, 0, 20e-6, True) is None
    assert study.threshold_mv(t, rail, gate, V_OUT, GATE_LEVEL, 0, 7.5e-6, False) is None


def test_window_mean_and_charge():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, 4e-6)
    assert study.window_mean(t, current, 0.123e-6, 0.789e-6) == pytest.approx(4e-6)
    assert study.charge_per_cycle(t, current, 0, 1e-6, 10) == pytest.approx(4e-13)
    with pytest.raises(study.StudyError):
        study.window_mean(t, current, 0.5e-6, 1.001e-6)


def test_reverse_charge_only_while_the_gate_is_on():
    t = np.linspace(0, 4e-9, 4001)
    rail = np.where(t < 2e-9, V_OUT + 0.1, V_OUT - 0.1)
    current = np.where(t < 2e-9, 1e-3, -0.1e-3)
    on = np.full_like(t, 0.0)
    edge = np.full_like(t, V_OUT - study.REVERSE_GATE_MARGIN - 0.001)
    off = np.full_like(t, V_OUT - study.REVERSE_GATE_MARGIN + 0.001)
    assert study.reverse_pct(t, rail, on, current, V_OUT, 0, 4e-9) == pytest.approx(10, rel=1e-2)
    assert study.reverse_pct(t, rail, edge, current, V_OUT, 0, 4e-9) == pytest.approx(10, rel=1e-2)
    assert study.reverse_pct(t, rail, off, current, V_OUT, 0, 4e-9) == 0


def test_switch_threshold_from_a_sweep():
    gate = np.linspace(V_OUT, V_OUT - 2.5, 1251)
    current = 1e-7 * np.exp((V_OUT - gate) / 0.1)
    target = 60e-6
    expected = 0.1 * math.log(target / 1e-7)
    assert study.switch_threshold(gate, current, V_OUT, target) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(study.StudyError):
        study.switch_threshold(gate, current, V_OUT, current.max() * 1.01)


# NETLIST

INSTANCE = re.compile(r"^X\S+ (.*)$", re.MULTILINE)


def test_netlist_ports_and_devices():
    text = study.NETLIST.read_text()
    assert re.search(r"^\.subckt cmp_adc rail vout gp vctl gnd nbias$", text, re.MULTILINE)
    for body in INSTANCE.findall(text):
        assert " m=" not in f" {body}".lower()
        model = re.search(r"(sky130_fd_pr__\w+)", body).group(1)
        assert model in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
                         "sky130_fd_pr__cap_mim_m3_1")
        if "fet" in model:
            width = float(re.search(r"\bW=([\d.]+)", body).group(1))
            length = float(re.search(r"\bL=([\d.]+)", body).group(1))
            assert width >= 0.42 and length >= 0.5


@pytest.mark.parametrize("fault, prefixes", [("all", ("XU1", "XU2", "XU3", "XU4")), ("inputs", ("XU1", "XU2"))])
def test_fault_narrows_its_bias_units_and_nothing_else(fault, prefixes):
    nominal = study.netlist_text().splitlines()
    faulted = study.netlist_text(fault).splitlines()
    changed = [(a, b) for a, b in zip(nominal, faulted) if a != b]
    assert len(changed) == study.FAULTS[fault][1]
    for before, after in changed:
        assert before.startswith(prefixes) and "W=4.2 " in before
        assert after == before.replace("W=4.2 ", "W=0.42 ")


def test_fault_rule_refuses_a_changed_netlist(monkeypatch, tmp_path):
    path = tmp_path / "cmp_adc.spice"
    path.write_text(study.NETLIST.read_text().replace("XU41 ", "XT41 "))
    monkeypatch.setattr(study, "NETLIST", path)
    with pytest.raises(study.StudyError, match="7 bias units"):
        study.netlist_text("all")
