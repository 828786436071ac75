import subprocess
import sys
import tomllib

import pytest

from irilay.measure import ron
from irilay.sizing import devices

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
ENTRY = "pfet_g5v0d10v5.l1.ff_hot"


def table(value=lambda device, key, corner, figure: 1.0):
    return {
        device: {
            key: {
                corner: dict(
                    {figure: value(device, key, corner, figure) for figure in devices.FIGURES},
                    ngspice="ngspice-45", date="2026-12-21", command=devices.COMMAND,
                )
                for corner in devices.CORNERS
            }
            for key in devices.LENGTHS
        }
        for device in devices.DEVICES.values()
    }


def edit(text, section, name, line):
    """text with the line 'name = ...' of [section] replaced by line, or removed when line is None."""
    start = text.index(f"[{section}]\n")
    at = text.index(f"\n{name} = ", start) + 1
    end = text.index("\n", at) + 1
    return text[:at] + ("" if line is None else line + "\n") + text[end:]


def write(tmp_path, text):
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


# LOADER

def test_committed_table_loads():
    loaded = devices.load()
    assert set(loaded) == {NFET, PFET}
    assert loaded[NFET]["l0p5"]["tt"]["command"] == devices.COMMAND


def test_committed_table_is_generator_output():
    assert devices.DEFAULT.read_text() == devices.render(devices.load())


def test_committed_table_says_generated():
    first = devices.DEFAULT.read_text().splitlines()[0]
    assert "irilay.sizing.devices" in first and "do not edit by hand" in first


def test_round_trip(tmp_path):
    made = table(lambda device, key, corner, figure: 0.5 + len(corner) / 8)
    assert devices.load(write(tmp_path, devices.render(made))) == made


def test_smallest_positive_figure_loads(tmp_path):
    text = edit(devices.render(table()), ENTRY, "qg_fc_per_um", "qg_fc_per_um = 0.0001")
    assert devices.load(write(tmp_path, text))[PFET]["l1"]["ff_hot"]["qg_fc_per_um"] == 0.0001


REFUSALS = [
    ("vth_v", "vth_v = 0.0", "is not positive"),
    ("vth_v", "vth_v = -0.0001", "is not positive"),
    ("vth_v", "vth_v = nan", "not a finite number"),
    ("vth_v", "vth_v = inf", "not a finite number"),
    ("vth_v", 'vth_v = "0.7"', "is not a number"),
    ("vth_v", "vth_v = true", "is not a number"),
    ("vth_v", "vth_v = {value = 0.7}", "is not a number"),
    ("vth_v", None, "has no entry vth_v"),
    ("vth_v", "vth_v = 0.7\nvth_mv = 700.0", "unknown entry vth_mv"),
    ("date", None, "has no entry date"),
    ("command", 'command = ""', "command is not a non-empty string"),
]


@pytest.mark.parametrize("name, line, message", REFUSALS)
def test_load_refuses_entry(tmp_path, name, line, message):
    text = edit(devices.render(table()), ENTRY, name, line)
    with pytest.raises(devices.DeviceTableError, match=message):
        devices.load(write(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    (f"[{PFET}.l1.ff_hot]", "[pfet_g5v0d10v5.l1.ss_hot]", "has no corner ff_hot"),
    (f"[{PFET}.l1.", f"[{PFET}.l2.", "has no length l1"),
    (f"[{PFET}.", "[nokit_pfet.", "has no device pfet_g5v0d10v5"),
])
def test_load_refuses_missing_keys(tmp_path, old, new, message):
    text = devices.render(table()).replace(old, new)
    with pytest.raises(devices.DeviceTableError, match=message):
        devices.load(write(tmp_path, text))


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(devices.DeviceTableError, match="is missing"):
        devices.load(tmp_path / "devices.toml")


@pytest.mark.parametrize("content", [b"[nfet_g5v0d10v5.l0p5.tt\nvth_v = ", b"\xff\xfe\x00garbled"])
def test_load_refuses_garbled(tmp_path, content):
    path = tmp_path / "devices.toml"
    path.write_bytes(content)
    with pytest.raises(devices.DeviceTableError, match="is not valid TOML"):
        devices.load(path)


# WORST CORNER

@pytest.mark.parametrize("values, high, low", [
    ({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0}, ("ff_hot", 3.0), ("ss_cold", 1.0)),
    ({"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0}, ("ss_cold", 3.0), ("ff_hot", 1.0)),
    ({"tt": 3.0, "ss_cold": 2.0, "ff_hot": 1.0}, ("tt", 3.0), ("ff_hot", 1.0)),
])
def test_worst_both_orders(values, high, low):
    made = table(lambda device, key, corner, figure: values[corner])
    assert devices.worst(made, NFET, "ronw_kohm_um", "high") == high
    assert devices.worst(made, NFET, "ronw_kohm_um", "low") == low


def test_worst_follows_length_and_figure():
    made = table(lambda device, key, corner, figure: {"tt": 1.0, "ss_cold": 2.0, "ff_hot": 3.0}[corner])
    made[PFET]["l1"]["tt"]["vth_v"] = 4.0
    assert devices.worst(made, PFET, "vth_v", "high", length="l1") == ("tt", 4.0)
    assert devices.worst(made, PFET, "vth_v", "high") == ("ff_hot", 3.0)
    assert devices.worst(made, PFET, "qg_fc_per_um", "high", length="l1") == ("ff_hot", 3.0)


@pytest.mark.parametrize("device, figure, sense, length, message", [
    (NFET, "ronw_kohm_um", "worse", "l0p5", "unknown sense"),
    (NFET, "ron_kohm_um", "high", "l0p5", "unknown figure"),
    ("nokit_nfet", "ronw_kohm_um", "high", "l0p5", "has no ronw_kohm_um of nokit_nfet"),
    (NFET, "ronw_kohm_um", "high", "l2", "at l2"),
])
def test_worst_refuses(device, figure, sense, length, message):
    with pytest.raises(devices.DeviceTableError, match=message):
        devices.worst(table(), device, figure, sense, length=length)


def test_worst_refuses_missing_corner():
    made = table()
    del made[NFET]["l0p5"]["ss_cold"]
    with pytest.raises(devices.DeviceTableError):
        devices.worst(made, NFET, "vth_v", "low")


# RUN OUTPUT

def raw():
    figures = {}
    for kind, key, tag in devices.tags():
        figures.update({f"ron_{tag}_{vgs}": 225.0742 for vgs in devices.RON_VGS})
        figures.update({
            f"cj_{tag}_0v": 3.866556e-15, f"cj_{tag}_3v3": 2.40234e-15, f"vth_{tag}": 0.675676,
            f"qg_{tag}": -6.56797e-14 if kind == "n" else 5.39067e-14, f"qtail_{tag}": 3.365e-27,
            f"vdq_{tag}": 0.01343933 if kind == "n" else 3.257433,
        })
    return figures


def printed(figures):
    return "\n".join(f"{name}             =  {value:e} from=  0.00000e+00" for name, value in figures.items()) + "\n"


def test_convert_units():
    figures = devices.convert(devices.parse(printed(raw()), "tt"), "tt")
    entry = figures[NFET]["l0p5"]
    assert entry["ronw_kohm_um"] == pytest.approx(2.250742)
    assert entry["qg_fc_per_um"] == pytest.approx(6.56797)
    assert entry["vth_v"] == pytest.approx(0.675676)
    assert entry["cj_0v_ff_per_um"] == pytest.approx(0.3866556)
    assert entry["cj_3v3_ff_per_um"] == pytest.approx(0.240234)
    assert figures[PFET]["l1"]["qg_fc_per_um"] == pytest.approx(5.39067)


@pytest.mark.parametrize("name, value, message", [
    ("vth_p_l1", None, "printed no vth_p_l1"),
    ("vth_p_l1", "abc", "is not a number"),
    ("vth_p_l1", "nan", "not a finite number"),
    ("qg_n_l0p5", "6.56797e-14", "not positive"),
    ("qg_p_l1", "-5.39067e-14", "not positive"),
    ("ron_n_l1_2v5", "-225.0742", "not positive"),
])
def test_run_output_refused(name, value, message):
    figures = raw()
    text = printed({key: item for key, item in figures.items() if key != name})
    if value is not None:
        text += f"{name} = {value}\n"
    with pytest.raises(devices.DeviceTableError, match=message):
        devices.convert(devices.parse(text, "tt"), "tt")


def test_repeat_must_agree():
    text = printed(raw()) + "vth_n_l0p5 = 0.7\n"
    with pytest.raises(devices.DeviceTableError, match="differing values"):
        devices.parse(text, "tt")


@pytest.mark.parametrize("tag, fraction, settled", [("n_l0p5", 0.99e-3, True), ("n_l0p5", 1.01e-3, False),
                                                     ("p_l1", 0.99e-3, True), ("p_l1", 1.01e-3, False)])
def test_gate_charge_settled(tag, fraction, settled):
    figures = raw()
    figures[f"qtail_{tag}"] = -fraction * abs(figures[f"qg_{tag}"])
    if settled:
        devices.convert(figures, "tt")
    else:
        with pytest.raises(devices.DeviceTableError, match="has not settled"):
            devices.convert(figures, "tt")


@pytest.mark.parametrize("tag, drain, switched", [
    ("n_l1", 0.329, True), ("n_l1", 0.331, False),
    ("p_l0p5", 2.971, True), ("p_l0p5", 2.969, False),
])
def test_drain_swing(tag, drain, switched):
    figures = raw()
    figures[f"vdq_{tag}"] = drain
    if switched:
        devices.convert(figures, "tt")
    else:
        with pytest.raises(devices.DeviceTableError, match="misses Miller charge"):
            devices.convert(figures, "tt")


# DECK AND CORNERS

def test_deck_runs_one_thread():
    text = devices.deck()
    assert "set num_threads=1" in text
    assert text.count(" ad=2.9 as=2.9 pd=20.58 ps=20.58") == 28


def test_corners_are_the_locked_ones():
    limits = tomllib.loads((ron.ROOT / "signoff" / "rectifier.limits.toml").read_text())
    locked = {row["name"]: (row["process"], row["temp"]) for row in limits["corner"]}
    assert locked == devices.CORNERS
    assert {row["vdd"] for row in limits["corner"]} == {devices.VDD}


def test_table_agrees_with_hand_table():
    hand = ron.load_hand_table()
    loaded = devices.load()
    for kind, device in devices.DEVICES.items():
        for corner in devices.CORNERS:
            assert loaded[device]["l0p5"][corner]["ronw_kohm_um"] == pytest.approx(hand[kind][corner], rel=1e-3)


# NGSPICE

def test_tt_run_reproduces_table(tmp_path):
    measured = devices.run_corner("tt", tmp_path / "tt")
    loaded = devices.load()
    for device, lengths in measured.items():
        for key, entry in lengths.items():
            for figure, value in entry.items():
                assert value == pytest.approx(loaded[device][key]["tt"][figure], rel=0.02), (device, key, figure)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(devices.DeviceTableError, match="ngspice is not on PATH"):
        devices.run_corner("tt", tmp_path / "tt")


def test_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(devices.DeviceTableError, match="kit library .* is missing"):
        devices.run_corner("tt", tmp_path / "tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(devices.DeviceTableError, match="PDK_ROOT is not set"):
        devices.run_corner("tt", tmp_path / "tt")


def test_module_exits_nonzero(tmp_path):
    env = {"PATH": "", "PDK_ROOT": str(tmp_path / "nokit")}
    result = subprocess.run(
        [sys.executable, "-m", "irilay.sizing.devices", "--run-dir", str(tmp_path / "runs")],
        cwd=ron.ROOT, env=env, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr
