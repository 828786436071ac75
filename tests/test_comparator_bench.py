import json
import math

import numpy as np
import pytest

from irilay.measure import comparator
from irilay.measure.comparator import ComparatorError
from irilay.measure.comparator import AC_CYCLES
from irilay.sizing.adc_study import DC_TIMES, FREQUENCY, PERIOD, TABLE, V_PEAK

VDD = 3.3
LEVEL = 2.3
AC_STEP = 25e-12
DC_STEP = 2e-9
REFERENCE_LINE = ("cmp_ac tt: t_on_ns=3.2566, t_off_ns=-0.47573, t_off_min_ns=-0.734, "
                  "t_off_max_ns=-0.21707, settle_cycle=7")


def gate_pulse(t, on, off, level, slope):
    """Gate low between on and off, passing level exactly at both, with linear edges."""
    distance = np.maximum(on - t, t - off)
    return np.clip(level + slope * distance, 0, VDD)


# SYNTHETIC AC RUN

def rail_crossings():
    phase = math.asin(VDD / V_PEAK) / (2 * math.pi)
    cycle = np.arange(AC_CYCLES)
    return (cycle + phase) * PERIOD, (cycle + 0.5 - phase) * PERIOD


def ac_wave(on_ns, off_ns, skip=(), level=LEVEL):
    t = np.arange(0, AC_CYCLES * PERIOD, AC_STEP)
    rail = np.maximum(0, V_PEAK * np.sin(2 * np.pi * FREQUENCY * t))
    gate = np.full_like(t, VDD)
    rising, falling = rail_crossings()
    for k in range(AC_CYCLES):
        if k in skip:
            continue
        on, off = rising[k] + on_ns[k] * 1e-9, falling[k] + off_ns[k] * 1e-9
        gate = np.minimum(gate, gate_pulse(t, on, off, level, VDD / 250e-12))
    return {"t": t, "rail": rail, "gp": gate}


def pattern(values, start=(), cycles=AC_CYCLES):
    return list(start) + [values[k % len(values)] for k in range(len(start), cycles)]


ON_NS = pattern([3.1, 3.3, 3.4, 3.2])
OFF_NS = pattern([-0.7, -0.5, -0.2, -0.45], start=[1.5] * 5)


def test_ac_figures_as_built():
    figures = comparator.ac_figures(ac_wave(ON_NS, OFF_NS), VDD, LEVEL)
    # tail of 20 cycles is five whole patterns
    assert figures["t_on_ns"] == pytest.approx(3.25, abs=0.05)
    assert figures["t_off_ns"] == pytest.approx(-0.4625, abs=0.05)
    assert figures["t_off_min_ns"] == pytest.approx(-0.7, abs=0.05)
    assert figures["t_off_max_ns"] == pytest.approx(-0.2, abs=0.05)
    assert figures["settle_cycle"] == 5


@pytest.mark.parametrize("sign", [1, -1], ids=["late", "early"])
def test_turn_off_keeps_its_sign(sign):
    off_ns = pattern([sign * value for value in (0.2, 0.4, 0.3, 0.5)])
    figures = comparator.ac_figures(ac_wave(ON_NS, off_ns), VDD, LEVEL)
    assert figures["t_off_ns"] == pytest.approx(sign * 0.35, abs=0.05)
    low, high = sorted([sign * 0.2, sign * 0.5])
    assert figures["t_off_min_ns"] == pytest.approx(low, abs=0.05)
    assert figures["t_off_max_ns"] == pytest.approx(high, abs=0.05)


def test_missing_edge_in_the_last_cycles_fails():
    with pytest.raises(ComparatorError, match="missing"):
        comparator.ac_figures(ac_wave(ON_NS, OFF_NS, skip={AC_CYCLES - 20}), VDD, LEVEL)


def test_missing_edge_in_the_window_before_the_last_cycles_fails():
    with pytest.raises(ComparatorError, match="drifts by \\+nan"):
        comparator.ac_figures(ac_wave(ON_NS, OFF_NS, skip={AC_CYCLES - 21}), VDD, LEVEL)


def test_missing_edge_just_before_both_windows_reads():
    figures = comparator.ac_figures(ac_wave(ON_NS, OFF_NS, skip={AC_CYCLES - 41}), VDD, LEVEL)
    assert figures["settle_cycle"] == AC_CYCLES - 40
    assert figures["t_off_ns"] == pytest.approx(-0.4625, abs=0.05)


def test_unsettled_turn_off_fails():
    drifting = [-1.0 + 0.02 * k for k in range(AC_CYCLES)]
    with pytest.raises(ComparatorError, match="still drifts"):
        comparator.ac_figures(ac_wave(ON_NS, drifting), VDD, LEVEL)


@pytest.mark.parametrize("step, fails", [(0.007, False), (0.008, True), (-0.008, True)])
def test_drift_limit_either_side(step, fails):
    """A drift of 20 steps between the last two windows of 20 cycles: 0.14 ns passes, 0.16 ns fails, either sense."""
    drifting = [-0.5 + step * k for k in range(AC_CYCLES)]
    if fails:
        with pytest.raises(ComparatorError, match="still drifts"):
            comparator.ac_figures(ac_wave(ON_NS, drifting), VDD, LEVEL)
    else:
        comparator.ac_figures(ac_wave(ON_NS, drifting), VDD, LEVEL)


# CONTROL CURRENT

def rail_wave(period=PERIOD, cycles=AC_CYCLES, dropped=()):
    """The rectified rail over whole cycles; a dropped cycle stays under vout."""
    t = np.arange(0, cycles * period, AC_STEP)
    rail = np.maximum(0, V_PEAK * np.sin(2 * np.pi * t / period))
    for k in dropped:
        inside = (t >= k * period) & (t < (k + 1) * period)
        rail[inside] = np.minimum(rail[inside], VDD - 0.5)
    return {"t": t, "rail": rail}


def last_falls():
    """The rail's falls through vout that bound the settled window."""
    _, falling = rail_crossings()
    return falling[-21], falling[-1]


def test_settled_window_is_the_last_twenty_cycles():
    wave = rail_wave()
    start, stop = comparator.settled_window(wave["t"], wave["rail"], VDD)
    assert (start, stop) == pytest.approx(last_falls(), abs=1e-12)
    assert (stop - start) / PERIOD == pytest.approx(20, abs=1e-4)


def test_constant_current_drawn_reads_positive():
    wave = rail_wave()
    wave["i_vctl"] = np.full_like(wave["t"], -12e-6)
    window = comparator.settled_window(wave["t"], wave["rail"], VDD)
    assert comparator.control_ua(wave, *window) == pytest.approx(12.0, abs=1e-9)


def test_current_into_the_source_reads_negative():
    wave = rail_wave()
    wave["i_vctl"] = np.full_like(wave["t"], 3e-6)
    window = comparator.settled_window(wave["t"], wave["rail"], VDD)
    assert comparator.control_ua(wave, *window) == pytest.approx(-3.0, abs=1e-9)


def test_square_current_reads_its_mean():
    """30 uA for the first quarter of each RF cycle and 10 uA for the rest: 0.25 x 30 + 0.75 x 10 = 15 uA."""
    wave = rail_wave()
    phase = (wave["t"] / PERIOD) % 1
    wave["i_vctl"] = np.where(phase < 0.25, -30e-6, -10e-6)
    window = comparator.settled_window(wave["t"], wave["rail"], VDD)
    assert comparator.control_ua(wave, *window) == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("offset_ns, expected", [(1.0, 10.0 + 40.0 * 1e-9 / (20 * PERIOD)), (-1.0, 10.0)],
                         ids=["inside", "before"])
def test_window_starts_at_the_twenty_first_fall_from_the_end(offset_ns, expected):
    """50 uA until a step 1 ns either side of the window's start, 10 uA after it."""
    wave = rail_wave()
    start, _ = last_falls()
    wave["i_vctl"] = np.where(wave["t"] < start + offset_ns * 1e-9, -50e-6, -10e-6)
    window = comparator.settled_window(wave["t"], wave["rail"], VDD)
    assert comparator.control_ua(wave, *window) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("scale, fails", [(1.0004, False), (1.0006, True), (0.9994, True)])
def test_window_must_be_whole_cycles(scale, fails):
    """A rail of another period: 20 of its cycles are 20.008 RF cycles, or 20.012, or 19.988."""
    wave = rail_wave(period=PERIOD * scale)
    if fails:
        with pytest.raises(ComparatorError, match="not 20 whole ones"):
            comparator.settled_window(wave["t"], wave["rail"], VDD)
    else:
        comparator.settled_window(wave["t"], wave["rail"], VDD)


def test_rail_that_misses_a_cycle_fails():
    wave = rail_wave(dropped={AC_CYCLES - 5})
    with pytest.raises(ComparatorError, match="span 21.000 RF cycles"):
        comparator.settled_window(wave["t"], wave["rail"], VDD)


@pytest.mark.parametrize("cycles, fails", [(21, False), (20, True)])
def test_run_too_short_for_the_window_fails(cycles, fails):
    wave = rail_wave(cycles=cycles)
    if fails:
        with pytest.raises(ComparatorError, match="20 times, too few"):
            comparator.settled_window(wave["t"], wave["rail"], VDD)
    else:
        comparator.settled_window(wave["t"], wave["rail"], VDD)


@pytest.mark.parametrize("shift", [-1e-12, 1e-12], ids=["before_the_run", "past_the_run"])
def test_window_not_covered_by_the_wave_fails(shift):
    wave = rail_wave()
    wave["i_vctl"] = np.full_like(wave["t"], -12e-6)
    start, stop = (wave["t"][0] + shift, wave["t"][-1]) if shift < 0 else (wave["t"][0], wave["t"][-1] + shift)
    with pytest.raises(ComparatorError, match="outside the run"):
        comparator.control_ua(wave, start, stop)
    assert comparator.control_ua(wave, wave["t"][0], wave["t"][-1]) == pytest.approx(12.0)


def test_wave_without_the_vctl_current_fails():
    wave = rail_wave()
    with pytest.raises(ComparatorError, match="no vctl current"):
        comparator.control_ua(wave, *last_falls())


def test_vctl_current_that_is_not_a_number_fails():
    wave = rail_wave()
    wave["i_vctl"] = np.full_like(wave["t"], -12e-6)
    start, stop = last_falls()
    wave["i_vctl"][np.searchsorted(wave["t"], (start + stop) / 2)] = math.nan
    with pytest.raises(ComparatorError, match="not a finite number"):
        comparator.control_ua(wave, start, stop)


# SYNTHETIC DC RUN

DC_RAIL = ([0, 1e-6, 3e-6, 13e-6, 13.01e-6, 33e-6, 53e-6],
           [0, 0, VDD + 0.02, VDD + 0.02, VDD - 0.05, VDD + 0.05, VDD - 0.05])
STATIC_WINDOW = (7.5e-6, 13.5e-6)


def sweep_up_time(offset_mv):
    """When the rail of the rising sweep stands offset_mv above vout."""
    start, stop = DC_TIMES["sweep_up"]
    return start + (offset_mv / 1000 + 0.05) / 0.1 * (stop - start)


def dc_wave(on_at=sweep_up_time(-7.0), hold_off=13.005e-6, level=LEVEL):
    t = np.arange(0, 53e-6 + DC_STEP / 2, DC_STEP)
    rail = np.interp(t, *DC_RAIL)
    slope = VDD / 50e-9
    gate = gate_pulse(t, 2.5e-6, hold_off, level, slope)
    if on_at is not None:
        gate = np.minimum(gate, gate_pulse(t, on_at, 33e-6 + 0.62 * 20e-6, level, slope))
    inside = (t > STATIC_WINDOW[0]) & (t < STATIC_WINDOW[1])
    return {"t": t, "rail": rail, "gp": gate,
            "i_vout": np.where(inside, -2e-6, 30e-6),
            "i_vctl": np.where(inside, -5e-6, -40e-6),
            "i_rail": np.where(inside, 1.5e-6, -20e-6),
            "i_switch": np.zeros_like(t)}


def test_dc_figures_as_built():
    figures = comparator.dc_figures(dc_wave(), VDD, LEVEL)
    assert figures["offset_mv"] == pytest.approx(-7.0, abs=0.5)
    # drawn from vctl and vout (sources deliver negative current) and into the rail pin
    assert figures["static_ua"] == pytest.approx(5 + 2 + 1.5, abs=1e-6)


def test_gate_that_never_turns_on_fails():
    with pytest.raises(ComparatorError, match="never turns on"):
        comparator.dc_figures(dc_wave(on_at=None), VDD, LEVEL)


def test_turn_on_at_the_end_of_the_sweep():
    stop = DC_TIMES["sweep_up"][1]
    assert comparator.dc_figures(dc_wave(on_at=stop - 10e-9), VDD, LEVEL)["offset_mv"] == pytest.approx(50, abs=0.5)
    with pytest.raises(ComparatorError, match="never turns on"):
        comparator.dc_figures(dc_wave(on_at=stop + 10e-9), VDD, LEVEL)


def test_switch_off_at_the_end_of_the_hold_fails():
    end = DC_TIMES["hold"][1]
    assert comparator.dc_figures(dc_wave(hold_off=end + 5e-9), VDD, LEVEL)["offset_mv"] < 0
    with pytest.raises(ComparatorError, match="off at the end of the hold"):
        comparator.dc_figures(dc_wave(hold_off=end - 5e-9), VDD, LEVEL)


# SHIFTS

AC_REFERENCE = {"t_on_ns": 3.2, "t_off_ns": -0.4, "t_off_min_ns": -0.6, "t_off_max_ns": -0.2}
DC_REFERENCE = {"offset_mv": -7.0, "static_ua": 8.0}


@pytest.mark.parametrize("t_on, t_off, on_shift, off_shift", [
    (3.5, -0.1, 0.3, 0.3), (3.0, -0.5, -0.2, -0.1)], ids=["larger", "smaller"])
def test_ac_shifts(t_on, t_off, on_shift, off_shift):
    found = comparator.shifts("ac", {"t_on_ns": t_on, "t_off_ns": t_off}, AC_REFERENCE)
    assert found["t_on_shift_ns"] == pytest.approx(on_shift)
    assert found["t_off_shift_ns"] == pytest.approx(off_shift)


@pytest.mark.parametrize("offset, static, offset_shift, static_shift", [
    (-5.0, 9.0, 2.0, 12.5), (-9.0, 7.0, -2.0, -12.5)], ids=["larger", "smaller"])
def test_dc_shifts(offset, static, offset_shift, static_shift):
    found = comparator.shifts("dc", {"offset_mv": offset, "static_ua": static}, DC_REFERENCE)
    assert found["offset_shift_mv"] == pytest.approx(offset_shift)
    assert found["static_shift_pct"] == pytest.approx(static_shift)


@pytest.mark.parametrize("static", [0.0, -1.0])
def test_non_positive_schematic_current_fails(static):
    with pytest.raises(ComparatorError, match="not positive"):
        comparator.shifts("dc", DC_REFERENCE, dict(DC_REFERENCE, static_ua=static))


# SCHEMATIC REFERENCE

def reference_file(tmp_path, data):
    path = tmp_path / "cmp_schematic.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def good_reference():
    return {"generated": "by hand for a test", "corners": {"tt": {"ac": dict(AC_REFERENCE), "dc": dict(DC_REFERENCE)}}}


def test_good_reference_reads(tmp_path):
    path = reference_file(tmp_path, good_reference())
    assert comparator.load_reference("tt", "ac", path) == AC_REFERENCE
    assert comparator.load_reference("tt", "dc", path) == DC_REFERENCE


def test_committed_reference_reads_at_every_corner():
    for corner in comparator.CORNERS:
        for bench in comparator.FIGURES:
            assert set(comparator.load_reference(corner, bench)) == set(comparator.FIGURES[bench])


def test_missing_reference_fails(tmp_path):
    with pytest.raises(ComparatorError, match="missing"):
        comparator.load_reference("tt", "ac", tmp_path / "absent.json")


def test_reference_not_json_fails(tmp_path):
    text = json.dumps(good_reference())
    with pytest.raises(ComparatorError, match="not JSON"):
        comparator.load_reference("tt", "ac", reference_file(tmp_path, text[: len(text) // 2]))


def test_reference_without_the_corner_fails(tmp_path):
    with pytest.raises(ComparatorError, match="ss_cold"):
        comparator.load_reference("ss_cold", "ac", reference_file(tmp_path, good_reference()))


def test_reference_without_a_figure_fails(tmp_path):
    data = good_reference()
    del data["corners"]["tt"]["dc"]["static_ua"]
    with pytest.raises(ComparatorError, match="no dc figures"):
        comparator.load_reference("tt", "dc", reference_file(tmp_path, data))


@pytest.mark.parametrize("value", [math.nan, math.inf, "fast", True])
def test_reference_figure_must_be_a_finite_number(tmp_path, value):
    data = good_reference()
    data["corners"]["tt"]["ac"]["t_off_ns"] = value
    with pytest.raises(ComparatorError, match="tt"):
        comparator.load_reference("tt", "ac", reference_file(tmp_path, data))


def test_reference_line_parses():
    text = f"signoff sim cmp_ac\n{REFERENCE_LINE}\nSIGNOFF PASS\n"
    assert comparator.parse_figures(text, "ac", "tt") == {
        "t_on_ns": 3.2566, "t_off_ns": -0.47573, "t_off_min_ns": -0.734, "t_off_max_ns": -0.21707}


@pytest.mark.parametrize("text", ["SIGNOFF PASS\n", f"{REFERENCE_LINE}\n{REFERENCE_LINE}\n"], ids=["none", "two"])
def test_reference_needs_exactly_one_line(text):
    with pytest.raises(ComparatorError, match="not one"):
        comparator.parse_figures(text, "ac", "tt")


def test_reference_line_without_a_figure_fails():
    with pytest.raises(ComparatorError, match="t_off_max_ns"):
        comparator.parse_figures(REFERENCE_LINE.replace("t_off_max_ns=-0.21707, ", ""), "ac", "tt")


def test_reference_figure_that_is_not_a_number_fails():
    with pytest.raises(ComparatorError, match="not a number"):
        comparator.parse_figures(REFERENCE_LINE.replace("3.2566", "3.2566ns"), "ac", "tt")


# DECKS

@pytest.mark.parametrize("bench", ["ac", "dc"])
def test_committed_deck_is_the_generated_one(bench):
    committed = (comparator.BENCHES / f"cmp_{bench}.sp").read_text()
    assert committed == comparator.deck(bench), f"run {comparator.COMMAND} --decks"


@pytest.mark.parametrize("bench", sorted(comparator.FIGURES))
def test_the_chosen_candidate_decks_are_the_generated_ones(bench):
    committed = (comparator.BENCHES / comparator.deck_name(bench, "cmp_edge")).read_text()
    assert committed == comparator.deck(bench, "cmp_edge"), "run make decks"


def test_unknown_bench_fails():
    with pytest.raises(ComparatorError, match="unknown bench"):
        comparator.deck("tran")


# WAVE FILE

def write_wave(path, wave):
    columns = []
    for name in comparator.COLUMNS:
        columns += [wave["t"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def test_wave_columns_read_in_order(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9])
    wave = {"t": t, **{name: t + index for index, name in enumerate(comparator.COLUMNS)}}
    write_wave(tmp_path / "wave.txt", wave)
    found = comparator.read_wave(tmp_path / "wave.txt")
    for name in ("t",) + comparator.COLUMNS:
        assert found[name] == pytest.approx(wave[name])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(ComparatorError, match="missing"):
        comparator.read_wave(tmp_path / "wave.txt")


@pytest.mark.parametrize("text, message", [
    ("Error: no such vector v(gp)\n", "not a table of numbers"),
    (" ".join(["1e-9"] * 10) + "\n" + " ".join(["2e-9"] * 10) + "\n", "does not hold the columns"),
    (" ".join(["1e-9"] * 12) + "\n" + " ".join(["2e-9"] * 11 + ["nan"]) + "\n", "not a finite number"),
], ids=["garbled", "ten_columns", "nan"])
def test_bad_wave_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ComparatorError, match=message):
        comparator.read_wave(path)


# POST AND MAIN

@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.delenv("IRILAY_SCHEMATIC_REFERENCE", raising=False)
    return monkeypatch


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"])
def test_post_needs_its_environment(signoff_env, name):
    signoff_env.delenv(name)
    with pytest.raises(ComparatorError, match=f"{name} is not set"):
        comparator.post("ac")


def test_post_refuses_a_vdd_that_is_not_a_number(signoff_env):
    signoff_env.setenv("SIGNOFF_VDD", "3v3")
    with pytest.raises(ComparatorError, match="not a number"):
        comparator.post("dc")


def test_main_reports_a_bad_run_folder(signoff_env, tmp_path, capsys):
    assert comparator.main(["--post", "ac", "--run-dir", str(tmp_path / "absent")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(comparator.COMMAND) and "wave.txt is missing" in error


def test_main_prints_dc_figures_and_shifts(signoff_env, tmp_path, capsys):
    write_wave(tmp_path / "wave.txt", dc_wave(level=comparator.gate_level("tt", VDD)))
    assert comparator.main(["--post", "dc"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    reference = comparator.load_reference("tt", "dc")
    assert float(printed["offset_mv"]) == pytest.approx(-7.0, abs=0.5)
    assert float(printed["offset_shift_mv"]) == pytest.approx(float(printed["offset_mv"]) - reference["offset_mv"],
                                                              abs=1e-3)
    assert float(printed["static_shift_pct"]) == pytest.approx(100 * (8.5 / reference["static_ua"] - 1), abs=1e-3)


def full_ac_wave(i_vctl):
    wave = ac_wave(ON_NS, OFF_NS, level=comparator.gate_level("tt", VDD))
    zero = np.zeros_like(wave["t"])
    return dict(wave, i_vout=zero, i_vctl=np.full_like(zero, i_vctl), i_rail=zero, i_switch=zero)


def test_main_prints_the_control_current_with_the_ac_figures(signoff_env, tmp_path, capsys):
    write_wave(tmp_path / "wave.txt", full_ac_wave(-7e-6))
    assert comparator.main(["--post", "ac"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["control_ua"]) == pytest.approx(7.0, abs=1e-4)
    assert {"t_on_ns", "t_off_ns", "t_off_min_ns", "t_off_max_ns", "t_on_shift_ns", "t_off_shift_ns"} <= set(printed)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: [" ".join(line.split()[:6] + line.split()[8:]) for line in lines], "does not hold the columns"),
    (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:7] + ["-7e-6u"] + lines[-1].split()[8:])],
     "not a table of numbers"),
], ids=["no_vctl_column", "garbled_value"])
def test_post_of_a_bad_vctl_column_fails(signoff_env, tmp_path, capsys, garble, message):
    path = tmp_path / "wave.txt"
    write_wave(path, full_ac_wave(-7e-6))
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert comparator.main(["--post", "ac"]) == 1
    assert message in capsys.readouterr().err


# GATE LEVEL

def test_gate_level_from_the_study_table():
    threshold = json.loads(TABLE.read_text())["corners"]["ss_cold"]["switch_threshold_v"]
    assert comparator.gate_level("ss_cold", VDD) == pytest.approx(VDD - threshold)


def test_gate_level_of_an_unknown_corner_fails():
    with pytest.raises(ComparatorError, match="nocorner"):
        comparator.gate_level("nocorner", VDD)


# SIZING CANDIDATES

def candidate_wave(cycles=20, step=10e-12):
    t = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = (t % PERIOD) / PERIOD
    # 1 mA into the gate for 1 ns of each cycle as it rises, back out for 1 ns as it falls
    gate = np.where(phase < 1e-9 / PERIOD, 1e-3, np.where((phase > 0.5) & (phase < 0.5 + 1e-9 / PERIOD), -1e-3, 0.0))
    return {"t": t, "i_vout": np.full_like(t, -2e-6), "i_rail": np.full_like(t, 1e-6),
            "i_vdrv": np.full_like(t, -2e-12 * FREQUENCY), "i_gate": gate}, t[0], t[-1]


def test_a_candidate_reads_its_branches_and_its_driver_charge_beside_the_gate():
    wave, start, stop = candidate_wave()
    figures = comparator.candidate_figures(wave, start, stop)
    assert figures["branch_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["vdrv_pc"] == pytest.approx(2.0, rel=1e-6)
    # the gate's charge is what flows in, not the net of in and out
    assert figures["gate_pc"] == pytest.approx(1.0, rel=0.02)


def test_a_candidate_wave_without_the_driver_current_is_refused():
    wave, start, stop = candidate_wave()
    del wave["i_vdrv"]
    with pytest.raises(ComparatorError, match="no i_vdrv"):
        comparator.candidate_figures(wave, start, stop)


def test_a_candidate_window_outside_the_run_is_refused():
    wave, start, stop = candidate_wave()
    with pytest.raises(ComparatorError, match="outside the run"):
        comparator.candidate_figures(wave, start, stop + PERIOD)


def test_a_candidate_wave_with_the_first_comparator_columns_is_refused(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.ones((4, 2 * len(comparator.COLUMNS))))
    with pytest.raises(ComparatorError, match="does not hold the columns"):
        comparator.read_wave(path, comparator.CANDIDATE_COLUMNS)


def test_a_candidate_deck_is_named_after_its_cell():
    assert comparator.deck_name("ac", "cmp_x") == "cmp_x_ac.sp"
    assert comparator.deck_name("dc") == "cmp_dc.sp"


# THE CHOSEN CANDIDATE'S DESIGN POINT, from the sizing study's record

def candidate_record(tmp_path, figures, cell="cmp_edge", corner="tt"):
    path = tmp_path / "candidates.json"
    path.write_text(json.dumps({"candidates": {cell: {"corners": {corner: figures}}}}))
    return path


def test_candidate_reference_reads(tmp_path):
    path = candidate_record(tmp_path, {"cmp_ac.t_on_ns": [4.0], "cmp_ac.t_off_ns": [-1.2],
                                       "cmp_ac.t_off_min_ns": [-1.7], "cmp_ac.t_off_max_ns": [-0.7]})
    found = comparator.load_candidate_reference("cmp_edge", "tt", "ac", path)
    assert found == {"t_on_ns": 4.0, "t_off_ns": -1.2, "t_off_min_ns": -1.7, "t_off_max_ns": -0.7}


def test_committed_candidate_reference_reads_at_every_corner():
    for corner in comparator.CORNERS:
        for bench in comparator.FIGURES:
            found = comparator.load_candidate_reference("cmp_edge", corner, bench)
            assert set(found) == set(comparator.FIGURES[bench])


@pytest.mark.parametrize("figures, message", [
    ({"cmp_dc.offset_mv": [-9.0]}, "records no dc figures"),
    ({"cmp_dc.offset_mv": [-9.0, -8.0], "cmp_dc.static_ua": [8.0]}, "records no dc figures"),
    ({"cmp_dc.offset_mv": [True], "cmp_dc.static_ua": [8.0]}, "records no dc figures"),
    ({"cmp_dc.offset_mv": ["x"], "cmp_dc.static_ua": [8.0]}, "records no dc figures"),
    ({"cmp_dc.offset_mv": [float("nan")], "cmp_dc.static_ua": [8.0]}, "not a finite number"),
], ids=["missing", "two_values", "bool", "text", "nan"])
def test_bad_candidate_reference_fails(tmp_path, figures, message):
    with pytest.raises(ComparatorError, match=message):
        comparator.load_candidate_reference("cmp_edge", "tt", "dc", candidate_record(tmp_path, figures))


def test_candidate_reference_of_another_cell_or_corner_fails(tmp_path):
    path = candidate_record(tmp_path, {"cmp_dc.offset_mv": [-9.0], "cmp_dc.static_ua": [8.0]})
    with pytest.raises(ComparatorError, match="records no"):
        comparator.load_candidate_reference("nokit_cell", "tt", "dc", path)
    with pytest.raises(ComparatorError, match="records no"):
        comparator.load_candidate_reference("cmp_edge", "ff_hot", "dc", path)


def test_candidate_reference_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ComparatorError, match="missing"):
        comparator.load_candidate_reference("cmp_edge", "tt", "dc", tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"candidates": ')
    with pytest.raises(ComparatorError, match="not JSON"):
        comparator.load_candidate_reference("cmp_edge", "tt", "dc", garbled)


def test_shifts_need_a_candidate(signoff_env, capsys):
    assert comparator.main(["--post", "ac", "--shifts"]) == 1
    assert "--shifts is for a candidate" in capsys.readouterr().err
