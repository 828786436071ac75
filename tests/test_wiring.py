import math

import numpy as np
import pytest

from irilay import kit as kits
from irilay.blocks import CmpAdc, rows
from irilay.measure import passive
from irilay.measure.switched import read_caps, wire_caps
from irilay.sizing import devices as device_table
from irilay.sizing import wiring
from irilay.sizing.wiring import WiringError
from irilay.xschem import Device
from tcl_geometry import painted

NMOS = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PMOS = "sky130_fd_pr/pfet_g5v0d10v5.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"


def mos(ref, symbol, drain, gate, source, body, w=2, l=0.5):
    return Device(ref, symbol, {"D": drain, "G": gate, "S": source, "B": body}, {"W": str(w), "L": str(l)})


def mim(ref, top, bottom, w=2, l=2):
    return Device(ref, MIM, {"c0": top, "c1": bottom}, {"W": str(w), "L": str(l), "MF": "1"})


# NON-NEGATIVE FIT

def test_fit_recovers_known_coefficients():
    drawn = {"a": (10.0, 2), "b": (30.0, 4), "c": (5.0, 6), "d": (50.0, 3)}
    caps = {net: (0.2 * um + 0.1 * vias) * 1e-15 for net, (um, vias) in drawn.items()}
    found = wiring.fit(drawn, caps, exclude=())
    assert (found.per_um_f, found.per_via_f) == pytest.approx((0.2e-15, 0.1e-15))
    assert found.rms_f == pytest.approx(0, abs=1e-22)


def test_negative_coefficient_is_held_at_zero():
    # the unconstrained answer is 0.3 fF/um and -0.05 fF a via
    drawn = {"a": (10.0, 2), "b": (30.0, 4), "c": (5.0, 6), "d": (50.0, 3)}
    caps = {net: (0.3 * um - 0.05 * vias) * 1e-15 for net, (um, vias) in drawn.items()}
    found = wiring.fit(drawn, caps, exclude=())
    lengths = np.array([um for um, _ in drawn.values()])
    target = np.array(list(caps.values()))
    assert found.per_via_f == 0
    assert found.per_um_f == pytest.approx(lengths @ target / (lengths @ lengths))


@pytest.mark.parametrize("order", [1, -1])
def test_nnls_takes_the_better_single_column_in_either_order(order):
    matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])[:, ::order]
    target = np.array([3.0, -1.0, 2.0])
    expected = np.array([2.5, 0.0])[::order]
    assert wiring.nnls(matrix, target) == pytest.approx(expected)


def test_fit_reports_the_spread():
    drawn = {"a": (10.0, 0), "b": (20.0, 0)}
    found = wiring.fit(drawn, {"a": 1.1e-15, "b": 1.8e-15}, exclude=())
    assert found.relative == pytest.approx({"a": found.per_um_f * 10 / 1.1e-15 - 1,
                                            "b": found.per_um_f * 20 / 1.8e-15 - 1})
    assert found.rms_relative > 0


def test_fit_leaves_out_the_excluded_nets():
    drawn = {"a": (10.0, 2), "b": (30.0, 4), "gnd": (500.0, 100)}
    caps = {"a": 2.2e-15, "b": 6.4e-15, "gnd": 1e-12}
    assert set(wiring.fit(drawn, caps, exclude=("gnd",)).measured) == {"a", "b"}


@pytest.mark.parametrize("drawn, caps, message", [
    ({"a": (10.0, 2), "b": (30.0, 4)}, {"a": 2e-15}, "no Cw on the drawn nets b"),
    ({"a": (10.0, 2)}, {"a": 2e-15}, "fewer than the two coefficients"),
    ({"a": (10.0, 2), "b": (30.0, 4)}, {"a": 2e-15, "b": 3e-15, "a_12_34#": 1e-15}, "not drawn: a_12_34#"),
    ({"a": (10.0, 2), "b": (30.0, 4)}, {"a": 2e-15, "b": 0.0}, "not a positive number"),
    ({"a": (10.0, 2), "b": (30.0, 4)}, {"a": 2e-15, "b": math.nan}, "not a positive number"),
    ({"a": (10.0, 2), "b": (-3.0, 4)}, {"a": 2e-15, "b": 3e-15}, "no drawn figures"),
    ({"a": (10.0, 2), "b": (math.nan, 4)}, {"a": 2e-15, "b": 3e-15}, "no drawn figures"),
])
def test_bad_fit_input_is_refused(drawn, caps, message):
    with pytest.raises(WiringError, match=message):
        wiring.fit(drawn, caps, exclude=())


def test_layout_without_wiring_is_refused():
    with pytest.raises(WiringError, match="records no wiring"):
        wiring.figures(None)


def test_missing_extraction_is_refused(tmp_path, capsys):
    assert wiring.main(["--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_extraction_without_wiring_is_refused(tmp_path):
    path = tmp_path / "cmp_adc.spice"
    path.write_text(".subckt cmp_adc rail vout gp vctl gnd nbias\n.ends cmp_adc\n")
    with pytest.raises(WiringError, match="holds no Cw line"):
        wiring.fit_cell(path)


def test_extraction_of_another_cell_is_refused(tmp_path):
    path = tmp_path / "cmp_adc.spice"
    path.write_text("Cw0 x gnd 1e-15\nCw1 y gnd 2e-15\n")
    with pytest.raises(WiringError, match="is it the same cell"):
        wiring.fit_cell(path)


# WIRING RECORDED BY THE GENERATOR

@pytest.fixture(scope="module")
def kit():
    return kits.load()


def test_tiny_block_records_its_gate_net(kit):
    p_groups = [[rows.unit("MP", "p", "out", "in", "vctl", "vctl", 1, 0.5)]]
    n_groups = [[rows.unit("MN", "n", "out", "in", "gnd", "gnd", 1, 0.5)]]
    layout = rows.draw_block("tiny", kit, ("in", "out", "gnd"), p_groups, n_groups)
    gate = layout.wiring["in"]
    assert (gate.terminals, gate.via1, gate.via2, gate.via3) == (2, 2, 2, 2)
    # both gates sit at one x, where the net's connector crosses the channel and its two tracks end
    script = layout.script()
    gate_x = rows.half_length(p_groups[0][0])
    at_gate = [r for r in painted(script, "metal2") if r[2] - r[0] == 2 * rows.COLUMN_HALF and r[0] < gate_x < r[2]]
    tracks = [r for r in painted(script, "metal3") if r[0] < gate_x < r[2]]
    (connector,) = [r for r in painted(script, "metal4") if r[0] < gate_x < r[2]]
    assert gate.metal2 == sum(r[3] - r[1] for r in at_gate)
    assert gate.metal3 == sum(r[2] - r[0] for r in tracks)
    assert gate.metal4 == connector[3] - connector[1]
    assert gate.length_um == pytest.approx((gate.metal2 + gate.metal3 + gate.metal4) / 1000)


@pytest.fixture(scope="module")
def comparator():
    return CmpAdc().layout()


def test_comparator_wiring_adds_up_to_its_paint(comparator):
    script = comparator.script()
    recorded = comparator.wiring.values()
    assert sum(net.via2 for net in recorded) == len(painted(script, "via2"))
    assert sum(net.via3 for net in recorded) == len(painted(script, "via3"))
    columns = sum(r[3] - r[1] for r in painted(script, "metal2") if r[2] - r[0] == 2 * rows.COLUMN_HALF)
    pads = sum(r[2] - r[0] - 2 * rows.VIA2_HALF for r in painted(script, "metal2")
               if r[3] - r[1] == 2 * rows.VIA2_PAD)
    assert sum(net.metal2 for net in recorded) == columns + pads


def test_comparator_records_every_net_of_its_devices(comparator):
    nets = {net for device in CmpAdc().devices() for terminal, net in device.nets.items() if terminal != "B"}
    assert set(comparator.wiring) == nets


# ESTIMATE FROM A PLACEMENT

DEVICES = [mos("M1", NMOS, "a", "b", "gnd", "gnd"), mos("M2", PMOS, "b", "a", "vctl", "vctl"),
           mim("C1", "a", "gnd")]
PLACEMENT = {"M1": (0.0, 0.0), "M2": (10.0, 0.0), "C1": (10.0, 5.0)}


def test_estimate_by_hand():
    caps = wiring.estimate(PLACEMENT, DEVICES, per_um_f=1e-15, per_via_f=0.5e-15, stub_um=2.0, vias_per_pin=2)
    # a: M1 drain, M2 gate, C1 top over 10 by 5 um, three stubs, six vias; b: M1 gate, M2 drain over 10 um
    assert caps == pytest.approx({"a": (15 + 3 * 2) * 1e-15 + 6 * 0.5e-15, "b": (10 + 2 * 2) * 1e-15 + 4 * 0.5e-15})


def test_estimate_with_the_fitted_coefficients():
    caps = wiring.estimate(PLACEMENT, DEVICES)
    assert caps["b"] == pytest.approx((10 + 2 * wiring.STUB_UM) * wiring.PER_UM_F
                                      + 2 * wiring.VIAS_PER_PIN * wiring.PER_VIA_F)


def test_supplies_and_gate_are_left_out_unless_asked():
    devices = DEVICES + [mos("D3", PMOS, "gp", "a", "vout", "vctl")]
    placement = dict(PLACEMENT, D3=(0.0, 20.0))
    assert set(wiring.estimate(placement, devices)) == {"a", "b"}
    assert set(wiring.estimate(placement, devices, exclude=())) == {"a", "b", "gp", "gnd", "vctl", "vout"}


@pytest.mark.parametrize("placement, message", [
    ({"M1": (0, 0), "M2": (1, 0)}, "no place for C1"),
    (dict(PLACEMENT, M9=(0, 0)), "M9, which are not devices"),
    (dict(PLACEMENT, M1=(0, math.nan)), "not a finite number"),
    (dict(PLACEMENT, M1=("0", 0)), "not a finite number"),
    (dict(PLACEMENT, M1=(0,)), "not an \\(x, y\\) pair"),
    (dict(PLACEMENT, M1=None), "not an \\(x, y\\) pair"),
])
def test_bad_placement_is_refused(placement, message):
    with pytest.raises(WiringError, match=message):
        wiring.estimate(placement, DEVICES)


@pytest.mark.parametrize("devices, message", [
    ([], "no devices"),
    (DEVICES + [DEVICES[0]], "listed twice"),
    ([Device("R1", "sky130_fd_pr/res_xhigh_po.sym", {"p": "a", "n": "b"}, {})], "no wiring or device estimate"),
    ([Device("M1", NMOS, {"D": "a", "S": "gnd", "B": "gnd"}, {})], "no net on its terminal G"),
])
def test_bad_devices_are_refused(devices, message):
    with pytest.raises(WiringError, match=message):
        wiring.estimate({device.ref: (0, 0) for device in devices}, devices)


def test_negative_stub_is_refused():
    with pytest.raises(WiringError, match="below zero"):
        wiring.estimate(PLACEMENT, DEVICES, stub_um=-1)


def test_flat_wiring():
    assert wiring.flat(["a", "b"], 9e-15) == {"a": 9e-15, "b": 9e-15}


@pytest.mark.parametrize("nets, farads, message", [
    (["a"], -1e-15, "below zero"), (["a"], math.nan, "not a finite number"), (["a"], None, "not a finite number"),
    ([], 1e-15, "no nets"), (["a", "a"], 1e-15, "listed twice"), (["a b"], 1e-15, "no net name"),
    ([""], 1e-15, "no net name"),
])
def test_bad_flat_wiring_is_refused(nets, farads, message):
    with pytest.raises(WiringError, match=message):
        wiring.flat(nets, farads)


# ANNOTATION

NETLIST = """\
* two cells
.subckt other a gnd
R1 a gnd 1k
.ends other
.subckt cell a b vctl gnd
XM1 a b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
XM2 b a vctl vctl sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
Cw0 a b 1e-15
.ends
.end
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_annotation_lands_before_the_right_ends(tmp_path):
    path = netlist(tmp_path)
    wiring.annotate(path, "cell", {"a": 2e-15, "b": 3.5e-15})
    lines = path.read_text().splitlines()
    assert lines[lines.index(".end") - 3:lines.index(".end")] == ["CW0_a a gnd 2e-15", "CW1_b b gnd 3.5e-15", ".ends"]
    assert wire_caps(path) == pytest.approx({"a": 3e-15, "b": 4.5e-15, "gnd": 5.5e-15})


def test_annotation_into_another_file_leaves_the_netlist(tmp_path):
    path = netlist(tmp_path)
    target = wiring.annotate(path, "cell", {"a": 2e-15}, out=tmp_path / "annotated.spice")
    assert path.read_text() == NETLIST
    assert "CW0_a a gnd 2e-15" in target.read_text()


@pytest.mark.parametrize("subckt, caps, message", [
    ("absent", {"a": 1e-15}, "has no .subckt absent"),
    ("cell", {"c": 1e-15}, "has no net c"),
    ("cell", {"sky130_fd_pr__nfet_g5v0d10v5": 1e-15}, "has no net sky130"),
    ("cell", {"W/nf": 1e-15}, "has no net W/nf"),
    ("cell", {"a": -1e-15}, "below zero"),
    ("cell", {"a": math.nan}, "not a finite number"),
    ("cell", {}, "no wiring capacitance"),
    ("other", {"a": 1e-15}, "has no net"),
])
def test_bad_annotation_is_refused(tmp_path, subckt, caps, message):
    path = netlist(tmp_path)
    if subckt == "other":
        caps = {"b": 1e-15}
    with pytest.raises(WiringError, match=message):
        wiring.annotate(path, subckt, caps)
    assert path.read_text() == NETLIST


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(WiringError, match="missing"):
        wiring.annotate(tmp_path / "absent.spice", "cell", {"a": 1e-15})


@pytest.mark.parametrize("text, message", [
    (".subckt cell a gnd\nR1 a gnd 1k\n", "has no .ends"),
    (".subckt cell a gnd\n.subckt inner a\n.ends\n.ends\n", "opens another subckt"),
    (".subckt cell a b\nR1 a b 1k\n.ends\n", "no net gnd"),
])
def test_garbled_netlist_is_refused(tmp_path, text, message):
    with pytest.raises(WiringError, match=message):
        wiring.annotate(netlist(tmp_path, text), "cell", {"a": 1e-15})


def test_annotating_twice_is_refused(tmp_path):
    path = netlist(tmp_path)
    wiring.annotate(path, "cell", {"a": 1e-15})
    with pytest.raises(WiringError, match="annotated already"):
        wiring.annotate(path, "cell", {"a": 1e-15})


# DEVICE CAPACITANCE

def table(qg, cj):
    """A device table with the given figures by corner, the same for both devices and lengths."""
    return {device: {length: {corner: {"qg_fc_per_um": qg[corner], "cj_0v_ff_per_um": cj[corner]}
                              for corner in device_table.CORNERS}
                     for length in device_table.LENGTHS}
            for device in device_table.DEVICES.values()}


@pytest.mark.parametrize("order", [1, -1])
def test_device_caps_take_the_worst_corner(order):
    corners = list(device_table.CORNERS)
    qg = dict(zip(corners, [7.0, 5.0, 6.0][::order]))
    cj = dict(zip(corners, [0.3, 0.4, 0.2][::order]))
    devices = [mos("M1", NMOS, "a", "b", "gnd", "gnd", w=2, l=1), mos("M2", PMOS, "b", "a", "c", "vctl", w=4),
               mim("C1", "a", "gnd", 2, 2)]
    caps = wiring.device_caps(devices, table(qg, cj))
    mim_ff = max(passive.hand_cap_ff(corner, 2, 2, 1) for corner in passive.CORNERS)
    assert caps == pytest.approx({
        "b": (7.0 / 3.5 * 2 * 2 + 0.4 * 4) * 1e-15,     # M1 gate at L 1 um, M2 drain
        "a": (0.4 * 2 + 7.0 / 3.5 * 4 + mim_ff) * 1e-15,  # M1 drain, M2 gate, C1 top
        "c": 0.4 * 4 * 1e-15,                            # M2 source off its body
        "gnd": mim_ff * 1e-15,
    })


def test_device_caps_from_the_committed_table():
    caps = wiring.device_caps([mos("M1", NMOS, "a", "b", "gnd", "gnd", w=10)])
    qg = device_table.worst(device_table.load(), "nfet_g5v0d10v5", "qg_fc_per_um", "high")[1]
    assert caps["b"] == pytest.approx(qg / 3.5 * 10 * 1e-15)


@pytest.mark.parametrize("params, message", [({"L": "0.5"}, "missing or no number"),
                                             ({"W": "x", "L": "0.5"}, "missing or no number"),
                                             ({"W": "-1", "L": "0.5"}, "must be positive"),
                                             ({"W": "nan", "L": "0.5"}, "not a finite number")])
def test_bad_device_size_is_refused(params, message):
    with pytest.raises(WiringError, match=message):
        wiring.device_caps([Device("M1", NMOS, {"D": "a", "G": "b", "S": "gnd", "B": "gnd"}, params)])


def test_device_caps_are_read_back_as_written(tmp_path):
    caps = {"a": 1.5e-15, "b": 2.25e-14}
    path = wiring.write_caps(tmp_path / "devices.caps", caps, "device capacitance")
    assert read_caps(path) == pytest.approx(caps)


# COMMAND against the stored coefficients

def synthetic_extraction(tmp_path, comparator, per_um_f, per_via_f):
    lines = [f"Cw{index} {net} gnd {drawn.length_um * per_um_f + drawn.vias * per_via_f:.9g}"
             for index, (net, drawn) in enumerate(comparator.wiring.items())]
    path = tmp_path / "cmp_adc.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_accepts_a_fit_equal_to_the_stored_one(tmp_path, comparator, capsys):
    path = synthetic_extraction(tmp_path, comparator, wiring.PER_UM_F, wiring.PER_VIA_F)
    assert wiring.main(["--netlist", str(path), "--net", "below"]) == 0
    out = capsys.readouterr().out
    assert "rms_ff = 0.00" in out
    assert "below: " in out


@pytest.mark.parametrize("scale", [(1.01, 1.0), (1.0, 0.99)])
def test_command_fails_when_the_stored_coefficients_are_stale(tmp_path, comparator, capsys, scale):
    path = synthetic_extraction(tmp_path, comparator, wiring.PER_UM_F * scale[0], wiring.PER_VIA_F * scale[1])
    assert wiring.main(["--netlist", str(path)]) == 1
    assert "not this fit" in capsys.readouterr().err


def test_command_refuses_a_hand_net_outside_the_fit(tmp_path, comparator, capsys):
    path = synthetic_extraction(tmp_path, comparator, wiring.PER_UM_F, wiring.PER_VIA_F)
    assert wiring.main(["--netlist", str(path), "--net", "vc"]) == 1
    assert "not among the fitted nets" in capsys.readouterr().err


# DRAWN AGAINST PLANNED

def test_compare_orders_by_ratio_in_both_orders():
    estimated = {"a": 10e-15, "b": 10e-15}
    for extracted in ({"a": 15e-15, "b": 25e-15}, {"a": 25e-15, "b": 15e-15}):
        rows_found = wiring.compare(estimated, extracted)
        assert rows_found[0].extracted == pytest.approx(25e-15)
        assert [row.over for row in rows_found] == [True, False]


def test_compare_flags_just_past_twice_and_not_at_twice():
    found = {row.net: row for row in wiring.compare({"at": 10e-15, "past": 10e-15},
                                                    {"at": 20e-15, "past": 20.01e-15})}
    assert not found["at"].over
    assert found["past"].over


def test_compare_ignores_nets_that_were_not_estimated():
    found = wiring.compare({"a": 1e-15}, {"a": 1e-15, "gnd": 300e-15})
    assert [row.net for row in found] == ["a"]


@pytest.mark.parametrize("estimated, extracted", [
    ({}, {"a": 1e-15}),
    ({"a": 1e-15}, {"b": 1e-15}),
    ({"a": 0.0}, {"a": 1e-15}),
    ({"a": 1e-15}, {"a": float("nan")}),
    ({"a": "1f"}, {"a": 1e-15}),
])
def test_compare_refuses_missing_or_garbled_figures(estimated, extracted):
    with pytest.raises(WiringError):
        wiring.compare(estimated, extracted)


def test_compare_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert wiring.main(["--compare", "cmp_edge", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_compare_command_fails_on_a_netlist_without_wiring(tmp_path, capsys):
    netlist = tmp_path / "cmp_edge.spice"
    netlist.write_text(".subckt cmp_edge a b\nR1 a b 1k\n.ends\n")
    assert wiring.main(["--compare", "cmp_edge", "--netlist", str(netlist)]) == 1
    assert "no Cw line" in capsys.readouterr().err


def test_compare_command_refuses_an_unknown_cell(tmp_path, capsys):
    assert wiring.main(["--compare", "nokit_cell", "--netlist", str(tmp_path / "x.spice")]) == 1
    assert "no comparator candidate" in capsys.readouterr().err
