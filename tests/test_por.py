import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from irilay import xschem
from irilay.blocks import Por, blocks
from irilay.blocks import cell as cell_module
from irilay.blocks import por as por_module
from irilay.measure import por_decks as decks

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "divider_short_fifth.patch"
HOLD_PATCH = ROOT / "tests" / "faults" / "collapse_hold_open.patch"
KIT_SYMBOLS = {"sky130_fd_pr/nfet_g5v0d10v5.sym", "sky130_fd_pr/pfet_g5v0d10v5.sym",
               "sky130_fd_pr/res_xhigh_po_0p69.sym", "sky130_fd_pr/pnp_05v5.sym"}
BOTTOM = re.compile(r"^RB(_\d+)?$")


@pytest.fixture(scope="module")
def block():
    return Por()


def bottom_leg(devices):
    return [device for device in devices if BOTTOM.match(device.ref)]


def chain(leg):
    """Net path from one end of a series leg to the other, refusing a leg that branches."""
    ends = {}
    for device in leg:
        for net in (device.nets["P"], device.nets["M"]):
            ends[net] = ends.get(net, 0) + 1
    return sorted(net for net, count in ends.items() if count == 1)


# BLOCK

def test_ports_and_registration(block):
    assert [(pin.name, pin.direction) for pin in block.pins()] == [("vdd", "inout"), ("gnd", "inout"),
                                                                  ("rst_n", "out")]
    assert "por" in [entry.name for entry in blocks()]


def test_every_device_is_a_kit_device(block):
    for device in block.devices():
        assert device.symbol in KIT_SYMBOLS, f"{device.ref} is a {device.symbol}"
        assert device.params.get("mult", "1") == "1" and device.params.get("m", "1") == "1", device.ref
    assert not block.subblocks()


def test_bottom_leg_is_one_resistor_instance(block):
    leg = bottom_leg(block.devices())
    design = por_module.design()
    assert len(leg) == len(design.bottom_um)
    assert {device.params["L"] for device in leg} == {f"{design.bottom_um[0]:g}"}
    assert chain(leg) == ["d", "gnd"]
    # nothing else is drawn from the tap to ground beside it
    others = [device for device in block.devices() if device.symbol.endswith("res_xhigh_po_0p69.sym")
              and device not in leg and {device.nets["P"], device.nets["M"]} & {"d"} and
              {device.nets["P"], device.nets["M"]} & {"gnd"}]
    assert others == []


def test_legs_follow_the_budget(block):
    design = por_module.design()
    lengths = {}
    for device in block.devices():
        if device.symbol.endswith("res_xhigh_po_0p69.sym"):
            lengths.setdefault(device.ref.split("_")[0], []).append(float(device.params["L"]))
    assert lengths == {"R1": list(design.r1_um), "R2": list(design.r2_um), "RT": list(design.top_um),
                       "RH": list(design.hysteresis_um), "RB": list(design.bottom_um)}


def test_pnp_units_are_separate_instances(block):
    units = [device for device in block.devices() if device.symbol.endswith("pnp_05v5.sym")]
    assert len([device for device in units if device.nets["emitter"] == "e2"]) == 8
    assert {device.params["model"] for device in units} == {"pnp_05v5_W3p40L3p40"}


def test_pnp_helper_refuses_a_bad_model_and_kit():
    with pytest.raises(ValueError, match="not one of the kit's vertical PNPs"):
        cell_module.pnp("Q9", "gnd", "gnd", "e", "pnp_05v5_W1L1")
    with pytest.raises(ValueError, match="nokit"):
        cell_module.pnp("Q9", "gnd", "gnd", "e", kit="nokit")


def test_unequal_budget_segments_are_refused():
    with pytest.raises(ValueError, match="not all one length"):
        por_module.leg("RX", "a", "b", (100.0, 120.0), "sky130A")


# DECKS

@pytest.fixture
def tools():
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")


@pytest.mark.parametrize("bench", list(decks.TITLES))
def test_decks_match_generator(tools, bench):
    assert (decks.BENCH_DIR / f"{bench}.sp").read_text() == decks.deck(bench)


@pytest.mark.parametrize("bench, parameter", [("ramp", "tramp"), ("droop", "vstart"), ("droop_low", "above_mv"),
                                              ("quiescent", "vdd")])
def test_deck_holds_the_instance_its_parameter_and_no_cell(bench, parameter):
    lines = (decks.BENCH_DIR / f"{bench}.sp").read_text().splitlines()
    assert lines[0].startswith(f"** {bench}: ")
    assert decks.INSTANCE in lines
    assert not [line for line in lines if line.lower().startswith((".subckt", ".include", ".lib"))]
    assert any(f"{{{parameter}" in line for line in lines if not line.startswith("*"))


def test_bad_bench_name_is_refused():
    with pytest.raises(decks.DeckError, match="unknown bench 'rampp'"):
        decks.deck("rampp")


def test_symbol_with_other_pins_is_refused(tmp_path, monkeypatch, tools):
    swapped = [decks.PORTS[1], decks.PORTS[0], decks.PORTS[2]]
    symbol = xschem.write_symbol(tmp_path / "por.sym", "por", swapped, "tests")
    monkeypatch.setattr(decks, "BLOCK_SYMBOL", symbol)
    with pytest.raises(decks.DeckError, match="has the pins gnd vdd rst_n"):
        decks.deck("ramp")


# FIGURES OF THE DECKS on a stand-in block: an ideal threshold at 2.6 V, or none

STAND_INS = {
    "ideal": ".subckt por vdd gnd rst_n\nB1 rst_n gnd V = v(vdd) > 2.6 ? v(vdd) : 0\n.ends",
    "never": ".subckt por vdd gnd rst_n\nR1 rst_n gnd 1k\nR2 vdd gnd 1Meg\n.ends",
}


def figures(tmp_path, bench, stand_in, **parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (decks.BENCH_DIR / f"{bench}.sp").read_text()
    for name, value in parameters.items():
        text = re.sub(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(text.replace(decks.INSTANCE, STAND_INS[stand_in] + "\n" + decks.INSTANCE, 1))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {name: float(value) for name, value in found.items()}


def test_ramp_reads_an_ideal_threshold(tmp_path):
    found = figures(tmp_path, "ramp", "ideal", tramp="100u")
    assert found["release_v"] == pytest.approx(2.6, abs=0.01)
    assert found["assert_v"] == pytest.approx(2.6, abs=0.01)
    assert found["rst_early_v"] == pytest.approx(0, abs=1e-3)


def test_ramp_without_a_release_fails_its_rows(tmp_path):
    found = figures(tmp_path, "ramp", "never", tramp="100u")
    assert found["release_v"] == 9 and found["hysteresis_mv"] < 100


def test_droop_low_trips_a_threshold_without_hysteresis_or_filter(tmp_path):
    found = figures(tmp_path, "droop_low", "ideal")
    assert found["false_trips"] == 3
    assert found["vset_v"] == pytest.approx(found["release_v"] + 0.02)


def test_droop_low_without_a_release_counts_every_droop(tmp_path):
    assert figures(tmp_path, "droop_low", "never")["false_trips"] == 3


def test_droop_from_above_passes_an_ideal_threshold(tmp_path):
    found = figures(tmp_path, "droop", "ideal", vstart="3.0")
    assert found["false_trips"] == 0 and found["rst_min_v"] == pytest.approx(2.7, abs=0.01)


# OUTAGE BENCH on stand-ins: the ideal threshold with pulses of rst_n at set times. The bench's second rise starts
# at 1.33 ms (1.3 ms, 10 us fall, 20 us at 0 V) and reaches 3.3 V 200 us later, so vdd = 1.0 V at 1.3906 ms and
# 2.3 V at 1.4694 ms.

def outage(tmp_path, *pulses):
    terms = " + ".join(f"(time > {start} && time < {stop} ? {height} : 0)" for start, stop, height in pulses)
    STAND_INS["pulsed"] = (".subckt por vdd gnd rst_n\nB1 rst_n gnd V = (v(vdd) > 2.6 ? v(vdd) : 0)"
                           + (f" + {terms}" if terms else "") + "\n.ends")
    try:
        return figures(tmp_path, "outage", "pulsed")
    finally:
        del STAND_INS["pulsed"]


AT_1V0 = (1.3900e-3, 1.3910e-3)
AT_2V0 = (1.4510e-3, 1.4520e-3)


def test_outage_reads_an_ideal_threshold_held_low(tmp_path):
    found = outage(tmp_path)
    assert found["release_v"] == pytest.approx(2.6, abs=0.01)
    assert found["rst_early_v"] == pytest.approx(0, abs=1e-3)
    assert found["first_release2_v"] == found["release2_v"] == pytest.approx(2.6, abs=0.01)


def test_outage_reads_an_early_release_and_the_release_after_it(tmp_path):
    found = outage(tmp_path, (*AT_1V0, 1.0))
    assert found["rst_early_v"] == pytest.approx(1.0, abs=0.01)
    assert found["first_release2_v"] == pytest.approx(1.0, abs=0.02)
    assert found["release2_v"] == pytest.approx(2.6, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_outage_keeps_the_highest_of_two_pulses_in_either_order(tmp_path, first, second):
    assert outage(tmp_path, (*AT_1V0, first), (*AT_2V0, second))["rst_early_v"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("start, stop, counted", [
    (1.4660e-3, 1.4665e-3, True),           # vdd 2.24 to 2.25 V, just under 2.3 V
    (1.4725e-3, 1.4730e-3, False),          # vdd 2.35 to 2.36 V, just over
    (1.3280e-3, 1.3290e-3, False),          # at 0 V, just before the second rise
    (1.3305e-3, 1.3315e-3, True),           # just after it starts
])
def test_outage_window_is_the_second_rise_below_2v3(tmp_path, start, stop, counted):
    found = outage(tmp_path, (start, stop, 0.3))
    assert found["rst_early_v"] == pytest.approx(0.3 if counted else 0, abs=1e-3)


def test_outage_without_a_first_release_fails_its_row(tmp_path):
    found = figures(tmp_path, "outage", "never")
    assert found["release_v"] == 9 and found["rst_early_v"] == 9


# PLANTED FAULT

def patched_devices(tmp_path, patch):
    """The reset's devices in a copy of the tree with `patch` applied, beside the nominal ones."""
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "irilay", copy / "irilay", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "por.limits.toml", copy / "signoff")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    script = ("import json; from irilay.blocks.por import Por; "
              "print(json.dumps([[d.ref, d.symbol, d.nets, d.params] for d in Por().devices()]))")
    done = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))
    faulted = {ref: (symbol, nets, params) for ref, symbol, nets, params in json.loads(done.stdout)}
    nominal = {device.ref: (device.symbol, device.nets, device.params) for device in Por().devices()}
    return faulted, nominal


def test_fault_shortens_the_bottom_leg_by_a_fifth(tmp_path):
    faulted, nominal = patched_devices(tmp_path, PATCH)
    changed = sorted(ref for ref in nominal if faulted[ref] != nominal[ref])
    assert set(faulted) == set(nominal)
    assert changed and all(BOTTOM.match(ref) for ref in changed)
    assert len(changed) == len(por_module.design().bottom_um)
    for ref in changed:
        assert float(faulted[ref][2]["L"]) == pytest.approx(0.8 * float(nominal[ref][2]["L"]), abs=0.01)


def test_fault_opens_the_collapse_hold_and_changes_nothing_else(tmp_path):
    faulted, nominal = patched_devices(tmp_path, HOLD_PATCH)
    assert set(faulted) == set(nominal)
    assert sorted(ref for ref in nominal if faulted[ref] != nominal[ref]) == ["MDO", "MDR"]
    for ref in ("MDO", "MDR"):
        assert nominal[ref][1]["G"] == "coll" and faulted[ref][1]["G"] == "gnd"


# LAYOUT

RES_LINE = re.compile(r"gencell_makecell \S*res_xhigh_po_0p69 .*?\bl (\S+)")


def drawn_resistor_lengths(script):
    return sorted(float(match.group(1)) for match in RES_LINE.finditer(script))


def test_layout_draws_every_resistor_segment_at_its_schematic_length(block):
    script = block.layout().script()
    schematic = sorted(float(device.params["L"]) for device in block.devices() if device.ref.startswith("R"))
    assert drawn_resistor_lengths(script) == pytest.approx(schematic)


def test_layout_draws_ten_pnp_emitters_of_the_model_area(block):
    sys.path.insert(0, str(ROOT / "tests"))
    from tcl_geometry import painted

    emitters = painted(block.layout().script(), "pdiff")
    assert len(emitters) == 10
    assert all((x2 - x1) * (y2 - y1) == 3400 * 3400 for x1, y1, x2, y2 in emitters)


def test_layout_ports_are_pins_on_metal4(block):
    sys.path.insert(0, str(ROOT / "tests"))
    from tcl_geometry import shapes

    labels = {text: layer for op, layer, _, text in shapes(block.layout().script()) if op == "label"}
    assert labels == {"vdd": "metal4", "gnd": "metal4", "rst_n": "metal4"}


def test_layout_refuses_a_tier_list_that_leaves_a_device_out(block, monkeypatch):
    tiers = [(name, [group for group in p if group != ["MCB"]], n, body) for name, p, n, body in por_module.TIERS]
    monkeypatch.setattr(por_module, "TIERS", tiers)
    with pytest.raises(ValueError, match=r"missing \['MCB'\]"):
        block.layout()


def test_collapse_sense_sits_in_a_well_of_its_own_on_vkeep(block, monkeypatch):
    sense = {device.ref: device for device in block.devices()}["MCS"]
    assert sense.nets["B"] == sense.nets["S"] == "vkeep"
    assert [body for name, _, _, body in por_module.TIERS] == ["vdd", "vdd", "vkeep"]
    # the same device in a tier on vdd would have its source's diode into vdd, and is refused
    tiers = [(name, p + [["MCS"]] if name == "comparator" else [g for g in p if g != ["MCS"]], n, body)
             for name, p, n, body in por_module.TIERS]
    monkeypatch.setattr(por_module, "TIERS", tiers)
    with pytest.raises(ValueError, match="MCS: body vkeep is not vdd"):
        block.layout()


def test_layout_refuses_a_leg_of_unequal_segments(block, monkeypatch):
    devices = block.devices()
    uneven = [cell_module.Device(device.ref, device.symbol, device.nets,
                                 dict(device.params, L="100") if device.ref == "RB_2" else device.params)
              for device in devices]
    monkeypatch.setattr(block, "devices", lambda: uneven)
    with pytest.raises(ValueError, match="leg RB is not one resistor of equal segments"):
        por_module.draw_layout(block)


def test_fault_shortens_the_bottom_leg_in_the_layout_too(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "irilay", copy / "irilay", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "por.limits.toml", copy / "signoff")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    script = "from irilay.blocks.por import Por; print(Por().layout().script())"
    done = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))
    nominal = drawn_resistor_lengths(Por().layout().script())
    faulted = drawn_resistor_lengths(done.stdout)
    bottom = por_module.design().bottom_um
    assert len(faulted) == len(nominal)
    changed = sorted(set(nominal) - set(faulted))
    assert changed == pytest.approx([bottom[0]])
    assert faulted.count(pytest.approx(0.8 * bottom[0], abs=0.01)) == len(bottom)
