import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from irilay.blocks import ring

NS = 1e-9
STEP = 0.05 * NS
VOUT = 3.4
EDGES = (50 * NS, 120 * NS)      # mid-points of a rise and a fall of 2 mA, 1 ns each
KEPT = 1 - 0.1 * NS / ring.SMOOTH   # of a narrow pulse's height, once its centred mean is taken off


def pulse(time, at, height, width=0.1 * NS):
    """A triangle of `height` peaking at `at`."""
    return height * np.clip(1 - np.abs(time - at) / width, 0, None)


def waves(rings=(5e-3, 8e-3), vcf_rings=(0.2e-3, 0.1e-3), delay=3 * NS, gates=None, stop=200 * NS):
    time = np.arange(round(stop / STEP) + 1) * STEP
    load = np.interp(time, [0, 49.5 * NS, 50.5 * NS, 119.5 * NS, 120.5 * NS, stop], [0, 0, 2e-3, 2e-3, 0, 0])
    storage = VOUT - 1e5 * time           # a droop of 0.1 V/us, no part of the ring
    ground = 0.01 * np.sin(2 * np.pi * time / (37 * NS))
    supply = sum(pulse(time, edge + delay, height) for edge, height in zip(EDGES, rings))
    filtered = sum(pulse(time, edge + delay, height) for edge, height in zip(EDGES, vcf_rings))
    vout = storage + ground + supply
    return {
        "time": time,
        "vout": vout,
        "ground": ground,
        "storage": storage,
        "vcf": storage + ground - 0.03 + filtered,
        "gate_a": vout.copy() if gates is None else gates[0](time, vout),
        "gate_b": vout.copy() if gates is None else gates[1](time, vout),
        "load": load,
    }


def held(below, edge=EDGES[0]):
    """A gate pulled `below` under vout for 2 ns, 10 ns after the edge."""
    def gate(time, vout):
        return vout - below * ((time > edge + 10 * NS) & (time < edge + 12 * NS))
    return gate


def off(time, vout):
    return vout.copy()


def write_raw(path, data, drop=()):
    raw = RawWrite(numtype="double")
    raw.add_trace(Trace("time", data["time"]))
    for role, name in ring.VECTORS.items():
        if name in drop:
            continue
        kind = "current" if name.startswith("i(") else "voltage"
        raw.add_trace(Trace(name, data[role], whattype=kind, numerical_type="double"))
    raw.save(path)
    return path


# MEASURE

def test_edges_of_the_load():
    data = waves()
    edges = ring.load_edges(data["time"], data["load"])
    assert [rising for _, rising in edges] == [True, False]
    assert [moment for moment, _ in edges] == pytest.approx(EDGES, abs=1e-15)


@pytest.mark.parametrize("rings", [(5e-3, 8e-3), (8e-3, 5e-3)])
def test_ring_of_each_edge_and_the_largest(rings):
    edges = ring.ring(waves(rings=rings))
    assert [edge["vout_mv"] for edge in edges] == pytest.approx([1e3 * KEPT * r for r in rings], rel=1e-6)
    assert [edge["vout_shift_mv"] for edge in edges] == pytest.approx([1e3 * r for r in rings], rel=1e-6)
    assert [edge["vcf_mv"] for edge in edges] == pytest.approx([0.2 * KEPT, 0.1 * KEPT], rel=1e-6)
    assert [edge["vcf_shift_mv"] for edge in edges] == pytest.approx([0.2, 0.1], rel=1e-6)
    found = ring.summary(edges)
    assert found["ring_vout_mv"] == pytest.approx(8.0 * KEPT, rel=1e-6)
    assert found["shift_vout_mv"] == pytest.approx(8.0, rel=1e-6)
    assert found["ring_vcf_mv"] == pytest.approx(0.2 * KEPT, rel=1e-6)
    assert found["shift_vcf_mv"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("vcf_rings", [(0.2e-3, 0.7e-3), (0.7e-3, 0.2e-3)])
def test_largest_vcf_ring_either_order(vcf_rings):
    found = ring.summary(ring.ring(waves(vcf_rings=vcf_rings)))
    assert found["ring_vcf_mv"] == pytest.approx(0.7 * KEPT, rel=1e-6)
    assert found["shift_vcf_mv"] == pytest.approx(0.7, rel=1e-6)


def test_storage_droop_and_ground_are_no_ring():
    edges = ring.ring(waves(rings=(0, 0), vcf_rings=(0, 0)))
    for name in ("vout_mv", "vcf_mv", "vout_shift_mv", "vcf_shift_mv"):
        assert [edge[name] for edge in edges] == pytest.approx([0, 0], abs=1e-9)


def test_filter_lag_shifts_but_does_not_ring():
    # vcf falls behind the storage by 2 mV with the filter's 11 ns after the first edge, and rings
    # by 1 mV at 0.7 GHz after the second
    data = waves(rings=(0, 0), vcf_rings=(0, 0))
    time = data["time"]
    after = time - EDGES[0]
    lag = np.where(after > 0, 2e-3 * (1 - np.exp(-np.clip(after, 0, None) / (11 * NS))), 0)
    after = time - EDGES[1]
    tone = np.where(after > 0, 1e-3 * np.sin(2 * np.pi * 0.7e9 * np.clip(after, 0, None)), 0)
    data["vcf"] = data["vcf"] + lag + tone
    first, second = ring.ring(data)
    assert first["vcf_shift_mv"] == pytest.approx(2 * (1 - np.exp(-20 / 11)), rel=1e-3)
    # the lag's corner, where its slope jumps to 2 mV / 11 ns, reads as slope times SMOOTH / 8 and no more
    corner = 2 / 11 * ring.SMOOTH / NS / 8
    assert 0.9 * corner < first["vcf_mv"] <= corner
    assert second["vcf_mv"] == pytest.approx(1.0, rel=0.15)


@pytest.mark.parametrize("delay, counted", [(19.8 * NS, True), (20.2 * NS, False)])
def test_span_after_the_edge(delay, counted):
    first = ring.ring(waves(rings=(5e-3, 0), delay=delay))[0]
    assert first["vout_shift_mv"] == pytest.approx(5.0 if counted else 0.0, abs=1e-9, rel=1e-6)
    if counted:
        assert first["vout_mv"] == pytest.approx(5.0 * KEPT, rel=1e-6)
    else:
        # only the pulse's share of the mean reaches into the span
        assert first["vout_mv"] == pytest.approx(5.0 * (1 - KEPT), rel=1e-3)


@pytest.mark.parametrize("below, switching", [(ring.GATE_ON_V + 0.01, True), (ring.GATE_ON_V - 0.01, False)])
def test_switching_edge_at_the_gate_limit(below, switching):
    edges = ring.ring(waves(gates=(held(below), off)))
    assert [edge["switching"] for edge in edges] == [switching, False]
    edges = ring.ring(waves(gates=(off, held(below, EDGES[1]))))
    assert [edge["switching"] for edge in edges] == [False, switching]


@pytest.mark.parametrize("rings, quiet", [((5e-3, 8e-3), 8.0), ((8e-3, 5e-3), 5.0)])
def test_quiet_edges_leave_out_the_switching_one(rings, quiet):
    # the first edge switches
    found = ring.summary(ring.ring(waves(rings=rings, gates=(held(1.0), off))))
    assert found["quiet_edges"] == 1 and found["edges"] == 2
    assert found["shift_vout_mv"] == pytest.approx(8.0, rel=1e-6)
    assert found["quiet_shift_vout_mv"] == pytest.approx(quiet, rel=1e-6)
    assert found["quiet_ring_vout_mv"] == pytest.approx(quiet * KEPT, rel=1e-6)


def test_no_quiet_edge_is_reported_as_none(tmp_path, capsys):
    data = waves(gates=(held(1.0), held(1.0, EDGES[1])))
    assert ring.summary(ring.ring(data))["quiet_ring_vout_mv"] is None
    assert ring.main(["--raw", str(write_raw(tmp_path / "run.raw", data))]) == 0
    assert "quiet_ring_vout_mv = none" in capsys.readouterr().out


def test_edges_before_the_start_are_left_out():
    edges = ring.ring(waves(), start=60 * NS)
    assert len(edges) == 1 and edges[0]["rising"] is False


def test_edge_starting_before_the_start_is_left_out():
    # the rise's reference lies 2 ns ahead of its mid-point and its mean half the window before that
    assert len(ring.ring(waves(), start=45.6 * NS)) == 1
    assert len(ring.ring(waves(), start=45.4 * NS)) == 2


# REFUSALS

def test_no_edge_after_the_start():
    with pytest.raises(ring.RingError, match="no load edge"):
        ring.ring(waves(), start=150 * NS)


def test_constant_load():
    data = waves()
    data["load"] = np.full_like(data["time"], 1e-3)
    with pytest.raises(ring.RingError, match="never changes"):
        ring.ring(data)


@pytest.mark.parametrize("stop, passes", [(142.6 * NS, True), (142.4 * NS, False)])
def test_run_ending_inside_the_span(stop, passes):
    # the fall at 120 ns needs 20 ns and half the mean's window after it
    if passes:
        assert len(ring.ring(waves(stop=stop))) == 2
    else:
        with pytest.raises(ring.RingError, match="short of the 22.5 ns needed"):
            ring.ring(waves(stop=stop))


def test_missing_vector(tmp_path, capsys):
    path = write_raw(tmp_path / "run.raw", waves(), drop=("v(x1.vcf)",))
    assert ring.main(["--raw", str(path)]) == 1
    assert "lacks the vectors v(x1.vcf)" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"Title: burst\nNo. Variables: 3\ngarbage\n"])
def test_garbled_raw(tmp_path, capsys, content):
    path = tmp_path / "run.raw"
    path.write_bytes(content)
    assert ring.main(["--raw", str(path)]) == 1
    assert "error" in capsys.readouterr().err


def test_missing_raw(tmp_path, capsys):
    assert ring.main(["--raw", str(tmp_path / "none.raw")]) == 1
    assert "is missing" in capsys.readouterr().err


# STUDY DECK

def test_study_deck_from_the_burst_bench():
    text = ring.deck_text()
    lines = text.splitlines()
    assert lines[0] == "** ring: the burst bench with the source at 0 V peak, 10 ps maximum step"
    assert lines[1:3] == [".include corner.spice", ".include rectifier.spice"]
    assert "VSRC sa sb SIN(0 0 13.56e6)" in lines
    assert "tran 1e-11 1.2e-06 0 1e-11" in lines
    assert "x1 ra rb vout node_gnd vctl dis rectifier" in lines
    # the bench's load and package stay, its measures go
    assert any(line.startswith("IL ld node_gnd PWL(") for line in lines)
    assert "LPV pv sp 1n m=1" in lines
    assert not [line for line in lines if line.startswith(("meas", "print", "let"))]
    assert lines.count(".control") == 1 and lines.count(".endc") == 1


def test_study_deck_without_the_source(tmp_path):
    deck = tmp_path / "burst.sp"
    deck.write_text(ring.DECK.read_text().replace("SIN(0 3.8 13.56e6)", "SIN(0 3.3 13.56e6)"))
    with pytest.raises(ring.RingError, match="no source line"):
        ring.deck_text(deck=deck)


def test_study_deck_without_control(tmp_path):
    deck = tmp_path / "burst.sp"
    deck.write_text(ring.DECK.read_text().replace(".endc\n", ""))
    with pytest.raises(ring.RingError, match="no .control block"):
        ring.deck_text(deck=deck)


def test_study_deck_missing(tmp_path):
    with pytest.raises(ring.RingError, match="is missing"):
        ring.deck_text(deck=tmp_path / "none.sp")


def test_study_without_the_block(tmp_path, capsys):
    with pytest.raises(ring.RingError, match="python3 -m irilay.build"):
        ring.run(netlist=tmp_path / "none.spice", runs=tmp_path)
