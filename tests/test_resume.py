import numpy as np
import pytest

from irilay.blocks import resume
from irilay.blocks.resume import ResumeError, block_text, deck_text, figures

STEP = 0.5e-9
FALL = 20e-9 + 0.5e-9           # dis through half its swing
RELEASE = 70e-9


def waves(stop=3.1e-6):
    time = np.arange(0, stop + STEP / 2, STEP)
    dis = np.interp(time, [0, 20e-9, 21e-9, stop], [3.0, 3.0, 0.0, 0.0])
    storage = np.interp(time, [0, 20e-9, RELEASE, 200e-9, stop], [3.0, 3.0, 2.995, 3.1, 3.25])
    ramp = np.interp(time, [0, 21e-9, 60e-9], [0.0, 0.0, 0.95])
    settle = 0.9 + 0.05 * np.exp(-(time - 60e-9) / 10e-9)
    nbias = np.where(time < 60e-9, ramp, settle)
    hold = np.where(time < RELEASE, 0.0, storage)
    return {"time": time, "storage": storage, "vout": storage.copy(), "dis": dis, "nbias": nbias,
            "gate_a": storage.copy(), "gate_b": storage.copy()}, hold


def test_figures():
    found, hold = waves()
    result = figures(found, hold, 1)
    start = np.interp(FALL, found["time"], found["storage"])
    assert result["drop_mv"] == pytest.approx(1e3 * (start - 2.995), abs=1e-6)
    assert result["release_ns"] == pytest.approx(1e9 * (RELEASE - FALL), abs=1e-3)
    assert result["nbias_final_v"] == pytest.approx(0.9)
    # 0.9 + 0.05 exp(-t / 10 ns) is within 5 % (45 mV) of 0.9 for good from 60 + 1.05 ns
    assert result["settle_ns"] == pytest.approx(1e9 * (61e-9 - FALL), abs=0.6)
    # and within 2 % (18 mV) first on the ramp, at 0.882 V
    assert result["reach_ns"] == pytest.approx(1e9 * (21e-9 + 0.882 / 0.95 * 39e-9 - FALL), abs=0.6)
    assert result["nbias_at_release_mv"] == pytest.approx(50 * np.exp(-1), rel=0.02)
    assert result["held_drive_v"] == 0
    assert result["low_rail_drive_v"] == 0


# PICKS, in both orders

@pytest.mark.parametrize("dips, expected", [((0.2, 0.5), 0.5), ((0.5, 0.2), 0.5)])
def test_held_drive_is_the_greater_of_the_two_gates(dips, expected):
    found, hold = waves()
    held = (found["time"] > 30e-9) & (found["time"] < 40e-9)
    found["gate_a"][held] -= dips[0]
    found["gate_b"][held] -= dips[1]
    assert figures(found, hold, 1)["held_drive_v"] == pytest.approx(expected)


@pytest.mark.parametrize("polarity, expected", [(1, 0.0), (-1, 3.0)])
def test_low_rail_gate_follows_the_polarity(polarity, expected):
    found, hold = waves()
    on = found["time"] > 100e-9
    found["gate_a"][on] = 0.0            # the switch on ra conducts, so ra is the high rail for polarity 1
    assert figures(found, hold, polarity)["low_rail_drive_v"] == pytest.approx(expected, abs=0.3)
    assert figures(found, hold, polarity)["held_drive_v"] == 0


# LIMITS, just either side

@pytest.mark.parametrize("fraction, released", [(0.49, False), (0.51, True)])
def test_release_at_half_vout(fraction, released):
    found, _ = waves()
    hold = np.where(found["time"] < RELEASE, 0.0, fraction * found["vout"])
    if released:
        assert figures(found, hold, 1)["release_ns"] == pytest.approx(1e9 * (RELEASE - FALL), abs=1e-3)
    else:
        with pytest.raises(ResumeError, match="never released"):
            figures(found, hold, 1)


@pytest.mark.parametrize("excursion, late", [(0.049, False), (0.051, True)])
def test_settling_band(excursion, late):
    found, hold = waves()
    bump = (found["time"] >= 500e-9) & (found["time"] < 510e-9)
    found["nbias"][bump] = 0.9 * (1 + excursion)
    settle = figures(found, hold, 1)["settle_ns"]
    if late:
        assert settle == pytest.approx(1e9 * (509.5e-9 - FALL), abs=1e-3)
    else:
        assert settle < 50


# BROKEN RUNS

def broken(change):
    found, hold = waves()
    change(found)
    return found, hold


@pytest.mark.parametrize("change, message", [
    (lambda w: w.update(dis=np.zeros_like(w["dis"])), "never was high"),
    (lambda w: w.update(dis=np.full_like(w["dis"], 3.0)), "never falls"),
    (lambda w: w.update(nbias=np.zeros_like(w["nbias"])), "never started"),
])
def test_broken_run_fails(change, message):
    found, hold = broken(change)
    with pytest.raises(ResumeError, match=message):
        figures(found, hold, 1)


def test_short_run_fails():
    found, hold = waves(stop=2e-6)
    with pytest.raises(ResumeError, match="short of"):
        figures(found, hold, 1)


def test_bad_polarity_fails():
    found, hold = waves()
    with pytest.raises(ResumeError, match="polarity"):
        figures(found, hold, 0)


# DECKS

HELD = "XMHA gpa run vout vout pfet\nXMHB gpb run vout vout pfet\n"


def test_dis_hold_variant(tmp_path):
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(HELD)
    assert block_text("ready", netlist) == HELD
    assert block_text("dis_hold", netlist) == HELD.replace(" run ", " disb ")


def test_dis_hold_variant_needs_the_hold(tmp_path):
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(HELD.replace(" run ", " disb "))
    with pytest.raises(ResumeError, match="no gate hold"):
        block_text("dis_hold", netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ResumeError, match="missing"):
        block_text("ready", tmp_path / "rectifier.spice")


@pytest.mark.parametrize("polarity, source", [(1, "VSRC sa sb 3.3"), (-1, "VSRC sa sb -3.3")])
def test_deck(polarity, source):
    text = deck_text("tt", polarity, "ready")
    lines = text.splitlines()
    assert source in lines
    assert "RCM sb 0 1e+06" in lines
    assert "X1 ra rb vout node_gnd vctl dis rectifier" in lines
    assert any(line.startswith(".ic ") and "v(x1.vcf)=3" in line for line in lines)
    assert "v(x1.run)" in text and "set no_auto_gnd" in resume.SPICEINIT
