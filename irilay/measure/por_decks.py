import sys
from pathlib import Path

from . import MeasureError, decks
from ..xschem import Pin

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches" / "por"
BLOCK_SYMBOL = ROOT / "xschem" / "por.sym"
CELL = "por"
PORTS = [Pin("vdd", "inout"), Pin("gnd", "inout"), Pin("rst_n", "out")]
TITLES = {
    "ramp": "reset on a ramp of vdd from 0 to 4 V in tramp and back, 50 fF on rst_n",
    "droop": "reset settled at vstart, three 300 mV droops of 50 ns with 5 ns edges, 10 us apart",
    "droop_low": "reset settled above_mv over the release it has just measured, then the droops of the droop bench",
    "quiescent": "reset supply current at vdd",
    "fast_hold": "reset on a 1 us ramp of vdd to 3.3 V that then holds for 20 us, 50 fF on rst_n",
    "outage": "reset powered up, then vdd down to 0 V in tfall, toff there and back to 3.3 V in treturn, 50 fF on rst_n",
}
COMMAND = "python3 -m irilay.measure.por_decks"
ORIGIN = "irilay.measure.por_decks"
INSTANCE = f"x1 vdd 0 rst_n {CELL}"


class DeckError(MeasureError):
    pass


def block_symbol(folder):
    return decks.block_symbol(folder, CELL, PORTS, BLOCK_SYMBOL, ORIGIN, DeckError)


def deck(bench):
    return decks.deck(bench, TITLES, BENCH_DIR, BLOCK_SYMBOL, CELL, PORTS, INSTANCE, ORIGIN, COMMAND, DeckError)


def write_decks(benches=tuple(TITLES), folder=None):
    return decks.write_decks(deck, benches, BENCH_DIR if folder is None else folder)


def main(argv=None):
    return decks.main(argv, COMMAND, "Netlist the reset's testbenches into the decks beside them.", TITLES,
                      write_decks, DeckError)


if __name__ == "__main__":
    sys.exit(main())
