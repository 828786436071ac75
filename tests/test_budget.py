import math
import tomllib

import pytest

from irilay.sizing import budget
from irilay.sizing.adc_study import FREQUENCY
from irilay.sizing.budget import ComparatorBudgetError

LOCKED = next(spec["max"] for spec in tomllib.loads(budget.LIMITS.read_text())["spec"]
              if spec["name"] == "control_current_rf")
FOUND = budget.budget()
STEP = 1e-3     # uA past a limit

LIMITS_TEXT = """\
[[spec]]
name = "control_current_rf"
figure = "ac.control_ua"
max = {limit}
unit = "uA"
"""


def limits(tmp_path, text):
    path = tmp_path / "rectifier.limits.toml"
    path.write_text(text)
    return path


# BUDGET from the locked row

def test_allowance_is_the_locked_row_less_the_bias_shared_by_two():
    assert FOUND.row_ua == LOCKED
    assert FOUND.comparator_ua == pytest.approx((LOCKED - budget.BIAS_UA) / 2)


def test_switched_capacitance_at_the_design_point_and_the_limit():
    assert FOUND.design_f == pytest.approx((budget.DESIGN_UA - budget.STATIC_UA) * 1e-6 / (3.5 * FREQUENCY))
    assert FOUND.limit_f == pytest.approx((FOUND.comparator_ua - budget.STATIC_UA) * 1e-6 / (3.5 * FREQUENCY))
    assert FOUND.design_nets == pytest.approx(FOUND.design_f / 9e-15)


def test_another_row_limit_moves_the_allowance(tmp_path):
    found = budget.budget(limits(tmp_path, LIMITS_TEXT.format(limit=50)))
    assert found.comparator_ua == pytest.approx((50 - budget.BIAS_UA) / 2)


@pytest.mark.parametrize("text, message", [
    ("[[spec\nname =", "not valid TOML"),
    ('[[spec]]\nname = "pce"\nmin = 70\n', "0 rows named control_current_rf"),
    (LIMITS_TEXT.format(limit=40) * 2, "2 rows named control_current_rf"),
    ('[[spec]]\nname = "control_current_rf"\nunit = "uA"\n', "no positive max"),
    (LIMITS_TEXT.format(limit='"forty"'), "no positive max"),
    (LIMITS_TEXT.format(limit="nan"), "no positive max"),
    (LIMITS_TEXT.format(limit=-40), "no positive max"),
    (LIMITS_TEXT.format(limit=40).replace('"uA"', '"mA"'), "not uA"),
    (LIMITS_TEXT.format(limit=20), "no more than the 12 uA design point"),
])
def test_garbled_limits_are_refused(tmp_path, text, message):
    with pytest.raises(ComparatorBudgetError, match=message):
        budget.budget(limits(tmp_path, text))


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(ComparatorBudgetError, match="missing"):
        budget.budget(tmp_path / "absent.toml")


# CANDIDATE at each limit

@pytest.mark.parametrize("static, switched, design, limit", [
    (budget.STATIC_UA - STEP, 8.0, True, True),
    (budget.STATIC_UA + STEP, 8.0 - 2 * STEP, False, True),
    (3.0, budget.DESIGN_UA - 3.0 - STEP, True, True),
    (3.0, budget.DESIGN_UA - 3.0 + STEP, False, True),
    (3.0, FOUND.comparator_ua - 3.0 - STEP, False, True),
    (3.0, FOUND.comparator_ua - 3.0 + STEP, False, False),
])
def test_each_limit_just_met_and_just_missed(static, switched, design, limit):
    verdict = budget.judge(static, switched, found=FOUND)
    assert (verdict.design_met, verdict.limit_met) == (design, limit)


def test_margins():
    verdict = budget.judge(3.0, 10.0, found=FOUND)
    assert verdict.static_margin_ua == pytest.approx(1.0)
    assert verdict.design_margin_ua == pytest.approx(-1.0)
    assert verdict.limit_margin_ua == pytest.approx(FOUND.comparator_ua - 13.0)


def test_capacitance_and_swing_give_the_same_charge():
    verdict = budget.judge(2.0, capacitance_f=0.2e-12, swing_v=3.5, found=FOUND)
    assert verdict.switched_ua == pytest.approx(0.2e-12 * 3.5 * FREQUENCY * 1e6)


@pytest.mark.parametrize("order", [1, -1])
def test_rows_of_switched_charge_are_summed(order):
    rows = [("below", 20e-15, 3.3, 1.5e-6), ("ramp", 10e-15, 2.0, 0.25e-6)][::order]
    assert budget.judge(1.0, rows, found=FOUND).switched_ua == pytest.approx(1.75)


@pytest.mark.parametrize("arguments, message", [
    ((-0.1, 5.0), "below zero"),
    ((math.nan, 5.0), "not a finite number"),
    ((None, 5.0), "not a number"),
    ((True, 5.0), "not a number"),
    (("4", 5.0), "not a number"),
    ((4.0, -5.0), "below zero"),
    ((4.0, math.inf), "not a finite number"),
    ((4.0, None), "either the switched-charge sum or the switched capacitance"),
    ((4.0, [("below", 1e-15, 3.0, -1e-6)]), "below zero"),
    ((4.0, [("below", 1e-15)]), "not a \\(net, farads, volts, amperes\\) row"),
])
def test_bad_candidate_is_refused(arguments, message):
    with pytest.raises(ComparatorBudgetError, match=message):
        budget.judge(*arguments, found=FOUND)


@pytest.mark.parametrize("keywords, message", [
    ({"capacitance_f": 1e-13}, "needs its swing"),
    ({"capacitance_f": 1e-13, "swing_v": -3.5}, "below zero"),
    ({"capacitance_f": math.nan, "swing_v": 3.5}, "not a finite number"),
    ({"switched": 5.0, "capacitance_f": 1e-13, "swing_v": 3.5}, "not both"),
    ({"switched": 5.0, "swing_v": 3.5}, "goes with a switched capacitance"),
])
def test_bad_capacitance_form_is_refused(keywords, message):
    with pytest.raises(ComparatorBudgetError, match=message):
        budget.judge(4.0, found=FOUND, **keywords)


def test_empty_rows_are_refused():
    with pytest.raises(ComparatorBudgetError, match="no switched-charge rows"):
        budget.judge(4.0, [], found=FOUND)


# COMMAND

def test_command_prints_the_budget(capsys):
    assert budget.main([]) == 0
    out = capsys.readouterr().out
    assert f"comparator_ua = {FOUND.comparator_ua:.2f}" in out
    assert f"limit_pf = {FOUND.limit_f * 1e12:.3f}" in out


@pytest.mark.parametrize("switched, status", [(FOUND.comparator_ua - 4.0 - STEP, 0),
                                              (FOUND.comparator_ua - 4.0 + STEP, 1)])
def test_command_fails_a_candidate_past_the_limit(capsys, switched, status):
    assert budget.main(["--static", "4", "--switched", str(switched)]) == status


@pytest.mark.parametrize("argv, message", [(["--switched", "5"], "needs its static branch current"),
                                           (["--static", "nan", "--switched", "5"], "not a finite number"),
                                           (["--static", "4", "--capacitance", "1e-13"], "needs its swing")])
def test_command_refuses_a_bad_candidate(capsys, argv, message):
    assert budget.main(argv) == 1
    assert message in capsys.readouterr().err


def test_command_refuses_missing_limits(tmp_path, capsys):
    assert budget.main(["--limits", str(tmp_path / "absent.toml")]) == 1
    assert "missing" in capsys.readouterr().err
