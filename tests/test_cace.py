import importlib.util
import stat

import pytest

from irilay.measure import ron
from irilay.views import cace

SUMMARY_CSV = """\
run,corner,ron_ohm,ron_hand_ohm,ron_error_pct
run_0,tt,12.106,11.254,7.573
run_1,ss_cold,10.122,9.374,7.977
run_2,ff_hot,13.847,12.870,7.591
"""
SUMMARY_MD = """
# CACE Summary for sw_n_w200_fw20_l0p5

| Parameter | Tool | Result | Status |
| :-- | :-- | :-- | :-: |
| Ron | ngspice | ron_error_pct | Pass |
"""
SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 3.3, "temp": -40, "res": "high", "cap": "high"}


@pytest.fixture
def fake_cace(tmp_path):
    path = tmp_path / "cace"
    path.write_text("#!/bin/sh\necho 'cace 2.13.0'\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def cace_run(tmp_path, csv=SUMMARY_CSV, summary=SUMMARY_MD):
    run = tmp_path / "runs" / "RUN_2026-12-21_17-52-28"
    (run / "parameters" / "ron").mkdir(parents=True)
    if csv is not None:
        (run / "parameters" / "ron" / "simulation_summary.csv").write_text(csv)
    if summary is not None:
        (run / "summary.md").write_text(summary)
    return tmp_path / "runs"


def report(tmp_path, runs, cace_command, status=0):
    out = tmp_path / "primitives.md"
    code = cace.main(["report", "--datasheet", str(ron.ROOT / "cace" / "primitives.yaml"), "--parameter", "ron",
                      "--runs", str(runs), "--status", str(status), "--cace", cace_command, "--out", str(out)])
    return code, out.read_text() if out.exists() else ""


# CORNERS

def test_corner_text():
    text = cace.corner_text(SS_COLD, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice ss\n" in text
    assert ".temp -40\n" in text
    assert ".param vdd=3.3\n" in text
    assert "res high and cap high are not applied" in text


def test_locked_corners_written(tmp_path):
    assert cace.write_corners(tmp_path) == ["tt", "ss_cold", "ff_hot"]
    assert ".temp 85\n" in (tmp_path / "ff_hot.spice").read_text()


# REPORT

def test_report_names_cace_and_run(tmp_path, fake_cace):
    code, text = report(tmp_path, cace_run(tmp_path), fake_cace)
    assert code == 0
    assert "CACE 2.13.0 ran parameter `ron`" in text
    assert "RUN_2026-12-21_17-52-28" in text
    assert "| ss_cold | 10.122 | 9.374 | 7.977 |" in text
    assert "| Ron | ngspice | ron_error_pct | Pass |" in text


@pytest.mark.parametrize("csv, summary, status, message", [
    (None, SUMMARY_MD, 0, "left no figures"),
    (SUMMARY_CSV.splitlines()[0] + "\n", SUMMARY_MD, 0, "left no figures"),
    (SUMMARY_CSV.replace("10.122", ""), SUMMARY_MD, 0, "left no figures"),
    (SUMMARY_CSV, None, 0, "left no figures"),
    (SUMMARY_CSV, SUMMARY_MD, 2, "exited with status 2"),
])
def test_report_fails(tmp_path, fake_cace, csv, summary, status, message):
    code, text = report(tmp_path, cace_run(tmp_path, csv, summary), fake_cace, status)
    assert code == 1
    assert message in text


def test_report_fails_without_run(tmp_path, fake_cace):
    # CACE exits 0 when it cannot read the datasheet, and leaves no run
    (tmp_path / "runs").mkdir()
    code, text = report(tmp_path, tmp_path / "runs", fake_cace)
    assert code == 1
    assert "holds 0 CACE runs" in text


def test_report_fails_without_cace(tmp_path):
    code, _ = report(tmp_path, cace_run(tmp_path), str(tmp_path / "no_cace"))
    assert code == 1


# POST-PROCESSING SCRIPT

def test_script_uses_hand_figure():
    path = ron.ROOT / "cace" / "scripts" / "ron_error.py"
    spec = importlib.util.spec_from_file_location("ron_error", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    hand = ron.hand_ron_ohm(ron.load_hand_table(), "n", "ss_cold", 200)
    values = script.postprocess({"ron_ohm": [hand * 1.1]}, {"DUT_name": "sw_n_w200_fw20_l0p5", "corner": "ss_cold"})
    assert values["ron_hand_ohm"] == [pytest.approx(hand)]
    assert values["ron_error_pct"] == [pytest.approx(10)]
