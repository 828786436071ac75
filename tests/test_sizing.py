import math
from dataclasses import replace

import pytest

from irilay.sizing import rectifier
from irilay.sizing.rectifier import (BudgetError, Comparator, Corner, Devices, Prediction, half_cycle, misses,
                                     predict, ron_ohm, size, solve_vout, worst)

DEVICES = Devices({2.5: 3.0, 3.1: 2.3, 3.5: 2.0}, {2.5: 10.0, 3.1: 7.3, 3.5: 6.3}, 2.0)
COMPARATOR = Comparator(t_on_ns=2.0, t_off_ns=0.6, q_pc_per_um=0.013, q_fixed_pc=0.2, i_static_ua=8.0,
                        offset_mv=0.0)
CORNER = Corner("tt", DEVICES, COMPARATOR, replace(COMPARATOR, t_on_ns=6.0, t_off_ns=4.0))
BOUNDS, _ = rectifier.limits()
COARSE = dict(pmos_widths=range(60, 601, 60), nmos_widths=range(40, 401, 60))


# CLOSED FORMS against hand calculations

def test_mean_current_of_an_ideal_switch():
    vp, vo, r = 3.8, 3.4, 45.0
    theta = math.asin(vo / vp)
    hand = 2 / (math.pi * r) * (vp * math.cos(theta) - vo * (math.pi / 2 - theta))
    assert half_cycle(vp, vo, r, 0.0, 0.0)["i_mean"] == pytest.approx(hand, rel=1e-9)
    assert half_cycle(vp, vo, r, 0.0, 0.0)["q_reverse"] == 0.0


def test_reverse_charge_against_slope_times_delay_squared():
    vp, vo, r, delay = 3.8, 3.4, 45.0, 0.5e-9
    slope = 2 * math.pi * rectifier.FREQUENCY * vp * math.cos(math.asin(vo / vp))
    hand = slope * delay ** 2 / (2 * r)
    assert half_cycle(vp, vo, r, 0.0, delay * 1e9)["q_reverse"] == pytest.approx(hand, rel=0.02)


def test_turn_on_delay_loses_forward_charge():
    early = half_cycle(3.8, 3.4, 45.0, 0.0, 0.0)["q_forward"]
    late = half_cycle(3.8, 3.4, 45.0, 2.0, 0.0)["q_forward"]
    assert late < early


def test_solve_vout_returns_the_voltage_that_carries_the_load():
    vout = solve_vout(3.8, 45.0, 1e-3, 1.0, 0.5)
    assert half_cycle(3.8, vout, 45.0, 1.0, 0.5)["i_mean"] == pytest.approx(1e-3, rel=1e-6)
    assert solve_vout(3.8, 1e6, 1e-3, 0.0, 0.0) is None


def test_ron_follows_the_gate_drive():
    assert ron_ohm(DEVICES.ronw_p, 3.1, 300) == pytest.approx(7300 / 300)
    assert ron_ohm(DEVICES.ronw_p, 2.5, 300) > ron_ohm(DEVICES.ronw_p, 3.3, 300) > ron_ohm(DEVICES.ronw_p, 3.5, 300)
    assert ron_ohm(DEVICES.ronw_p, 5.0, 300) == pytest.approx(6300 / 300)


def test_dc_efficiency_by_hand():
    prediction = predict(CORNER, 300, 150)
    r = ron_ohm(DEVICES.ronw_p, 3.2, 300) + ron_ohm(DEVICES.ronw_n, 3.3, 150)
    control = 16e-6
    hand = 100 * (3.3 - (1e-3 + control) * r) * 1e-3 / (3.3 * (1e-3 + control))
    assert prediction.dc_efficiency_pct == pytest.approx(hand, rel=1e-9)
    assert prediction.control_ua == pytest.approx(16.0)


def test_pce_counts_every_loss():
    prediction = predict(CORNER, 300, 150)
    p_out = prediction.vout_ratio * rectifier.V_PEAK * 1e-3
    losses = sum(prediction.losses_uw.values()) * 1e-6
    assert 100 * p_out / (p_out + losses) == pytest.approx(prediction.pce_pct, rel=1e-3)


# WORST CORNER in both orders

def make(name, **figures):
    base = dict(pce_pct=80.0, vout_ratio=0.9, reverse_pct=1.0, dc_efficiency_pct=96.0, dc_drop_mv=50.0,
                control_ua=16.0, ron_p_ohm=20.0, ron_n_ohm=10.0, switching_pc=4.0)
    base.update(figures)
    return Prediction(corner=name, **base)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("figure, sense, low, high, expected", [
    ("pce_pct", "min", 71.0, 75.0, "low"),
    ("reverse_pct", "max", 1.0, 1.9, "high"),
])
def test_worst_picks_the_right_corner_in_both_orders(order, figure, sense, low, high, expected):
    pair = [make("low", **{figure: low}), make("high", **{figure: high})]
    if order:
        pair.reverse()
    assert worst(pair, figure, sense).corner == expected


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(ValueError):
        worst([make("tt")], "pce_pct", "lowest")


# BUDGET just inside and just past each limit

@pytest.mark.parametrize("row, figure, inside, outside", [
    ("pce", "pce_pct", 70.0, 69.99),
    ("vout_ratio", "vout_ratio", 0.82, 0.8199),
    ("dc_efficiency", "dc_efficiency_pct", 93.0, 92.99),
    ("control_current", "control_ua", 40.0, 40.01),
    ("reverse_charge", "reverse_pct", 2.0, 2.01),
    ("dc_drop", "dc_drop_mv", 150.0, 150.1),
])
def test_a_budget_just_past_each_limit_is_refused(row, figure, inside, outside):
    assert misses([make("tt"), make("ff_hot", **{figure: inside})], BOUNDS) == []
    found = misses([make("tt"), make("ff_hot", **{figure: outside})], BOUNDS)
    assert [name for name, _ in found] == [row]
    assert found[0][1].corner == "ff_hot"


def test_size_names_the_row_it_cannot_meet():
    slow = replace(CORNER, comparator=replace(COMPARATOR, t_off_ns=10.0))
    with pytest.raises(BudgetError) as caught:
        size([CORNER, slow], BOUNDS, **COARSE)
    assert "reverse_charge" in caught.value.rows and "reverse_charge" in str(caught.value)
    offset = replace(CORNER, comparator=replace(COMPARATOR, offset_mv=200.0))
    with pytest.raises(BudgetError) as caught:
        size([offset], BOUNDS, **COARSE)
    assert "dc_drop" in caught.value.rows


def test_size_picks_the_best_worst_corner_and_not_the_widest():
    wp, wn, predictions = size([CORNER], BOUNDS, **COARSE)
    best = predictions[0].pce_pct
    wider = predict(CORNER, max(COARSE["pmos_widths"]), wn)
    assert wider.pce_pct < best
    assert wp < max(COARSE["pmos_widths"])


def test_quarter_width_switch_lowers_vout_ratio():
    full = predict(CORNER, 300, 150)
    quarter = predict(CORNER, 75, 150)
    assert quarter.vout_ratio < full.vout_ratio


def test_a_slower_comparator_raises_reverse_charge():
    assert predict(CORNER, 300, 150, CORNER.faulted).reverse_pct > predict(CORNER, 300, 150).reverse_pct


def test_limits_file_missing_or_garbled(tmp_path):
    with pytest.raises(rectifier.TableError, match="missing"):
        rectifier.limits(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = pce")
    with pytest.raises(rectifier.TableError, match="not valid TOML"):
        rectifier.limits(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "pce"\nmin = 70\n')
    with pytest.raises(rectifier.TableError, match="vout_ratio"):
        rectifier.limits(partial)
