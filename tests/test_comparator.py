import json
import math

import numpy as np
import pytest

from irilay.sizing import comparator

VOUT = comparator.VOUT
SLOPE = 0.12e9          # V/s
THRESHOLD = 2.3


def ramp_rail(t, rise_at=20e-9, top=3.5, hold=10e-9):
    """Trapezoid rail through vout at SLOPE, as the bench drives it."""
    rise = top / SLOPE
    points_t = [0, rise_at, rise_at + rise, rise_at + rise + hold, rise_at + 2 * rise + hold, t[-1]]
    points_v = [0, 0, top, top, 0, 0]
    return np.interp(t, points_t, points_v)


def step_gate(t, on_at, off_at, edge=0.2e-9):
    """Gate that falls to 0 V at on_at and returns to vout at off_at, each through a short linear edge."""
    down = np.clip((t - on_at) / edge + 0.5, 0, 1)
    up = np.clip((t - off_at) / edge + 0.5, 0, 1)
    return VOUT * (1 - down + up)


@pytest.fixture
def wave():
    t = np.linspace(0, 120e-9, 120001)
    rail = ramp_rail(t)
    rise, fall = comparator.rail_crossings(t, rail)
    return t, rail, rise, fall


def table(**changes):
    figures = {"t_on_ns": 2.1, "t_off_ns": 1.0, "q_pc_per_um": 0.012, "q_fixed_pc": 0.4,
               "i_static_ua": 11.0, "offset_mv": -0.3}
    data = {
        "generated_by": comparator.COMMAND,
        "sizing": {corner: {"nominal": dict(figures), "bias_tenth": dict(figures)} for corner in comparator.CORNERS},
        "corners": {corner: {} for corner in comparator.CORNERS},
    }
    for path, value in changes.items():
        node = data
        keys = path.split(".")
        for key in keys[:-1]:
            node = node[key]
        if value is None:
            del node[keys[-1]]
        else:
            node[keys[-1]] = value
    return data


# RAIL CROSSINGS

def test_rail_crossings(wave):
    _, _, rise, fall = wave
    assert rise == pytest.approx(20e-9 + VOUT / SLOPE, abs=1e-13)
    assert fall == pytest.approx(20e-9 + 3.5 / SLOPE + 10e-9 + (3.5 - VOUT) / SLOPE, abs=1e-13)


def test_rail_never_reaching_vout():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(comparator.ComparatorError, match="no crossing"):
        comparator.rail_crossings(t, ramp_rail(t, top=3.2))


# DELAYS

@pytest.mark.parametrize("edge, shift", [("on", 1.5e-9), ("off", 0.7e-9), ("off", -0.4e-9), ("on", 9.9e-9)])
def test_delay_of_a_hand_waveform(wave, edge, shift):
    t, rail, rise, fall = wave
    on_at = rise + (shift if edge == "on" else 2e-9)
    off_at = fall + (shift if edge == "off" else 1e-9)
    gate = step_gate(t, on_at, off_at)
    # the gate passes 2.3 V at 1 - 2.3/3.3 of its edge from the edge's start
    lag = (0.5 - THRESHOLD / VOUT) * 0.2e-9 * (-1 if edge == "on" else 1)
    assert comparator.delay(t, rail, gate, THRESHOLD, edge) == pytest.approx(shift - lag, abs=1e-13)


def test_delay_just_past_the_search_window(wave):
    t, rail, rise, fall = wave
    gate = step_gate(t, rise + 2e-9, fall + comparator.SEARCH_NS * 1e-9 + 0.05e-9)
    with pytest.raises(comparator.ComparatorError, match="no crossing"):
        comparator.delay(t, rail, gate, THRESHOLD, "off")


def test_delay_refuses_an_unknown_edge(wave):
    t, rail, _, _ = wave
    with pytest.raises(comparator.ComparatorError, match="unknown edge"):
        comparator.delay(t, rail, rail, THRESHOLD, "up")


# CHARGES

def test_integral_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 1.0, 0.0])
    assert comparator.integral(t, y, 0.5, 2.5) == pytest.approx(0.375 + 1.0 + 0.375)


def test_integral_outside_the_waveform():
    with pytest.raises(comparator.ComparatorError, match="outside"):
        comparator.integral(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.0, 1.5)


def test_reverse_charge_of_a_late_turn_off(wave):
    t, rail, rise, fall = wave
    delay_s, ron = 1.0e-9, 24.0
    gate = step_gate(t, rise + 2e-9, fall + delay_s, edge=1e-12)
    current = np.where(gate < 1.0, (rail - VOUT) / ron, 0.0)     # into the source supply, negative when it delivers
    early, late = comparator.reverse_charge(t, rail, gate, current)
    assert early == 0.0
    assert late == pytest.approx(SLOPE * delay_s ** 2 / (2 * ron), rel=5e-3)
    assert comparator.effective_delay(t, rail, ron, late, fall, t[-1], -1) == pytest.approx(delay_s, rel=5e-3)


def test_effective_turn_on_of_a_hard_switch(wave):
    t, rail, rise, fall = wave
    ron, lag = 24.0, 2.5e-9
    top_end = 20e-9 + 3.5 / SLOPE + 10e-9
    forward = comparator.integral(t, np.where(t > rise + lag, (rail - VOUT) / ron, 0.0), rise, top_end)
    assert comparator.effective_delay(t, rail, ron, forward, rise, top_end, +1) == pytest.approx(lag, rel=2e-3)


def test_switching_charge_less_static_states():
    t = np.linspace(0, 100e-9, 10001)
    gate = np.where((t > 40e-9) & (t < 60e-9), 0.0, VOUT)
    supply = np.where(gate < 1, 5e-6, 2e-6)
    supply = supply + np.where((t > 39e-9) & (t < 41e-9), 1e-3, 0.0)    # 2 pC spike at the edge
    charge, off, on = comparator.switching_charge(t, supply, gate, 18e-9, 58e-9)
    assert off == pytest.approx(2e-6)
    assert on == pytest.approx(5e-6)
    assert charge == pytest.approx(2e-12, rel=1e-3)


def test_reverse_percent_at_the_budget():
    # about 0.74 ns of hard turn-off delay through 45 Ohm is 2 % of one half cycle of 1 mA
    assert comparator.reverse_pct(0.745) == pytest.approx(2.0, abs=0.02)
    assert comparator.reverse_pct(None) is None


# NETLIST VARIANTS

NETLIST = """\
.subckt cmp_cg rail vout gp vctl gnd nbias
XMN1 ng nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2 nf=1
XMNR r2 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2 nf=1
XCF rail f sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends cmp_cg
"""


def test_variant_without_feedforward():
    text = comparator.variant(NETLIST, "no_ff")
    assert "XCF" not in text
    assert text.splitlines()[0].startswith(".subckt cmp_cg_no_ff ")
    assert text.splitlines()[-1] == ".ends cmp_cg_no_ff"


def test_variant_bias_tenth():
    lines = comparator.variant(NETLIST, "bias_tenth").splitlines()
    assert "W=0.42 " in lines[2] and "W=4.2 " in lines[1]


def test_variant_refuses_a_netlist_without_the_device():
    with pytest.raises(comparator.ComparatorError, match="XMNR"):
        comparator.variant(NETLIST.replace("XMNR", "XMNQ"), "bias_tenth")


def test_variant_refuses_a_width_below_the_kit():
    with pytest.raises(comparator.ComparatorError, match="0.42"):
        comparator.variant(NETLIST.replace("W=4.2 L=2 nf=1\nXCF", "W=4 L=2 nf=1\nXCF"), "bias_tenth")


def test_committed_netlist_has_every_variant():
    text = comparator.COMPARATOR.read_text()
    for name in comparator.VARIANTS:
        assert f".subckt cmp_cg_{name} rail vout gp vctl gnd nbias" in comparator.variant(text, name)
    assert " m=" not in text.lower()


# TABLE

def test_load_missing_table(tmp_path):
    with pytest.raises(comparator.ComparatorTableError, match="missing"):
        comparator.load(tmp_path / "comparator_cg.json")


def test_load_garbled_table(tmp_path):
    path = tmp_path / "comparator_cg.json"
    path.write_text('{"generated_by": "python3 -m irilay.sizing.comparator --write", "sizing": {')
    with pytest.raises(comparator.ComparatorTableError, match="not valid JSON"):
        comparator.load(path)


@pytest.mark.parametrize("change, message", [
    ({"generated_by": "by hand"}, "not written by"),
    ({"sizing.ss_cold": None}, "no corner ss_cold"),
    ({"sizing.tt.bias_tenth": None}, "tt.bias_tenth is missing"),
    ({"sizing.ff_hot.nominal.t_off_ns": None}, "t_off_ns = None"),
    ({"sizing.tt.nominal.q_pc_per_um": "0.01"}, "not a finite number"),
    ({"sizing.tt.nominal.t_on_ns": math.inf}, "not a finite number"),
    ({"sizing.tt.nominal.i_static_ua": -1.0}, "negative"),
])
def test_load_refuses_a_short_table(tmp_path, change, message):
    path = tmp_path / "comparator_cg.json"
    path.write_text(json.dumps(table(**change)))
    with pytest.raises(comparator.ComparatorTableError, match=message):
        comparator.load(path)


def test_load_accepts_a_negative_offset(tmp_path):
    path = tmp_path / "comparator_cg.json"
    path.write_text(json.dumps(table(**{"sizing.tt.nominal.offset_mv": -4.0})))
    assert comparator.load(path)["sizing"]["tt"]["nominal"]["offset_mv"] == -4.0


def test_committed_table_loads():
    data = comparator.load()
    assert data["generated_by"] == comparator.COMMAND
