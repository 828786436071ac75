import json
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from irilay import build
from irilay.blocks import CmpAdc, Rectifier, RectifierBias, blocks
from irilay.blocks import bias as bias_module
from irilay.blocks import comparator as comparator_module
from irilay.blocks import rectifier as rectifier_module
from irilay.sizing import schematic

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "irilay" / "sizing" / "data" / "check_tt.json"
STUDY = ROOT / "irilay" / "sizing" / "spice"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT_MODEL = re.compile(rf"^({NFET}|{PFET}|{MIM}|sky130_fd_pr__res_xhigh_po_(0p35|0p69|1p41|2p85|5p73))$")
OUR_CELLS = {"rectifier", "cmp_edge", "rectifier_bias"}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    # a missing tool is a failure, never a skip
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc").is_file():
        pytest.fail(f"no sky130A xschem setup under PDK_ROOT={root!r}")
    out = tmp_path_factory.mktemp("blocks")
    for block in build.ordered(blocks()):
        build.block_views(block, out)
    return out


def statements(text):
    """Netlist statements with continuations joined, comments dropped and quoted expressions emptied, in words."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [re.sub(r"'[^']*'", "''", line).split() for line in joined]


def subckts(text):
    """Subcircuit name -> (ports, statements inside)."""
    found = {}
    current = None
    for words in statements(text):
        if words[0].lower() == ".subckt":
            current = words[1]
            assert current not in found, f"{current} is defined twice"
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def element(words):
    """(name, nets, model, params) of an X line."""
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1], params


def study_lines(text):
    """Study deck elements as name -> (nets, model, params)."""
    found = {}
    for words in statements(text):
        if words[0].upper().startswith("X"):
            name, nets, model, params = element(words)
            found[name.upper()] = (nets, model, params)
    return found


def netlist_elements(views, cell):
    ports, body = subckts((views / "netlist" / f"{cell}.spice").read_text())[cell]
    return {element(words)[0].upper(): element(words)[1:] for words in body}


# PORTS

@pytest.mark.parametrize("block, ports", [
    (Rectifier, [("ra", "inout"), ("rb", "inout"), ("vout", "inout"), ("gnd", "inout"), ("vctl", "inout"),
                 ("dis", "in")]),
    (CmpAdc, [("rail", "in"), ("vout", "inout"), ("gp", "out"), ("vctl", "inout"), ("gnd", "inout"),
              ("nbias", "in")]),
    (RectifierBias, [("vctl", "inout"), ("gnd", "inout"), ("nbias", "out"), ("dis", "in")]),
])
def test_ports_and_their_order(views, block, ports):
    cell = block()
    assert [(pin.name, pin.direction) for pin in cell.pins()] == ports
    for netlist in (views / "netlist").glob("*.spice"):
        found = subckts(netlist.read_text())
        if cell.name in found:
            assert found[cell.name][0] == [name for name, _ in ports], netlist.name


def test_gate_nets_are_named_in_the_top_cell(views):
    elements = netlist_elements(views, "rectifier")
    assert elements["XMPA"][0][:2] == ["ra", "gpa"]
    assert elements["XMPB"][0][:2] == ["rb", "gpb"]
    assert elements["XCA"][0][2] == "gpa" and elements["XCB"][0][2] == "gpb"


# DEVICES

def test_every_device_is_a_kit_device(views):
    text = (views / "netlist" / "rectifier.spice").read_text()
    found = subckts(text)
    assert set(found) == OUR_CELLS
    for cell, (_, body) in found.items():
        for words in body:
            assert words[0].upper().startswith("X"), f"{cell}: {' '.join(words)} is not a kit device"
            name, nets, model, params = element(words)
            if model in OUR_CELLS:
                # xschem writes no m= on our own instances; a repeat is another instance
                assert params == {}, f"{cell}: {name} has {params}"
            else:
                assert KIT_MODEL.match(model), f"{cell}: {name} is a {model}"
                assert params.get("m", "1") == "1" and params.get("mult", "1") == "1", f"{cell}: {name}"
                assert params.get("MF", "1") == "1", f"{cell}: {name}"


def test_widths_are_the_sizing_record(views):
    widths = json.loads(RECORD.read_text())["widths_um"]
    assert rectifier_module.HIGH_SIDE_W_UM == widths["pmos"]
    assert rectifier_module.LOW_SIDE_W_UM == widths["nmos"]
    elements = netlist_elements(views, "rectifier")
    for name, model, width, fingers in (("XMPA", PFET, widths["pmos"], 14), ("XMPB", PFET, widths["pmos"], 14),
                                        ("XMNA", NFET, widths["nmos"], 10), ("XMNB", NFET, widths["nmos"], 10)):
        nets, found_model, params = elements[name]
        assert found_model == model
        assert float(params["W"]) == widths["pmos" if model == PFET else "nmos"] == width
        assert float(params["L"]) == 0.5
        assert int(params["nf"]) == fingers
        # each finger on the drawing step, as the switch primitive draws it
        assert round(width * 1000) % fingers == 0 and round(width * 1000 / fingers) % 10 == 0


def test_bias_units_are_instances_of_one_constant(views, monkeypatch):
    units = [device for device in CmpAdc().devices() if device.ref.startswith("U")]
    assert sorted(device.ref for device in units) == ["U11", "U12", "U21", "U22", "U31", "U32", "U33", "U34", "U35",
                                                      "U36", "U41"]
    for device in units:
        assert device.params["W"] == f"{comparator_module.BIAS_UNIT_W_UM:g}"
        assert device.params["L"] == f"{comparator_module.BIAS_UNIT_L_UM:g}"
        assert device.params["nf"] == "1" and device.params["mult"] == "1"
        assert device.nets["G"] == "nbias" and device.nets["S"] == "gnd"
    elements = netlist_elements(views, "cmp_adc")
    assert sorted(name for name in elements if name.startswith("XU")) == sorted(f"X{device.ref}" for device in units)

    # the constant alone moves every unit and nothing else
    others = [device for device in CmpAdc().devices() if not device.ref.startswith("U")]
    monkeypatch.setattr(comparator_module, "BIAS_UNIT_W_UM", 0.42)
    narrowed = CmpAdc().devices()
    assert all(device.params["W"] == "0.42" for device in narrowed if device.ref.startswith("U"))
    assert repr([device for device in narrowed if not device.ref.startswith("U")]) == repr(others)


def test_netlist_holds_every_subcell(views):
    text = (views / "netlist" / "rectifier.spice").read_text()
    found = subckts(text)
    assert set(found) == OUR_CELLS
    elements = netlist_elements(views, "rectifier")
    assert elements["XCA"][1] == "cmp_edge" and elements["XCB"][1] == "cmp_edge"
    assert elements["XBIAS"][1] == "rectifier_bias"
    assert str(views) not in text
    for cell in ("cmp_edge", "rectifier_bias"):
        alone = subckts((views / "netlist" / f"{cell}.spice").read_text())
        assert list(alone) == [cell]
        assert alone[cell] == found[cell]


# AGAINST THE STUDY'S RECORD

# CHANGES FOR THE DRAWN CELL
# PMOS whose body the study put on vout or on the rail; the layout holds every PMOS in one n-well on vctl
BODY_ON_VCTL = {"XM1", "XM2", "XRC", "XD1P", "XD2P", "XD3P"}
# sizes changed once the drawn cell turned on late and its timer ran out of range: the input pair at twice
# its width on the same bias, a stronger gate path, and more timer current; the inverters on sense and ramp
# and the clock NOR's leg on ended stay at the study's sizes, because wider ones drew crowbar current
RESIZED = {"XM1": {"W": 4}, "XM2": {"W": 4}, "XIBN": {"W": 2}, "XONP1": {"W": 3.36},
           "XONP2": {"W": 3.36}, "XONN1": {"W": 1.68}, "XONN2": {"W": 1.68}, "XD1P": {"W": 4}, "XD1N": {"W": 2},
           "XT3": {"W": 0.84, "L": 2}, "XBAP1": {"W": 3.36}, "XBAP2": {"W": 3.36}, "XBAP3": {"W": 3.36},
           "XBAN1": {"W": 0.84}, "XBAN2": {"W": 0.84}, "XBAN3": {"W": 0.84}, "XBBP1": {"W": 1.68}, "XBBP2": {"W": 1.68},
           "XBBN1": {"W": 0.84}, "XBBN2": {"W": 0.84}, "XK1P": {"W": 8}, "XK1N": {"W": 1.68}, "XK7P1": {"W": 8},
           "XK7P2": {"W": 8}, "XK7N1": {"W": 4}, "XLT": {"W": 4}, "XLIA": {"W": 2},
           "XLIB": {"W": 2}, "XLNA": {"W": 2}, "XLNB": {"W": 2}, "XLPA": {"W": 2}, "XLPB": {"W": 2}}
ADDED_UNITS = {"XU34", "XU35", "XU36"}


def test_comparator_is_the_study_with_the_listed_changes(views):
    study = study_lines((STUDY / "cmp_adc.spice").read_text())
    elements = netlist_elements(views, "cmp_adc")
    assert set(study) - {"XCC"} == set(elements) - {"XCC1", "XCC2"} - ADDED_UNITS
    for name in ADDED_UNITS:
        assert elements[name][1:] == elements["XU11"][1:], name
    for name, (nets, model, params) in study.items():
        if name == "XCC":
            continue
        found_nets, found_model, found = elements[name]
        if name in BODY_ON_VCTL:
            assert found_nets[3] == "vctl", name
            found_nets = found_nets[:3] + [nets[3]]
        assert (found_nets, found_model) == (nets, model), name
        for key in ("W", "L"):
            wanted = RESIZED.get(name, {}).get(key, float(params[key]))
            assert float(found[key]) == wanted, f"{name} {key}"
        assert int(found["nf"] if model != MIM else 1) == int(params.get("nf", 1)), name

    # the split charge-sharing capacitor keeps its value within 0.5 %
    def capacitance(w, l):
        return 2e-15 * (w + 0.15) * (l + 0.15)

    wanted = capacitance(float(study["XCC"][2]["W"]), float(study["XCC"][2]["L"]))
    split = sum(capacitance(float(elements[name][2]["W"]), float(elements[name][2]["L"])) for name in ("XCC1", "XCC2"))
    assert all(elements[name][0] == study["XCC"][0] for name in ("XCC1", "XCC2"))
    assert abs(split / wanted - 1) < 0.005


def test_bias_is_the_study_with_its_resistor_folded(views):
    study = study_lines((STUDY / "bias.spice").read_text())
    elements = netlist_elements(views, "rectifier_bias")
    for name in ("XMS", "XMD", "XMO"):
        assert elements[name][0] == study[name][0] and elements[name][1] == study[name][1]
        assert float(elements[name][2]["W"]) == float(study[name][2]["W"])
        assert float(elements[name][2]["L"]) == float(study[name][2]["L"])
    segments = [name for name in elements if name.startswith("XR1_")]
    assert len(segments) == bias_module.RESISTOR_SEGMENTS
    assert all(elements[name][1] == study["XR1"][1] for name in segments)
    assert sum(float(elements[name][2]["L"]) for name in segments) == float(study["XR1"][2]["L"])

    # one chain from top to nbias
    ends = [net for name in segments for net in elements[name][0][:2]]
    assert sorted(net for net in set(ends) if ends.count(net) == 1) == ["nbias", "top"]


def test_rectifier_is_the_study_with_the_ready_hold(views):
    study = study_lines(schematic.netlist("cmp_adc", 280, 130))
    elements = netlist_elements(views, "rectifier")
    for name, (nets, model, params) in study.items():
        found_nets, found_model, found = elements[name]
        if model == "bias":
            assert found_model == "rectifier_bias" and found_nets == nets
            continue
        if model == "cmp_adc":
            # the study's comparator is the first one; the block holds the chosen one, its driver on vout
            assert found_model == "cmp_edge" and found_nets == [*nets, "vout"], name
            continue
        if name in ("XMHA", "XMHB"):
            # the hold is released by run = NOR(dis, nrdy) instead of by dis alone
            assert found_nets == [nets[0], "run", *nets[2:]]
        elif model.startswith("sky130_fd_pr__res"):
            assert sorted(found_nets[:2]) == sorted(nets[:2]) and found_nets[2:] == nets[2:]
        else:
            assert found_nets == nets, name
        assert found_model == model, name
        for key in ("W", "L"):
            if key in params:
                assert float(found[key]) == float(params[key]), f"{name} {key}"


def test_ready_hold_and_keeper(views):
    elements = netlist_elements(views, "rectifier")
    # run = NOR(dis, nrdy) from vout
    assert elements["XMRP1"][0] == ["run1", "dis", "vout", "vout"]
    assert elements["XMRP2"][0] == ["run", "nrdy", "run1", "vout"]
    assert elements["XMRN1"][0] == ["run", "dis", "gnd", "gnd"]
    assert elements["XMRN2"][0] == ["run", "nrdy", "gnd", "gnd"]
    # keeper: a long NMOS from dis to gnd, gated by the inverted dis
    nets, model, params = elements["XMK"]
    assert nets == ["dis", "disb", "gnd", "gnd"] and model == NFET and float(params["L"]) >= 10
    # ready: replicas of the reference diode on nbias against a pull-up that ready turns off
    replicas = [name for name in elements if re.fullmatch(r"XMQ\d+", name)]
    assert len(replicas) == rectifier_module.READY_UNITS
    for name in replicas:
        assert elements[name][0] == ["det", "nbias", "gnd", "gnd"]
        assert float(elements[name][2]["W"]) == bias_module.REFERENCE_W_UM
        assert float(elements[name][2]["L"]) == bias_module.REFERENCE_L_UM
    assert elements["XMQP"][0] == ["det", "rdy", "vcf", "vcf"]
    # the start current flows only while dis is low and ready is not
    assert elements["XMSA"][0][:3] == ["start", "dis", "vcf"]
    assert elements["XMSB"][0][:3] == ["nbias", "rdy", "start"]


# BAD PARAMETERS

@pytest.mark.parametrize("make, message", [
    (lambda: Rectifier(high_side_w=280.005), "step"),
    (lambda: Rectifier(high_side_w=math.nan), "finite"),
    (lambda: Rectifier(low_side_w=math.inf), "finite"),
    (lambda: Rectifier(high_side_fingers=13), "fingers|step"),
    (lambda: Rectifier(low_side_fingers=0), "fingers"),
    (lambda: Rectifier(length=0.45), "minimum"),
    (lambda: Rectifier(high_side_w="280"), "number"),
    (lambda: CmpAdc(bias_unit_w=4.205), "step"),
    (lambda: CmpAdc(bias_unit_w=math.nan), "finite"),
    (lambda: Rectifier(kit="nokit"), "nokit"),
])
def test_bad_parameter_is_refused(make, message):
    with pytest.raises(ValueError, match=message):
        make()


@pytest.mark.parametrize("width", [280.005, math.nan])
def test_bad_width_writes_nothing(tmp_path, monkeypatch, capsys, width):
    monkeypatch.setattr(rectifier_module, "HIGH_SIDE_W_UM", width)
    out = tmp_path / "build"
    assert build.main(["--out", str(out), "--jobs", "1", "rectifier"]) == 1
    assert "irilay.build:" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_block_is_refused(tmp_path, capsys):
    out = tmp_path / "build"
    assert build.main(["--out", str(out), "rectifier_nothing"]) == 1
    assert "rectifier_nothing" in capsys.readouterr().err
    assert not out.exists()


def test_two_blocks_under_one_name_are_refused():
    class Other(RectifierBias):
        ports = RectifierBias.ports[::-1]

    with pytest.raises(ValueError, match="rectifier_bias"):
        build.ordered([RectifierBias(), Other()])


def test_bias_units_narrow_in_the_layout_too(monkeypatch):
    def unit_widths():
        lines = CmpAdc().layout().script().splitlines()
        widths = {}
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) == 2 and words[0] == "identify" and words[1].startswith("U"):
                made = next(text for text in reversed(lines[:index]) if "gencell_makecell" in text).split()
                widths[words[1]] = made[made.index("w") + 1]
        return widths

    drawn = unit_widths()
    assert sorted(drawn) == sorted(device.ref for device in CmpAdc().devices() if device.ref.startswith("U"))
    assert set(drawn.values()) == {f"{comparator_module.BIAS_UNIT_W_UM:g}"}
    monkeypatch.setattr(comparator_module, "BIAS_UNIT_W_UM", 0.42)
    assert set(unit_widths().values()) == {"0.42"}
