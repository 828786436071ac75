from pathlib import Path

import pytest

from irilay.blocks.cell import mim, mos
from irilay.measure import comparator as comparator_bench
from irilay.sizing import candidates, wiring
from irilay.sizing.candidates import CandidateError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """** a made-up comparator
.subckt cmp_x rail vout gp vctl gnd nbias vdrv
*.PININFO rail:I vout:B
XM2 ref ref vout vctl sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
+ nrd='0.14 / W'
XM1 sense ref rail vctl sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XU1 sense nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4.2 nf=1
XD1 gp sense vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1
XC1 ref gnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends
.subckt other a vout
XR a vout vout vout sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1
.ends
"""


# SUBCIRCUIT

def test_a_missing_subcircuit_is_refused():
    with pytest.raises(CandidateError, match="no .subckt cmp_y"):
        candidates.split_pins(NETLIST, "cmp_y")


def test_a_subcircuit_without_ends_is_refused():
    with pytest.raises(CandidateError, match="has no .ends"):
        candidates.split_pins(NETLIST.split(".ends")[0], "cmp_x")


# PINS SPLIT

def test_the_rail_and_vout_pins_pass_through_zero_volt_sources():
    text = candidates.split_pins(NETLIST, "cmp_x")
    lines = text.splitlines()
    assert lines[2:4] == ["VBV vout vout_c 0", "VBR rail rail_c 0"]
    assert "XM2 ref ref vout_c vctl" in text and "XM1 sense ref rail_c vctl" in text
    # the port list, the comments and the other subcircuit keep their names
    assert lines[1] == ".subckt cmp_x rail vout gp vctl gnd nbias vdrv"
    assert "XR a vout vout vout" in text
    assert "+ nrd='0.14 / W'" in text


def test_a_port_missing_from_the_subcircuit_is_refused():
    with pytest.raises(CandidateError, match="has no port rail"):
        candidates.split_pins(NETLIST, "other")


# PLANNED PLACEMENT

def devices():
    return [mos("A", "p", "x", "in", "vctl", "vctl", 4, 0.5), mos("B", "n", "x", "in", "gnd", "gnd", 2, 0.5),
            mos("C", "p", "gp", "x", "vdrv", "vdrv", 48, 0.5, 4), mim("K", "x", "gnd", 3, 3)]


def test_devices_are_laid_in_table_order_and_fold_at_the_row_width():
    placement = candidates.planned_placement(devices(), row_width=12)
    # A is 2.5 um by 6 um, B 2.5 by 4; C (4 fingers of 1.5 um, 7 um by 14 um) folds to a second row below A
    assert placement["A"] == (1.25, 3.0)
    assert placement["B"] == (4.75, 2.0)
    assert placement["C"] == (3.5, 7.0 + 7.0)
    assert placement["K"] == (7.0 + 1.0 + 1.5, 7.0 + 1.5)


def test_the_estimate_leaves_the_ports_out_and_sums_each_net_by_hand():
    cell = type("Cell", (), {"devices": lambda self: devices()})()
    caps = candidates.estimated_wiring(cell)
    assert set(caps) == {"x", "in"}
    placement = candidates.planned_placement(devices())
    xs = [placement[ref][0] for ref in "ABCK"]
    ys = [placement[ref][1] for ref in "ABCK"]
    # x is on A and B drains, C's gate and K's top plate: four pins
    track = max(xs) - min(xs) + max(ys) - min(ys) + 4 * wiring.STUB_UM
    assert caps["x"] == pytest.approx(track * wiring.PER_UM_F + 4 * wiring.VIAS_PER_PIN * wiring.PER_VIA_F)


# AC DECK

def test_the_ac_deck_prints_the_branches_and_the_full_current():
    deck = candidates.split_ac((ROOT / "benches" / "rectifier" / "ac.sp").read_text())
    assert "i(v.x1.xca.vbv) i(v.x1.xca.vbr) i(v.x1.xcb.vbv) i(v.x1.xcb.vbr)" in deck
    assert "let full_ua = control_ua + branch_ua" in deck
    # the branch means share the control current's window
    window = deck.split("meas tran control_mean avg i(vmc) ")[1].split("\n")[0]
    assert f"meas tran rail_b avg i(v.x1.xcb.vbr) {window}" in deck
    assert deck.index("let control_ua") < deck.index("let full_ua") < deck.index("print branch_a_ua")


def test_an_ac_deck_without_a_control_figure_is_refused():
    deck = (ROOT / "benches" / "rectifier" / "ac.sp").read_text().replace("let control_ua", "let other_ua")
    with pytest.raises(CandidateError, match="control_ua"):
        candidates.split_ac(deck)


# CANDIDATES

def test_an_unknown_candidate_is_refused():
    with pytest.raises(CandidateError, match="unknown comparator 'cmp_nothing'"):
        candidates.comparator("cmp_nothing")


def test_the_candidate_bench_feeds_the_driver_and_the_bias_apart():
    deck = comparator_bench.deck("ac", "cmp_x")
    assert "XBIAS vctl 0 nbias 0 rectifier_bias" in deck
    assert "X1 railpin vout gp vctl 0 nbias vdrv cmp_x" in deck
    assert "XSW rail gsw vsw vsw sky130_fd_pr__pfet_g5v0d10v5 W=280 L=0.5 nf=14" in deck
    assert "i(vdrv) i(vg)" in deck and "IBIAS" not in deck


def test_the_first_comparator_bench_is_unchanged():
    for bench in comparator_bench.FIGURES:
        assert comparator_bench.deck(bench) == (ROOT / "benches" / "rectifier" / f"cmp_{bench}.sp").read_text()


# START AND SETTLING

def test_a_deck_restarts_every_node_of_its_ic_line():
    deck = candidates.restart((ROOT / "benches" / "rectifier" / "burst.sp").read_text(), 3.39)
    line = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "3.34" not in line and line.count("=3.39") == 9


@pytest.mark.parametrize("volts", [2.49, 3.81])
def test_a_start_outside_the_storage_range_is_refused(volts):
    with pytest.raises(CandidateError, match="outside the storage's range"):
        candidates.restart((ROOT / "benches" / "rectifier" / "ac.sp").read_text(), volts)


def test_a_deck_without_one_ic_line_is_refused():
    with pytest.raises(CandidateError, match="0 .ic lines"):
        candidates.restart("* title\ntran 1n 1u\n", 3.4)


def test_the_settling_deck_runs_80_cycles_and_reads_the_last_20():
    deck = candidates.settle_deck(candidates.split_ac((ROOT / "benches" / "rectifier" / "ac.sp").read_text()))
    period = 1 / 13.56e6
    assert f"tran 100p {80 * period:.10e} 0 100p" in deck
    assert f"meas tran storage_mean avg v(sp) from={60 * period:.10e} to={80 * period:.10e}" in deck
    assert "print settled_v settled_drift_mv" in deck


def test_a_settling_deck_needs_a_tran_line():
    with pytest.raises(CandidateError, match="no 'tran"):
        candidates.settle_deck("* title\nlet control_ua = 1e6 * control_mean\n")
