import sys
from pathlib import Path

# CACE loads this file by its path, so the project may not be installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from irilay.measure import ron


def postprocess(results, conditions):
    cell, corner = conditions["DUT_name"], conditions["corner"]
    kind, width_um = ron.parse_cell(cell)
    hand = ron.hand_ron_ohm(ron.load_hand_table(), kind, corner, width_um)
    return {
        "ron_hand_ohm": [hand for _ in results["ron_ohm"]],
        "ron_error_pct": [ron.error_pct(value, hand) for value in results["ron_ohm"]],
    }
