import json
from pathlib import Path

import pytest

from irilay.sizing import check, rectifier
from irilay.sizing.tables import load_corners

RECORD = json.loads(check.RECORD.read_text()) if check.RECORD.is_file() else None
COMPARISONS = check.comparisons(RECORD) if RECORD else []
PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
LISTED_MISSES = {
    "reverse charge, comparator 1 ns late (%)": (
        "irilay:sizing:reverse_model",
        "the model leaves out the gate charge that leaves the switch's drain as its gate rises"),
}


def test_record_exists_and_matches_the_sizing():
    assert RECORD is not None, f"{check.RECORD} is missing; run {check.COMMAND}"
    bounds, names = rectifier.limits()
    wp, wn, _ = rectifier.size(load_corners(names, RECORD["comparator"]), bounds)
    assert (RECORD["widths_um"]["pmos"], RECORD["widths_um"]["nmos"]) == (wp, wn), \
        f"the record is of other widths; run {check.COMMAND}"


@pytest.mark.parametrize("name, predicted, simulated", [
    pytest.param(*row, marks=pytest.mark.xfail(strict=True, reason=LISTED_MISSES[row[0]][1]))
    if row[0] in LISTED_MISSES else row
    for row in COMPARISONS
], ids=[row[0] for row in COMPARISONS])
def test_prediction_agrees_with_simulation_at_tt(name, predicted, simulated):
    assert abs(check.agreement_pct(predicted, simulated)) <= check.AGREEMENT_PCT


def test_every_listed_miss_has_its_pending_row():
    keys = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}
    missing = [key for key, _ in LISTED_MISSES.values() if key not in keys]
    assert not missing, f"listed misses without a row in signoff/pending: {missing}"


@pytest.mark.parametrize("predicted, simulated, inside", [
    (120.0, 100.0, True), (120.1, 100.0, False), (80.0, 100.0, True), (79.9, 100.0, False),
    (-1.2, -1.0, True), (-1.21, -1.0, False),
])
def test_agreement_limit(predicted, simulated, inside):
    assert (abs(check.agreement_pct(predicted, simulated)) <= check.AGREEMENT_PCT) is inside


def test_zero_simulation_cannot_be_compared():
    with pytest.raises(check.CheckError):
        check.agreement_pct(1.0, 0.0)
