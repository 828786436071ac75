import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from irilay.measure import rectifier

NS = 1e-9
PERIOD = 100 * NS
STEP = 0.5 * NS          # every breakpoint below is on this grid
CYCLES = 3
VOUT = 3.0

# ONE CYCLE written by hand: (time in ns, value), repeated every 100 ns; rail b runs half a cycle later
RAIL = [(0, 2.0), (20, 4.0), (30, 4.0), (50, 2.0), (60, 0.0), (90, 0.0), (100, 2.0)]   # crosses vout at 10 and 40 ns
PIN_MA = [(0, 0), (10, 0), (11, -0.5), (12, 0),           # 0.5 pC out while the rail is above vout
          (14, 2), (30, 2), (40, 0),                        # 44 pC in while the rail is above vout
          (44, -1), (48, 0),                                # 4 pC out just after the rail falls below vout
          (49, 0.5), (50, 0),                               # 0.25 pC in while the rail is below vout
          (60, 0), (62, -2), (88, -2), (90, 0), (100, 0)]   # 56 pC of return current while the rail is low
FORWARD_PC = 44.0
REVERSE_PC = 4.0

# gate of the same rail's switch, against vout = 3 V
GATE_ON = [(0, 3.0), (4, 3.0), (5, 0.0), (50, 0.0), (51, 3.0), (100, 3.0)]
GATE_OFF_AT_CROSSING = [(0, 3.0), (4, 3.0), (5, 0.0), (39.5, 0.0), (40, 3.0), (100, 3.0)]
GATE_OFF_MIDWAY = [(0, 3.0), (4, 3.0), (5, 0.0), (46, 0.0), (47, 3.0), (100, 3.0)]   # 2.5 V passed at 46.833 ns


def gate_held(below_vout):
    """On until 38 ns, then held `below_vout` under vout through the whole outflow."""
    level = VOUT - below_vout
    return [(0, 3.0), (4, 3.0), (5, 0.0), (38, 0.0), (39, level), (50, level), (51, 3.0), (100, 3.0)]


def periodic(points, time, shift=0.0):
    t = np.array([p[0] for p in points]) * NS
    v = np.array([p[1] for p in points], dtype=float)
    return np.interp(np.mod(time - shift, PERIOD), t, v)


def waves(gate_a=GATE_ON, gate_b=GATE_OFF_AT_CROSSING, cycles=CYCLES):
    time = np.arange(round(cycles * PERIOD / STEP) + 1) * STEP
    half = PERIOD / 2
    pin_a = periodic(PIN_MA, time) * 1e-3
    rail_a, rail_b = periodic(RAIL, time), periodic(RAIL, time, half)
    return {
        "time": time,
        "rail_a": rail_a,
        "rail_b": rail_b,
        "vout": np.full_like(time, VOUT),
        "ground": np.zeros_like(time),
        "gate_a": periodic(gate_a, time),
        "gate_b": periodic(gate_b, time, half),
        "pin_a": pin_a,
        "pin_b": periodic(PIN_MA, time, half) * 1e-3,
        "storage": np.full_like(time, VOUT),
        "load": np.full_like(time, 1e-3),
        "store": np.zeros_like(time),
    }


def write_raw(path, data, drop=(), rename=None):
    raw = RawWrite(numtype="double")
    raw.add_trace(Trace("time", data["time"]))
    for role, name in rectifier.VECTORS.items():
        if name in drop:
            continue
        kind = "current" if name.startswith("i(") else "voltage"
        raw.add_trace(Trace((rename or {}).get(name, name), data[role], whattype=kind, numerical_type="double"))
    raw.save(path)
    return path


def run(path, *options):
    args = [str(path), "--period", repr(PERIOD), "--start", "0"]
    return rectifier.main(args + list(options or ["--cycles", str(CYCLES)]))


def printed(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# REVERSE CHARGE

@pytest.mark.parametrize("gate_a, gate_b, reverse_pc", [
    (GATE_ON, GATE_OFF_AT_CROSSING, REVERSE_PC),             # rail a conducts backwards, rail b does not
    (GATE_OFF_AT_CROSSING, GATE_ON, REVERSE_PC),             # the same on rail b
    (GATE_ON, GATE_ON, 2 * REVERSE_PC),
    (GATE_OFF_AT_CROSSING, GATE_OFF_AT_CROSSING, 0.0),       # outflow of a falling rail with its gate off
    (GATE_OFF_MIDWAY, GATE_OFF_AT_CROSSING, 2.0 + (2.5 / 3 + 2) - (2.5 / 3 + 2) ** 2 / 8),
    (gate_held(0.51), GATE_OFF_AT_CROSSING, REVERSE_PC),    # just past the 0.5 V condition: on
    (gate_held(0.49), GATE_OFF_AT_CROSSING, 0.0),           # just short of it: off
    (GATE_OFF_AT_CROSSING, gate_held(0.51), REVERSE_PC),
    (GATE_OFF_AT_CROSSING, gate_held(0.49), 0.0),
])
def test_reverse_charge(tmp_path, capsys, gate_a, gate_b, reverse_pc):
    path = write_raw(tmp_path / "hand.raw", waves(gate_a, gate_b))
    assert run(path) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["forward_pc"] == pytest.approx(2 * FORWARD_PC, rel=1e-5)
    assert figures["reverse_pc"] == pytest.approx(reverse_pc, rel=1e-5, abs=1e-9)
    assert figures["reverse_pct"] == pytest.approx(100 * reverse_pc / (2 * FORWARD_PC), rel=1e-5, abs=1e-9)


def test_return_current_of_the_low_rail_does_not_count():
    data = waves(GATE_OFF_AT_CROSSING, GATE_OFF_AT_CROSSING)
    # the low rail's 56 pC would count if the gate condition were dropped
    part = rectifier.clip(data, 0.0, PERIOD)
    outflow = rectifier.gated_charge(part["time"], -part["pin_a"], [part["vout"] - part["rail_a"], -part["pin_a"]])
    assert outflow * 1e12 == pytest.approx(REVERSE_PC + 56.0, rel=1e-6)
    assert rectifier.rail_charges(part, "rail_a", "gate_a", "pin_a")[1] == pytest.approx(0.0, abs=1e-18)


def test_window_off_the_sample_grid():
    # one whole cycle from 12.3 ns holds the same charge as one from 0
    data = waves(GATE_ON, GATE_OFF_AT_CROSSING)
    result = rectifier.figures(data, PERIOD, 12.3 * NS, 2)
    assert result["reverse_pc"] == pytest.approx(REVERSE_PC, rel=1e-6)
    assert result["forward_pc"] == pytest.approx(2 * FORWARD_PC, rel=1e-6)


# EFFICIENCY, OUTPUT AND DRIFT in closed form

VPEAK = 3.8
R_SOURCE = 1000.0        # the source drives a resistor, so it delivers VPEAK^2 / 2R
V_START = 3.0
RAMP = 1.25e5            # V/s on the storage
C_STORE = 4e-9
I_LOAD = 1e-3
GROUND = 0.1
PIN_SWING = 0.05         # on the vout pin against the storage, zero on average over the whole record


def supply_waves(start=0.0, cycles=4, peak_negative=None):
    time = start + np.arange(round(cycles * PERIOD / (0.1 * NS)) + 1) * 0.1 * NS
    across = VPEAK * np.sin(2 * math.pi * time / PERIOD)
    if peak_negative is not None:
        across = np.where(across < 0, across * peak_negative / VPEAK, across)
    storage = V_START + RAMP * (time - start)
    return {
        "time": time,
        "rail_a": np.maximum(across, 0),
        "rail_b": np.maximum(-across, 0),
        "vout": storage + GROUND + PIN_SWING * np.cos(math.pi * (time - start) / (cycles * PERIOD)),
        "ground": np.full_like(time, GROUND),
        "gate_a": storage, "gate_b": storage,
        "pin_a": np.maximum(across, 0) / R_SOURCE,
        "pin_b": np.maximum(-across, 0) / R_SOURCE,
        "storage": storage,
        "load": np.full_like(time, I_LOAD),
        "store": np.full_like(time, C_STORE * RAMP),
    }


def test_pce_closed_form(tmp_path, capsys):
    cycles = 4
    duration = cycles * PERIOD
    v_end = V_START + RAMP * duration
    supplied = VPEAK ** 2 / (2 * R_SOURCE) * duration
    loaded = I_LOAD * (V_START + v_end) / 2 * duration
    stored = C_STORE / 2 * (v_end ** 2 - V_START ** 2)
    path = write_raw(tmp_path / "supply.raw", supply_waves(cycles=cycles))
    assert run(path, "--cycles", str(cycles)) == 0
    figures = printed(capsys.readouterr().out)

    # the stored energy is a third of the output, so dropping it or doubling it shows; drift is the
    # storage's, which the pin's swing would move by 3 %
    assert stored / (loaded + stored) == pytest.approx(1 / 3, abs=0.01)
    assert figures["pce_pct"] == pytest.approx(100 * (loaded + stored) / supplied, rel=1e-4)
    assert figures["input_mw"] == pytest.approx(VPEAK ** 2 / (2 * R_SOURCE) * 1e3, rel=1e-4)
    assert figures["vout_ratio"] == pytest.approx((V_START + v_end) / 2 / VPEAK, rel=1e-5)
    assert figures["vout_v"] == pytest.approx((V_START + v_end) / 2, rel=1e-5)
    assert figures["drift_pct"] == pytest.approx(100 * (v_end - V_START) / ((V_START + v_end) / 2), rel=1e-5)


def test_pce_window_inside_the_data():
    # two cycles from 1.5 periods: the edges are interpolated between samples
    data = supply_waves(cycles=4)
    start = 1.5 * PERIOD + 0.033 * NS
    result = rectifier.figures(data, PERIOD, start, 2)
    v0, v1 = V_START + RAMP * start, V_START + RAMP * (start + 2 * PERIOD)
    expected = (I_LOAD * (v0 + v1) / 2 * 2 * PERIOD + C_STORE / 2 * (v1 ** 2 - v0 ** 2)) \
        / (VPEAK ** 2 / (2 * R_SOURCE) * 2 * PERIOD)
    assert result["pce_pct"] == pytest.approx(100 * expected, rel=1e-4)


@pytest.mark.parametrize("negative", [3.5, 4.1])
def test_peak_is_the_larger_half(negative):
    result = rectifier.figures(supply_waves(peak_negative=negative), PERIOD, 0.0, 4)
    assert result["vpeak_v"] == pytest.approx(max(VPEAK, negative), rel=1e-9)


def test_pin_sense_swapped_fails():
    data = supply_waves()
    data["pin_a"], data["pin_b"] = -data["pin_a"], -data["pin_b"]
    with pytest.raises(rectifier.RectifierError, match="sense"):
        rectifier.figures(data, PERIOD, 0.0, 4)


# PCE ABOVE 100 % is a broken run

def load_for(pce_pct, start_cycles=0, cycles=4):
    """The load current at which the closed-form waveforms read pce_pct over the given cycles."""
    duration = cycles * PERIOD
    v0 = V_START + RAMP * start_cycles * PERIOD
    v1 = v0 + RAMP * duration
    supplied = VPEAK ** 2 / (2 * R_SOURCE) * duration
    stored = C_STORE / 2 * (v1 ** 2 - v0 ** 2)
    return (pce_pct / 100 * supplied - stored) / ((v0 + v1) / 2 * duration)


@pytest.mark.parametrize("pce_pct, passes", [(99.99, True), (100.01, False)])
def test_pce_at_100(tmp_path, capsys, pce_pct, passes):
    data = supply_waves()
    data["load"] = np.full_like(data["time"], load_for(pce_pct))
    path = write_raw(tmp_path / "supply.raw", data)
    status = run(path, "--cycles", "4")
    out, err = capsys.readouterr()
    if passes:
        assert status == 0
        assert printed(out)["pce_pct"] == pytest.approx(pce_pct, rel=1e-5)
    else:
        assert status == 1
        assert "(PCE 100.01" in err and "broken" in err


# NGSPICE RAW FILE of the same hand waveforms

def pwl(time, values):
    pairs = " ".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, values))
    return f"PWL({pairs})"


def test_ngspice_raw(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    data = waves(GATE_OFF_MIDWAY, GATE_ON)
    time = data["time"]
    lines = [
        "hand waveforms of the rectifier's ac bench",
        ".subckt gates",
        f"VGA gpa 0 {pwl(time, data['gate_a'])}",
        f"VGB gpb 0 {pwl(time, data['gate_b'])}",
        ".ends",
        "X1 gates",
        f"VRA sa 0 {pwl(time, data['rail_a'])}",
        "VMA sa ra 0",
        f"IA ra 0 {pwl(time, data['pin_a'])}",
        f"VRB sb 0 {pwl(time, data['rail_b'])}",
        "VMB sb rb 0",
        f"IB rb 0 {pwl(time, data['pin_b'])}",
        f"VOUT vout 0 {VOUT}",
        "VGND node_gnd 0 0",
        f"VSP sp 0 {VOUT}",
        "VML sp ld 0",
        "IL ld 0 1m",
        "VMS sp cs 0",
        "ICS cs 0 0",
        ".control",
        "save " + " ".join(rectifier.VECTORS.values()),
        f"tran 0.5n {time[-1]:.6e} 0 0.5n",
        "write hand.raw",
        ".endc",
        ".end",
    ]
    (tmp_path / "hand.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr

    assert run(tmp_path / "hand.raw") == 0
    figures = printed(capsys.readouterr().out)
    midway = 2.0 + (2.5 / 3 + 2) - (2.5 / 3 + 2) ** 2 / 8
    assert figures["forward_pc"] == pytest.approx(2 * FORWARD_PC, rel=1e-5)
    assert figures["reverse_pc"] == pytest.approx(midway + REVERSE_PC, rel=1e-5)


# REFUSALS

def test_missing_file(tmp_path, capsys):
    assert run(tmp_path / "none.raw") == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"hello world\n", bytes(range(256)) * 8])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "garbled.raw"
    path.write_bytes(content)
    assert run(path) == 1
    assert "error" in capsys.readouterr().err


def test_truncated_file(tmp_path, capsys):
    path = write_raw(tmp_path / "whole.raw", waves())
    cut = tmp_path / "cut.raw"
    cut.write_bytes(path.read_bytes()[:-4000])
    assert run(cut) == 1
    assert "not a readable raw file" in capsys.readouterr().err


def test_missing_vector(tmp_path, capsys):
    path = write_raw(tmp_path / "short.raw", waves(), drop=("v(x1.gpb)",))
    assert run(path) == 1
    assert "lacks the vectors v(x1.gpb)" in capsys.readouterr().err


def test_no_time_axis(tmp_path, capsys):
    data = waves()
    raw = RawWrite(numtype="double")
    for name in rectifier.VECTORS.values():
        raw.add_trace(Trace(name, data["rail_a"], numerical_type="double"))
    raw.save(tmp_path / "dc.raw")
    assert run(tmp_path / "dc.raw") == 1
    assert "no time axis" in capsys.readouterr().err


@pytest.mark.parametrize("role, value, message", [
    ("rail_a", np.nan, "not finite"),
    ("time", -1.0, "time runs backwards"),
])
def test_bad_values(role, value, message):
    data = waves()
    data[role][100] = value
    with pytest.raises(rectifier.RectifierError, match=message):
        rectifier.figures(data, PERIOD, 0.0, 2)


@pytest.mark.parametrize("over, passes", [(0.99, True), (1.01, False)])
def test_window_end_at_the_limit(over, passes):
    data = waves(cycles=CYCLES)
    start = over * rectifier.WHOLE_CYCLE_SLACK * PERIOD
    if passes:
        rectifier.figures(data, PERIOD, start, CYCLES)
    else:
        with pytest.raises(rectifier.RectifierError, match="past the data"):
            rectifier.figures(data, PERIOD, start, CYCLES)


def test_window_past_the_data(tmp_path, capsys):
    path = write_raw(tmp_path / "hand.raw", waves())
    assert run(path, "--cycles", str(CYCLES + 1)) == 1
    assert "past the data" in capsys.readouterr().err


def test_window_before_the_data(tmp_path, capsys):
    path = write_raw(tmp_path / "hand.raw", waves())
    assert rectifier.main([str(path), "--period", repr(PERIOD), "--start=-1e-9", "--cycles", "1"]) == 1
    assert "before the data" in capsys.readouterr().err


@pytest.mark.parametrize("stop_cycles, passes", [(2.0, True), (2.0 + 0.5e-6, True), (2.0 + 2e-6, False), (2.3, False),
                                                 (0.0, False)])
def test_window_of_whole_cycles(tmp_path, capsys, stop_cycles, passes):
    path = write_raw(tmp_path / "hand.raw", waves())
    status = run(path, "--stop", repr(stop_cycles * PERIOD))
    assert status == (0 if passes else 1)
    if not passes:
        assert "not a whole number of cycles" in capsys.readouterr().err


@pytest.mark.parametrize("options", [["--cycles", "2.5"], ["--cycles", "0"], ["--cycles", "-1"]])
def test_cycles_not_whole(tmp_path, options):
    path = write_raw(tmp_path / "hand.raw", waves())
    if options[1] == "2.5":
        with pytest.raises(SystemExit) as stop:
            run(path, *options)
        assert stop.value.code != 0
    else:
        assert run(path, *options) == 1


def test_module_exits_nonzero(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "irilay.measure.rectifier", str(tmp_path / "none.raw"),
         "--period", "1e-7", "--start", "0", "--cycles", "1"],
        cwd=rectifier.Path(rectifier.__file__).resolve().parents[2], capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "is missing" in result.stderr


# POST SCRIPT of a sign-off run

LOG = """pce_pct = {pce}
control_ua = 2.1294760000e+01
rf_period_ns = {period_ns}
settle_cycles = {settle}
measured_cycles = 2.0000000000e+01
"""


def run_folder(tmp_path, data=None, pce="8.5e+01", period_ns=f"{PERIOD * 1e9:.10e}", settle="1.0000000000e+00",
               measured="2.0000000000e+00"):
    folder = tmp_path / "tt"
    folder.mkdir()
    log = LOG.format(pce=pce, period_ns=period_ns, settle=settle).replace("2.0000000000e+01\n", measured + "\n")
    (folder / "run.log").write_text(log)
    write_raw(folder / "run.raw", supply_waves(cycles=4) if data is None else data)
    return folder


def expected_pce(start_cycles, cycles):
    start, stop = start_cycles * PERIOD, (start_cycles + cycles) * PERIOD
    v0, v1 = V_START + RAMP * start, V_START + RAMP * stop
    loaded = I_LOAD * (v0 + v1) / 2 * (stop - start)
    return 100 * (loaded + C_STORE / 2 * (v1 ** 2 - v0 ** 2)) / (VPEAK ** 2 / (2 * R_SOURCE) * (stop - start))


def test_post(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert rectifier.main(["--post", "--run-dir", str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pce_numpy_pct"] == pytest.approx(expected_pce(1, 2), rel=1e-4)
    assert figures["pce_difference_pct"] == pytest.approx(85 - expected_pce(1, 2), rel=1e-3)
    assert figures["ground_mv"] == pytest.approx(1e3 * GROUND)
    assert "pce_pct" not in figures


def test_post_from_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert rectifier.main(["--post"]) == 0
    assert printed(capsys.readouterr().out)["pce_numpy_pct"] == pytest.approx(expected_pce(1, 2), rel=1e-4)


def test_post_without_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rectifier.main(["--post"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("options", [["run.raw"], ["--cycles", "2"], ["--period", "1e-7"]])
def test_post_takes_no_window(tmp_path, options):
    with pytest.raises(SystemExit) as stop:
        rectifier.main(["--post", "--run-dir", str(tmp_path)] + options)
    assert stop.value.code != 0


def test_post_missing_raw(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.raw").unlink()
    assert rectifier.main(["--post", "--run-dir", str(folder)]) == 1
    assert "run.raw is missing" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"Title: ac\nNo. Variables: 3\ngarbage\n", bytes(range(256)) * 8])
def test_post_garbled_raw(tmp_path, capsys, content):
    folder = run_folder(tmp_path)
    (folder / "run.raw").write_bytes(content)
    assert rectifier.main(["--post", "--run-dir", str(folder)]) == 1
    assert "error" in capsys.readouterr().err


def test_post_missing_log(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    assert rectifier.main(["--post", "--run-dir", str(folder)]) == 1
    assert "run.log is missing" in capsys.readouterr().err


@pytest.mark.parametrize("field, value, message", [
    ("settle", "1.5000000000e+00", "not a whole number"),
    ("measured", "2.5000000000e+00", "not a whole number"),
    ("period_ns", "nan", "not a finite number"),
    ("pce", "abc", "not a number"),
    ("measured", "4.0000000000e+00", "past the data"),
])
def test_post_bad_log(tmp_path, capsys, field, value, message):
    folder = run_folder(tmp_path, **{field: value})
    assert rectifier.main(["--post", "--run-dir", str(folder)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("pce, passes", [("9.9990000000e+01", True), ("1.0001000000e+02", False)])
def test_post_printed_pce_at_100(tmp_path, capsys, pce, passes):
    folder = run_folder(tmp_path, pce=pce)
    status = rectifier.main(["--post", "--run-dir", str(folder)])
    if passes:
        assert status == 0
    else:
        assert status == 1
        assert "above 100 %" in capsys.readouterr().err


@pytest.mark.parametrize("pce_pct, passes", [(99.99, True), (100.01, False)])
def test_post_numpy_pce_at_100(tmp_path, capsys, pce_pct, passes):
    data = supply_waves(cycles=4)
    data["load"] = np.full_like(data["time"], load_for(pce_pct, 1, 2))
    folder = run_folder(tmp_path, data=data)
    status = rectifier.main(["--post", "--run-dir", str(folder)])
    out, err = capsys.readouterr()
    if passes:
        assert status == 0
        assert printed(out)["pce_numpy_pct"] == pytest.approx(pce_pct, rel=1e-5)
    else:
        assert status == 1
        assert "broken" in err


@pytest.mark.parametrize("ground, passes", [(0.011e-3, True), (0.009e-3, False)])
def test_post_ground_must_move(tmp_path, capsys, ground, passes):
    data = supply_waves(cycles=4)
    data["ground"] = np.full_like(data["time"], ground)
    folder = run_folder(tmp_path, data=data)
    status = rectifier.main(["--post", "--run-dir", str(folder)])
    assert status == (0 if passes else 1)
    if not passes:
        assert "no_auto_gnd" in capsys.readouterr().err


# BURST BENCH: the load sits on the block's own vout and gnd, inside the package

BLOCK_DROP = 0.3         # vout less gnd below the storage, so the two loads read apart


def block_waves(cycles=4):
    data = supply_waves(cycles=cycles)
    data["vout"] = data["storage"] + GROUND - BLOCK_DROP
    return data


def expected_block_pce(drop, cycles=4):
    duration = cycles * PERIOD
    v_end = V_START + RAMP * duration
    supplied = VPEAK ** 2 / (2 * R_SOURCE) * duration
    loaded = I_LOAD * ((V_START + v_end) / 2 - drop) * duration
    stored = C_STORE / 2 * (v_end ** 2 - V_START ** 2)
    return 100 * (loaded + stored) / supplied


@pytest.mark.parametrize("bench, drop", [("ac", 0.0), ("burst", BLOCK_DROP)])
def test_load_of_each_bench(tmp_path, capsys, bench, drop):
    path = write_raw(tmp_path / "block.raw", block_waves())
    assert run(path, "--cycles", "4", "--bench", bench) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pce_pct"] == pytest.approx(expected_block_pce(drop), rel=1e-5)


def test_burst_load_reads_the_block_not_the_storage():
    data = block_waves()
    ac = rectifier.figures(data, PERIOD, 0.0, 4)["pce_pct"]
    burst = rectifier.figures(data, PERIOD, 0.0, 4, "burst")["pce_pct"]
    assert ac - burst == pytest.approx(expected_block_pce(0.0) - expected_block_pce(BLOCK_DROP), rel=1e-5)
    assert ac - burst > 1


@pytest.mark.parametrize("pce_pct, passes", [(99.99, True), (100.01, False)])
def test_burst_pce_at_100(pce_pct, passes):
    data = block_waves()
    # the load that makes the block's side read pce_pct
    data["load"] = np.full_like(data["time"], load_for(pce_pct) * (V_START + RAMP * 2 * PERIOD)
                                / (V_START + RAMP * 2 * PERIOD - BLOCK_DROP))
    if passes:
        assert rectifier.figures(data, PERIOD, 0.0, 4, "burst")["pce_pct"] == pytest.approx(pce_pct, rel=1e-5)
    else:
        with pytest.raises(rectifier.RectifierError, match="broken"):
            rectifier.figures(data, PERIOD, 0.0, 4, "burst")


def test_unknown_bench():
    with pytest.raises(rectifier.RectifierError, match="unknown bench 'nokit'"):
        rectifier.figures(block_waves(), PERIOD, 0.0, 4, "nokit")
    with pytest.raises(SystemExit) as stop:
        rectifier.main(["--post", "--bench", "nokit"])
    assert stop.value.code != 0


def test_post_burst(tmp_path, capsys):
    folder = run_folder(tmp_path, data=block_waves())
    assert rectifier.main(["--post", "--bench", "burst", "--run-dir", str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    start, stop = PERIOD, 3 * PERIOD
    v0, v1 = V_START + RAMP * start, V_START + RAMP * stop
    loaded = I_LOAD * ((v0 + v1) / 2 - BLOCK_DROP) * (stop - start)
    expected = 100 * (loaded + C_STORE / 2 * (v1 ** 2 - v0 ** 2)) / (VPEAK ** 2 / (2 * R_SOURCE) * (stop - start))
    assert figures["pce_numpy_pct"] == pytest.approx(expected, rel=1e-4)


def test_post_burst_missing_raw(tmp_path, capsys):
    folder = run_folder(tmp_path, data=block_waves())
    (folder / "run.raw").unlink()
    assert rectifier.main(["--post", "--bench", "burst", "--run-dir", str(folder)]) == 1
    assert "run.raw is missing" in capsys.readouterr().err


def test_post_burst_garbled_log(tmp_path, capsys):
    folder = run_folder(tmp_path, data=block_waves(), measured="4.3e+01x")
    assert rectifier.main(["--post", "--bench", "burst", "--run-dir", str(folder)]) == 1
    assert "not a number" in capsys.readouterr().err


# RF ONSET: the storage's largest fall below its start over the settling cycles

def dips(*dips, cycles=4):
    """supply_waves with the storage flat at V_START and a triangular dip (centre in periods, depth in V) for each."""
    data = supply_waves(cycles=cycles)
    time = data["time"]
    storage = np.full_like(time, V_START)
    for centre, depth in dips:
        storage -= depth * np.clip(1 - np.abs(time / PERIOD - centre) / 0.25, 0, None)
    data["storage"] = storage
    return data


@pytest.mark.parametrize("found, expected_mv", [
    ([(0.5, 0.020), (1.5, 0.050)], 50.0),        # the deeper second
    ([(0.5, 0.050), (1.5, 0.020)], 50.0),        # the deeper first
    ([(1.0, 0.030), (3.0, 0.200)], 30.0),        # a fall after the onset cycles does not count
    ([], 0.0),
])
def test_onset_drop(found, expected_mv):
    assert rectifier.onset_drop(dips(*found), PERIOD, 2) == pytest.approx(expected_mv, abs=1e-9)


@pytest.mark.parametrize("centre, expected_mv", [
    (2.0 - 0.01, 40.0),                          # the dip's bottom inside the last onset cycle
    (2.0 + 0.01, 40.0 * 0.96),                   # past it, only its near flank counts
    (2.0 + 0.26, 0.0),                           # wholly past it
])
def test_onset_drop_at_the_window_end(centre, expected_mv):
    assert rectifier.onset_drop(dips((centre, 0.040)), PERIOD, 2) == pytest.approx(expected_mv, rel=1e-6, abs=1e-9)


def test_onset_drop_of_a_rising_storage_is_zero():
    assert rectifier.onset_drop(supply_waves(cycles=4), PERIOD, 2) == 0.0


def test_onset_drop_past_the_data():
    with pytest.raises(rectifier.RectifierError, match="past the data"):
        rectifier.onset_drop(dips((0.5, 0.02)), PERIOD, 5)


def test_onset_drop_of_garbled_waves():
    data = dips((0.5, 0.02))
    data["storage"] = data["storage"][:-1]
    with pytest.raises(rectifier.RectifierError, match="points against"):
        rectifier.onset_drop(data, PERIOD, 2)


def test_post_counts_the_onset_drop_for_ac_only(tmp_path, capsys):
    ac = run_folder(tmp_path, data=dips((0.5, 0.025)))
    assert rectifier.main(["--post", "--run-dir", str(ac)]) == 0
    assert printed(capsys.readouterr().out)["onset_drop_numpy_mv"] == pytest.approx(25.0, abs=1e-9)
    (tmp_path / "burst").mkdir()
    burst = run_folder(tmp_path / "burst", data=block_waves())
    assert rectifier.main(["--post", "--bench", "burst", "--run-dir", str(burst)]) == 0
    assert "onset_drop_numpy_mv" not in printed(capsys.readouterr().out)
