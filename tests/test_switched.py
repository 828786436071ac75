import numpy as np
import pytest

from irilay.measure import switched
from irilay.measure.switched import SwitchedError

NETLIST = """\
* three wiring capacitors
.subckt cell a b vctl gnd
X0 a b vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Cw0 a gnd 1e-15
Cw1 a b 2f
Cw2 b gnd
+ 4e-15
.ends cell
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# WIRING CAPACITANCE

def test_wire_caps_per_net(tmp_path):
    caps = switched.wire_caps(write(tmp_path, "cell.spice", NETLIST))
    assert caps == pytest.approx({"a": 3e-15, "b": 6e-15, "gnd": 5e-15})


def test_coupling_counts_on_both_nets(tmp_path):
    caps = switched.wire_caps(write(tmp_path, "cell.spice", "Cw7 x y 5e-15\n"))
    assert caps == pytest.approx({"x": 5e-15, "y": 5e-15})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SwitchedError, match="missing"):
        switched.wire_caps(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["Cw3 a gnd lots", "Cw3 a gnd", "Cw3 a gnd -1e-15"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(SwitchedError, match=":2:"):
        switched.wire_caps(write(tmp_path, "cell.spice", "Cw0 a gnd 1e-15\n" + line + "\n"))


def test_pullup_nets(tmp_path):
    path = write(tmp_path, "cell.spice", NETLIST + "X1 c a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n")
    assert switched.pullup_nets(path) == {"a"}


# RISING SWINGS

def test_rising_swing_of_a_triangle():
    wave = np.array([0, 1, 2, 1, 0, 1.5, 0.5, 3, 0])
    assert switched.rising_swing(wave) == pytest.approx(2 + 1.5 + 2.5)


@pytest.mark.parametrize("bump, counted", [(0.049, False), (0.051, True)])
def test_ripple_below_hysteresis(bump, counted):
    wave = np.array([0, 1, 1 - bump, 1, 0])
    assert switched.rising_swing(wave) == pytest.approx(1 + (bump if counted else 0))


@pytest.mark.parametrize("order", [("v(x1.p)", "v(x1.q)"), ("v(x1.q)", "v(x1.p)")])
def test_ranking_by_value(order):
    time = np.linspace(0, 2 / switched.FREQUENCY, 5)
    levels = {"v(x1.p)": np.array([0, 1, 0, 1, 0.0]), "v(x1.q)": np.array([0, 3, 0, 3, 0.0])}
    table = {"time": time, **{name: levels[name] for name in order}}
    swings = switched.swings_per_cycle(table)
    assert swings == pytest.approx({"p": 1.0, "q": 3.0})
    rows = switched.switched_charge({"p": 1e-15, "q": 1e-15}, swings)
    assert [row[0] for row in rows] == ["q", "p"]
    assert rows[0][3] == pytest.approx(3e-15 * switched.FREQUENCY)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SwitchedError, match="missing"):
        switched.read_table(tmp_path / "nets.txt")


def test_garbled_table_fails(tmp_path):
    with pytest.raises(SwitchedError, match="not a table"):
        switched.read_table(write(tmp_path, "nets.txt", "time v(x1.a)\n0 0\n1e-9 high\n"))


# COMMAND

def test_report(tmp_path, capsys):
    write(tmp_path, "cell.spice", NETLIST)
    period = 1 / switched.FREQUENCY
    write(tmp_path, "nets.txt", "time i(vctl) v(x1.a) v(x1.b)\n"
          f"0 -1e-6 0 0\n{period / 2} -1e-6 2 0\n{period} -1e-6 0 0\n")
    assert switched.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"switched_ua = {3e-15 * 2 * switched.FREQUENCY * 1e6:.3f}" in out
    assert "drawn_ua = 1.000" in out
