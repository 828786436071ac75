import json
import math

import pytest

from irilay.sizing import choice
from irilay.sizing.choice import ChoiceError

CORNERS = choice.CORNERS
LIMITS = [("pce", "ac.pce_pct", 70, None), ("reverse_charge", "burst.reverse_pct", None, 2),
          ("control_current_rf", "ac.full_ua", None, 40), ("turn_off_early", "cmp_ac.t_off_max_ns", None, 0.0)]


def record(pce=80.0, reverse=0.5, full=30.0, t_off=-0.3, **at):
    corners = {}
    for corner in CORNERS:
        values = {"ac.pce_pct": [pce], "burst.reverse_pct": [reverse], "ac.full_ua": [full],
                  "cmp_ac.t_off_max_ns": [t_off]}
        values.update(at.get(corner, {}))
        corners[corner] = values
    return {"corners": corners}


# ROWS

def test_the_rows_come_from_the_locked_limits_with_the_current_counted_in_full():
    rows = {name: (figure, low, high) for name, figure, low, high in choice.rows()}
    assert rows["control_current_rf"] == ("ac.full_ua", None, 40)
    assert rows["reverse_charge"] == ("burst.reverse_pct", None, 2)
    assert rows["turn_off_early"] == ("cmp_ac.t_off_max_ns", None, 0.0)
    assert "area" not in rows


def test_unreadable_limits_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("spec = [[[")
    with pytest.raises(ChoiceError, match="cannot read the rows"):
        choice.rows(path)


# JUDGEMENT

def test_a_candidate_inside_every_row_misses_nothing():
    missed, current = choice.judge(record()["corners"], LIMITS)
    assert missed == [] and current == 30.0


@pytest.mark.parametrize("changes, row", [({"pce": 69.99}, "pce"), ({"reverse": 2.01}, "reverse_charge"),
                                          ({"full": 40.01}, "control_current_rf"), ({"t_off": 0.01}, "turn_off_early")])
def test_a_figure_just_past_its_limit_is_a_miss(changes, row):
    missed, _ = choice.judge(record(**changes)["corners"], LIMITS)
    assert {name for name, _, _ in missed} == {row}


def test_a_figure_on_its_limit_is_met():
    missed, _ = choice.judge(record(pce=70.0, reverse=2.0, full=40.0, t_off=0.0)["corners"], LIMITS)
    assert missed == []


def test_the_worse_of_two_polarities_is_judged_in_either_order():
    for values in ([93.5, 69.0], [69.0, 93.5]):
        missed, _ = choice.judge(record(ss_cold={"ac.pce_pct": values})["corners"], LIMITS)
        assert missed == [("pce", "ss_cold", 69.0)]


def test_a_missing_or_garbled_figure_is_a_miss():
    corners = record()["corners"]
    del corners["ff_hot"]["burst.reverse_pct"]
    corners["tt"]["ac.pce_pct"] = [math.nan]
    missed, _ = choice.judge(corners, LIMITS)
    assert ("reverse_charge", "ff_hot", None) in missed
    assert [name for name, corner, value in missed if corner == "tt"] == ["pce"]


def test_the_worst_corner_sets_the_current():
    missed, current = choice.judge(record(ff_hot={"ac.full_ua": [36.0]})["corners"], LIMITS)
    assert current == 36.0


# CHOICE

def table(**records):
    return {"candidates": records}


def test_the_lower_current_wins_among_those_that_meet_every_row_in_either_order():
    a, b = record(full=31.0), record(full=29.0)
    assert choice.choose(table(cmp_a=a, cmp_b=b), LIMITS)[0] == "cmp_b"
    assert choice.choose(table(cmp_b=b, cmp_a=a), LIMITS)[0] == "cmp_b"


def test_meeting_every_row_beats_a_lower_current():
    assert choice.choose(table(cmp_a=record(full=20.0, reverse=3.0), cmp_b=record(full=35.0)), LIMITS)[0] == "cmp_b"
    assert choice.choose(table(cmp_b=record(full=35.0), cmp_a=record(full=20.0, reverse=3.0)), LIMITS)[0] == "cmp_b"


def test_the_reference_design_is_never_chosen():
    chosen, verdicts = choice.choose(table(cmp_adc=record(full=10.0), cmp_b=record(full=35.0, pce=60.0)), LIMITS)
    assert chosen == "cmp_b" and verdicts["cmp_b"][0]


def test_a_table_of_the_reference_alone_is_refused():
    with pytest.raises(ChoiceError, match="no candidate besides the reference"):
        choice.choose(table(cmp_adc=record()), LIMITS)


# RECORDS

def test_figures_are_read_from_every_run_and_merged_by_corner(tmp_path):
    for run, lines in {"dc/tt_polarity_1": "efficiency_pct = 9.75e+01\nDoing analysis at TEMP = 27.0",
                       "dc/tt_polarity_-1": "efficiency_pct = 9.70e+01",
                       "ac/tt": "p_in   =  7.6e-03 from=  1.4e-06 to=  2.9e-06\npce_pct = 8.2e+01"}.items():
        folder = tmp_path / "spec" / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(lines + "\n")
    (tmp_path / "spec" / "ac" / "tt" / "post.log").write_text("reverse_pct = 0.25\n")
    merged = choice.at_corner(choice.read_figures(tmp_path), "tt")
    assert sorted(merged["dc.efficiency_pct"]) == [97.0, 97.5]
    assert merged["ac.pce_pct"] == [82.0] and merged["ac.reverse_pct"] == [0.25]
    assert "ac.p_in" not in merged


def test_a_missing_run_folder_is_refused(tmp_path):
    with pytest.raises(ChoiceError, match="is missing"):
        choice.read_figures(tmp_path / "none")


def test_a_garbled_table_is_refused(tmp_path):
    path = tmp_path / "candidates.json"
    path.write_text(json.dumps({"candidates": {"cmp_b": {"corners": {"tt": {"ac.pce_pct": ["high"]}}}}}))
    with pytest.raises(ChoiceError, match="not a table"):
        choice.load(path)
    path.write_text("{")
    with pytest.raises(ChoiceError, match="not JSON"):
        choice.load(path)
    with pytest.raises(ChoiceError, match="is missing"):
        choice.load(tmp_path / "none.json")


# BRANCH BOUND

def branches(bench, block_a, block_b):
    return {corner: {"cmp_ac.branch_ua": [bench[i]], "ac.branch_a_ua": [block_a[i]], "ac.branch_b_ua": [block_b[i]]}
            for i, corner in enumerate(CORNERS)}


def test_the_bound_takes_the_worst_bench_corner_with_its_allowance():
    bound, shortfall, rows = choice.branch_bound(branches((3.0, 2.8, 3.3), (2.9, 2.7, 3.2), (2.95, 2.75, 3.25)))
    # 3.3 x 1.25 = 4.125, rounded up to 4.5
    assert bound == 4.5 and shortfall == 0.0
    assert rows["ff_hot"] == (3.3, 3.25, pytest.approx(-0.05))


def test_the_shortfall_is_the_largest_over_corners_and_sides_in_either_order():
    for a, b in (((3.0, 2.8, 3.6), (3.1, 2.8, 3.4)), ((3.1, 2.8, 3.4), (3.0, 2.8, 3.6))):
        _, shortfall, _ = choice.branch_bound(branches((3.0, 2.8, 3.3), a, b))
        assert shortfall == pytest.approx(0.3)


def test_a_missing_or_negative_branch_is_refused():
    record = branches((3.0, 2.8, 3.3), (2.9, 2.7, 3.2), (2.9, 2.7, 3.2))
    del record["tt"]["cmp_ac.branch_ua"]
    with pytest.raises(ChoiceError, match="no branch figures"):
        choice.branch_bound(record)
    with pytest.raises(ChoiceError, match="not a non-negative"):
        choice.branch_bound(branches((3.0, -2.8, 3.3), (2.9, 2.7, 3.2), (2.9, 2.7, 3.2)))


def test_the_drawn_bound_is_the_worst_corner_rounded_up_in_either_order():
    assert choice.drawn_bound({"tt": 4.9, "ss_cold": 4.2, "ff_hot": 5.9}) == 6.0
    assert choice.drawn_bound({"tt": 5.9, "ss_cold": 4.2, "ff_hot": 4.9}) == 6.0
    # on a step it stays, just past it goes up a step
    assert choice.drawn_bound({"tt": 5.5, "ss_cold": 4.2, "ff_hot": 4.9}) == 5.5
    assert choice.drawn_bound({"tt": 5.501, "ss_cold": 4.2, "ff_hot": 4.9}) == 6.0


@pytest.mark.parametrize("branches, message", [
    ({"tt": 4.9, "ss_cold": 4.2}, "no drawn branch figure at ff_hot"),
    ({"tt": 4.9, "ss_cold": -0.1, "ff_hot": 5.0}, "not a non-negative"),
    ({"tt": "4.9", "ss_cold": 4.2, "ff_hot": 5.0}, "not a non-negative"),
    ({"tt": float("nan"), "ss_cold": 4.2, "ff_hot": 5.0}, "not a non-negative"),
], ids=["missing", "negative", "text", "nan"])
def test_a_missing_or_garbled_drawn_branch_is_refused(branches, message):
    with pytest.raises(ChoiceError, match=message):
        choice.drawn_bound(branches)


def test_the_tightened_limit_takes_twice_each():
    assert choice.tightened(40, 4.5, 0.3) == pytest.approx(30.4)
    with pytest.raises(ChoiceError, match="leaves nothing"):
        choice.tightened(40, 20.0, 0.0)


# START

def settled(tt, ss_cold, ff_hot):
    return {"tt": {"settle.settled_v": [tt]}, "ss_cold": {"settle.settled_v": [ss_cold]},
            "ff_hot": {"settle.settled_v": [ff_hot]}}


def test_the_start_is_the_lowest_settled_storage_rounded_down_in_any_order():
    assert choice.start_from(settled(3.414, 3.442, 3.398)) == 3.39
    assert choice.start_from(settled(3.398, 3.442, 3.414)) == 3.39
    # a level on the grid stays there
    assert choice.start_from(settled(3.41, 3.44, 3.40)) == 3.40


def test_a_settling_run_without_a_level_is_refused():
    record = settled(3.4, 3.4, 3.4)
    del record["ff_hot"]["settle.settled_v"]
    with pytest.raises(ChoiceError, match="no settled storage"):
        choice.start_from(record)
    with pytest.raises(ChoiceError, match="not a storage level"):
        choice.start_from(settled(0.2, 3.4, 3.4))


# THE RECORDED CHOICE

def test_the_recorded_study_chooses_the_comparator_that_the_build_and_the_configuration_hold():
    import tomllib
    from pathlib import Path

    from irilay.blocks import blocks
    from irilay.build import ordered
    from irilay.measure import comparator as comparator_bench

    root = Path(__file__).resolve().parents[1]
    table = choice.load()
    chosen, verdicts = choice.choose(table, choice.rows())
    assert chosen in {block.name for block in ordered(blocks())}
    assert chosen == choice.DRAWN
    config = tomllib.loads((root / "signoff" / "rectifier.toml").read_text())
    rows = {spec["name"]: spec for spec in config["spec"]}
    _, shortfall, _ = choice.branch_bound(table["candidates"][chosen]["corners"])
    # drawn now, so B is the extracted cell's
    bound = choice.drawn_bound()
    assert rows["cmp_branch"]["max"] == bound and rows["cmp_branch"]["cell"] == chosen
    limit = choice.tightened(choice.locked_limit("control_current_rf"), bound, shortfall)
    # written to a tenth of a microampere, never above the limit it is derived from
    assert limit - 0.1 < rows["control_current_rf_pin"]["max"] <= limit
    bench = next(bench for bench in config["bench"] if bench["name"] == "edge_ac")
    assert bench["cell"] == chosen and bench["deck"].endswith(comparator_bench.deck_name("ac", chosen))


def test_the_note_holds_the_generated_table():
    from pathlib import Path

    note = (Path(__file__).resolve().parents[1] / "doc" / "rectifier_sizing.md").read_text()
    table = choice.load()
    chosen, verdicts = choice.choose(table, choice.rows())
    generated = choice.markdown(table, chosen, verdicts)
    assert generated in note, "run python3 -m irilay.sizing.choice and copy build/sizing/choice.md into the note"
