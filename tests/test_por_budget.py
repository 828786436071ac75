import json
import math
from dataclasses import replace

import pytest

from irilay.sizing import por, por_devices
from irilay.sizing.por import Budget, PorBudgetError
from irilay.sizing.por_devices import PorTableError

BOUNDS, NAMES, RAMPS = por.limits()


def entry(corner="tt", low=2.45, high=2.75, hysteresis=150.0):
    return Budget(corner=corner, current_na=100.0, vref_v=1.15, line_mv_per_v=60.0, ratio_k=0.45,
                  release_v=(low + high) / 2,
                  assert_v=2.45, hysteresis_mv=hysteresis, divider_3s_mv=8.0, comparator_3s_mv=20.0,
                  reference_3s_mv=90.0, mismatch_3s_mv=95.0, ramp_error_mv={}, pullup_offset_mv=5.0,
                  release_expected_v=(low + high) / 2 + 0.03, reference_terms_mv={},
                  release_low_v=low, release_high_v=high, hysteresis_low_mv=hysteresis,
                  fault_release_v=3.0, fault_release_low_v=2.9)


def rows(found):
    return [row for row, _, _ in found]


def committed():
    return json.loads(por_devices.DEFAULT.read_text())


def write(tmp_path, data):
    path = tmp_path / "por_devices.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# WINDOW LIMITS

@pytest.mark.parametrize("low, high, missed", [
    (2.351, 2.849, []), (2.349, 2.849, ["release"]), (2.351, 2.851, ["release"]),
    (2.349, 2.851, ["release", "release"]),
])
def test_release_window_edges(low, high, missed):
    assert rows(por.misses([entry(low=low, high=high)], BOUNDS)) == missed


@pytest.mark.parametrize("hysteresis, missed", [(100.1, []), (99.9, ["hysteresis"])])
def test_hysteresis_edge(hysteresis, missed):
    assert rows(por.misses([entry(hysteresis=hysteresis)], BOUNDS)) == missed


def test_window_off_centre_is_a_miss():
    assert rows(por.misses([entry(low=2.40, high=2.82)], BOUNDS)) == ["centre"]


# WORST CORNER, both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    budgets = [entry("ss_cold", low=2.34, high=2.70), entry("ff_hot", low=2.50, high=2.86)][::order]
    assert por.worst(budgets, "release_low_v", "min").corner == "ss_cold"
    assert por.worst(budgets, "release_high_v", "max").corner == "ff_hot"
    found = [(corner, text.split()[2]) for _, corner, text in por.misses(budgets, BOUNDS)]
    assert found == [("ss_cold", "below"), ("ff_hot", "above")]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_hysteresis_in_either_order(order):
    budgets = [entry("tt", hysteresis=120.0), entry("ss_cold", hysteresis=99.0)][::order]
    assert [corner for row, corner, _ in por.misses(budgets, BOUNDS) if row == "hysteresis"] == ["ss_cold"]


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(PorBudgetError, match="sense"):
        por.worst([entry()], "release_low_v", "least")


# DEVICE TABLE

def test_missing_table(tmp_path):
    with pytest.raises(PorBudgetError, match="is missing"):
        por.load(tmp_path / "por_devices.json", NAMES)


def test_garbled_table(tmp_path):
    with pytest.raises(PorBudgetError, match="not valid JSON"):
        por.load(write(tmp_path, '{"corners": {"tt": '), NAMES)


def test_missing_corner(tmp_path):
    data = committed()
    del data["corners"]["ff_hot"]
    with pytest.raises(PorBudgetError, match="no corner ff_hot"):
        por.load(write(tmp_path, data), NAMES)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["corners"]["tt"]["pnp"]["vbe_v"].__setitem__(2, "0.6"), "not a number"),
    (lambda data: data["corners"]["tt"]["pnp"]["vbe_v"].pop(), "one VBE for each current"),
    (lambda data: data["corners"]["ss_cold"]["mos"]["cmp_pair"].__setitem__("pair_sigma_mv", math.nan),
     "not a finite number"),
    (lambda data: data["corners"]["ff_hot"]["resistor"].__setitem__("ohm_per_um", 0), "not positive"),
    (lambda data: data.pop("simulator"), "simulator"),
])
def test_garbled_figures(tmp_path, edit, message):
    data = committed()
    edit(data)
    with pytest.raises(PorBudgetError, match=message):
        por.load(write(tmp_path, data), NAMES)


def test_committed_table_says_how_it_was_made():
    data = committed()
    assert "irilay.sizing.por_devices" in data["generated"] and "do not edit" in data["generated"]
    assert data["command"] == por_devices.COMMAND and data["simulator"].startswith("ngspice")
    assert por_devices.DEFAULT.read_text() == json.dumps(data, indent=1) + "\n"


def test_table_decks_follow_the_lock(monkeypatch, tmp_path):
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        folder = tmp_path / por_devices.CONTINUOUS
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.spice").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = por_devices.lock_corners()["ss_cold"]
    nominal = por_devices.nominal_deck(corner)
    assert "parameters_res_high.spice" in nominal and ".temp -40" in nominal and "MC_MM_SWITCH=0" in nominal
    mismatch = por_devices.mismatch_deck(corner)
    assert "MC_MM_SWITCH=1" in mismatch and f".option seed={por_devices.SEED}" in mismatch
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PorTableError, match="missing"):
        por_devices.nominal_deck(corner)


def test_vbe_is_never_extrapolated():
    tt = por.load(names=NAMES)[0]
    with pytest.raises(PorBudgetError, match="outside"):
        tt.vbe(tt.currents_na[-1] * 1.01)


def test_unreadable_ramp_time():
    assert por.seconds("1.2m") == pytest.approx(1.2e-3)
    with pytest.raises(PorBudgetError, match="ramp time"):
        por.seconds("1.2 ms")


# THE BUDGET

def test_crossing_by_hand_without_drain_effects():
    figures = por.load(names=NAMES)[0]
    flat = {role: dict(values, id_slope_per_v=0.0) for role, values in figures.mos.items()}
    figures = replace(figures, mos=flat)
    design = por.Design((170.0,), (230.0,) * 7, (), (), (), 9.5)
    vref = por.reference(figures, design, 2.6).vref_v
    assert por.reference(figures, design, 3.3).vref_v == pytest.approx(vref, abs=1e-9)
    assert por.supply_at(figures, design, 0.45) == pytest.approx(vref / 0.45, abs=1e-6)


def test_committed_table_meets_every_bound_and_the_fault_shows():
    record = por.study(por.load(names=NAMES), BOUNDS, RAMPS)
    assert record["misses"] == []
    assert record["fault_caught_at"] == NAMES
    assert record["mos_only"]["misses"]


def test_study_needs_tt_first():
    corners = por.load(names=NAMES)
    with pytest.raises(PorBudgetError, match="tt first"):
        por.study(corners[::-1], BOUNDS, RAMPS)


# PREDICTION AGAINST THE CHECK RUN AT TT

def test_prediction_agrees_with_the_check_run():
    assert por.CHECK_RECORD.is_file(), f"{por.CHECK_RECORD} is missing; run {por.COMMAND} --check --write"
    check = json.loads(por.CHECK_RECORD.read_text())
    record = json.loads(json.dumps(por.study(por.load(names=NAMES), BOUNDS, RAMPS)))
    assert check["design"] == record["design"], f"the check run is of another design; run {por.COMMAND} --check --write"
    for name, predicted, simulated in por.comparisons(record, check):
        assert abs(por.agreement_pct(predicted, simulated)) <= 20, name


# THE PULL-UP'S OFFSET AND THE EXPECTED RELEASE

def test_pullup_offset_by_hand_at_tt():
    figures = por.load(names=NAMES)[0]
    pair = figures.mos["cmp_pair"]
    gm_na_per_v = pair["current_na"] * math.log(2) / (pair["vgs_2x_v"] - pair["vgs_v"])
    by_hand = 1000 * 100 * (0.42 / 20) / gm_na_per_v * 2.0
    assert por.pullup_offset_mv(figures, 100, 2.0) == pytest.approx(by_hand, rel=1e-9)
    # twice the loop's current, twice the offset
    assert por.pullup_offset_mv(figures, 200, 2.0) == pytest.approx(2 * by_hand, rel=1e-9)


@pytest.mark.parametrize("edit, current", [({"vgs_2x_v": 0.6795418}, 100), ({"vgs_2x_v": 0.6}, 100), ({}, 0),
                                           ({}, -5)], ids=["flat", "falling", "no_current", "negative"])
def test_pullup_offset_refuses_a_garbled_pair_or_current(edit, current):
    figures = por.load(names=NAMES)[0]
    mos = dict(figures.mos, cmp_pair=dict(figures.mos["cmp_pair"], vgs_v=0.6795418, **edit))
    with pytest.raises(PorBudgetError):
        por.pullup_offset_mv(replace(figures, mos=mos), current, 2.0)


def test_expected_release_adds_the_pullup_and_the_release_ramp():
    record = por.study(por.load(names=NAMES), BOUNDS, RAMPS)
    tramp = record["release_tramp_s"]
    for entry_ in record["corners"].values():
        ramp = entry_["ramp_error_mv"][f"{tramp:g}"]
        assert entry_["pullup_offset_mv"] > 0
        assert entry_["release_expected_v"] == pytest.approx(
            entry_["release_v"] + (entry_["pullup_offset_mv"] + ramp) / 1000, abs=1e-9)


def test_pullup_sizes_are_the_blocks():
    from irilay.blocks import por as block

    assert por.PULL_UP_W_L == block.O1_PULL_UP
    assert por.MIRROR_W_L == block.LOOP_MIRROR

