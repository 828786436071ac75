import sys
from pathlib import Path

from . import MeasureError, decks
from ..xschem import Pin

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches" / "rectifier"
BLOCK_SYMBOL = ROOT / "xschem" / "rectifier.sym"
CELL = "rectifier"
PORTS = [Pin("ra", "inout"), Pin("rb", "inout"), Pin("vout", "inout"), Pin("gnd", "inout"), Pin("vctl", "inout"),
         Pin("dis", "in")]
TITLES = {
    "ac": "rectifier at 13.56 MHz and 3.8 V peak, 1 mA, 10 nF through the package, vout, vctl and the storage "
          "from 3.34 V, just under the steady state",
    "dc": "rectifier from vdd across the rails, polarity 1 or -1, 1 mA",
    "dcstart": "rectifier from vdd across the rails, polarity 1 or -1, vout and vctl from 0 V into 10 nF and 1 mA",
    "data": "rectifier in the data phase, dis high, storage held at vdd, rails floating at mid-level with crail each, "
            "a 50 mV ternary pattern at 10 Mb/s",
    "resume": "rectifier leaving the data phase, storage 10 nF at 3.0 V and 1 mA, rails driven to vdd, dis falls",
    "start": "rectifier from 0 V at 13.56 MHz and 3.8 V peak into 10 nF through the package, no load",
    "burst": "rectifier at 13.56 MHz and 3.8 V peak, 10 nF through the package, vout, vctl and the storage from "
             "3.34 V, just under the steady state, 2 mA PRBS5 bursts at 10 Mb/s across the block's vout and gnd",
}
COMMAND = "python3 -m irilay.measure.rectifier_decks"
ORIGIN = "irilay.measure.rectifier_decks"
INSTANCE = f"x1 ra rb vout node_gnd vctl dis {CELL}"

# BURST LOAD: a one draws 2 mA, bits of 100 ns, edges of 1 ns from each bit boundary
BURST_BIT_NS = 100
BURST_EDGE_NS = 1
BURST_ONE = "2m"
BURST_BITS = 47                 # the run's 63 RF cycles, 4.65 us


class DeckError(MeasureError):
    pass


def prbs5():
    """One period of PRBS5 (x^5 + x^3 + 1), from all ones."""
    state = [1] * 5
    bits = []
    for _ in range(31):
        bits.append(state[4])
        state = [state[4] ^ state[2]] + state[:4]
    return bits


def burst_load(bits=None, count=BURST_BITS):
    """The burst bench's load as a PWL of `count` bits of the repeated pattern; its value in burst.sch.

    ngspice takes no repeat (r=) on a current source, so the pattern is written out for the whole run.
    """
    pattern = prbs5() if bits is None else bits
    bits = [pattern[index % len(pattern)] for index in range(count)]
    level = {0: "0", 1: BURST_ONE}
    points = [(0, bits[0])]
    for index in range(1, count):
        if bits[index] != bits[index - 1]:
            start = index * BURST_BIT_NS
            points += [(start, bits[index - 1]), (start + BURST_EDGE_NS, bits[index])]
    points.append((count * BURST_BIT_NS, bits[-1]))
    pairs = " ".join(f"{time}n {level[bit]}" if time else f"0 {level[bit]}" for time, bit in points)
    return f"PWL({pairs})"


def block_symbol(folder):
    return decks.block_symbol(folder, CELL, PORTS, BLOCK_SYMBOL, ORIGIN, DeckError)


def deck(bench):
    return decks.deck(bench, TITLES, BENCH_DIR, BLOCK_SYMBOL, CELL, PORTS, INSTANCE, ORIGIN, COMMAND, DeckError)


def write_decks(benches=tuple(TITLES), folder=None):
    return decks.write_decks(deck, benches, BENCH_DIR if folder is None else folder)


def main(argv=None):
    return decks.main(argv, COMMAND, "Netlist the rectifier's testbenches into the decks beside them.", TITLES,
                      write_decks, DeckError)


if __name__ == "__main__":
    sys.exit(main())
