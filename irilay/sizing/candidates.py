import argparse
import importlib
import re
import subprocess
import sys
from pathlib import Path

from ..blocks.rectifier import Rectifier
from ..build import block_views, ordered
from ..measure import comparator as comparator_bench
from . import wiring

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "rectifier.toml"
COMMAND = "python3 -m irilay.sizing.candidates"

# CANDIDATES by cell name: the first comparator is the reference design
CANDIDATES = {
    "cmp_adc": ("irilay.blocks.comparator", "CmpAdc"),
    "cmp_cgb": ("irilay.blocks.cmp_cgb", "CmpCgb"),
    "cmp_edge": ("irilay.blocks.cmp_edge", "CmpEdge"),
}
RECTIFIER_BENCHES = ("ac", "dc", "dcstart", "data", "resume", "start", "burst")
SUPPLIES = ("rail", "vout", "vctl", "gnd", "nbias", "vdrv", "gp")
# The comparator's own rail and vout pins, each through a 0 V source, so that the benches read its branches
# apart from the switch and the storage.
SPLIT_PINS = {"vout": "vbv", "rail": "vbr"}


class CandidateError(Exception):
    pass


def comparator(name, **options):
    if name not in CANDIDATES:
        raise CandidateError(f"unknown comparator {name!r}: one of {', '.join(CANDIDATES)}")
    module, cls = CANDIDATES[name]
    try:
        return getattr(importlib.import_module(module), cls)(**options)
    except (ImportError, AttributeError) as error:
        raise CandidateError(f"{name}: cannot load {module}.{cls} ({error})") from None


# NETLIST EDITS

def split_pins(text, name, pins=SPLIT_PINS):
    """The netlist with each named port of `name` reached through a 0 V source inside the subcircuit."""
    lines = text.splitlines()
    try:
        head, end = wiring.subckt_span(lines, name, "the netlist")
    except wiring.WiringError as error:
        raise CandidateError(str(error)) from None
    ports = lines[head].split()[2:]
    for pin in pins:
        if pin not in ports:
            raise CandidateError(f".subckt {name} has no port {pin}")
    body = []
    for line in lines[head + 1:end]:
        if line.startswith("*") or not line.strip():
            body.append(line)
            continue
        words = line.split()
        body.append(" ".join(f"{word}_c" if word in pins and index > 0 else word for index, word in enumerate(words)))
    sources = [f"{source.upper()} {pin} {pin}_c 0" for pin, source in pins.items()]
    return "\n".join(lines[:head + 1] + sources + body + lines[end:]) + "\n"


# WIRING ESTIMATE from a planned placement

ROW_WIDTH_UM = 30.0             # a compact cell folds its devices into rows about this wide
DEVICE_GAP_UM = 1.0


def footprint(device):
    """(x, y) extent in um of one device as the primitives draw it, roughly: fingers side by side."""
    if device.symbol.split("/")[-1].startswith("cap_mim"):
        return float(device.params["W"]), float(device.params["L"])
    fingers = int(device.params.get("nf", 1))
    w, l = float(device.params["W"]), float(device.params["L"])
    return fingers * (l + 1.0) + 1.0, w / fingers + 2.0


def planned_placement(devices, row_width=ROW_WIDTH_UM, gap=DEVICE_GAP_UM):
    """Each device's centre when the table's groups are laid in order, row by row, about `row_width` wide."""
    placement, x, y, row_height = {}, 0.0, 0.0, 0.0
    for device in devices:
        width, height = footprint(device)
        if x > 0 and x + width > row_width:
            x, y, row_height = 0.0, y + row_height + gap, 0.0
        placement[device.ref] = (x + width / 2, y + height / 2)
        x += width + gap
        row_height = max(row_height, height)
    return placement


def estimated_wiring(cell):
    """{net: F} of the candidate's wiring on every net but its ports, from its planned placement."""
    devices = cell.devices()
    return wiring.estimate(planned_placement(devices), devices, exclude=SUPPLIES)


# BENCH DECKS with the comparators' branches

BRANCHES = {"a": "xca", "b": "xcb"}
BRANCH_FIGURES = ("branch_ua", "full_ua")


def split_ac(text):
    """The ac deck printing, beside its own figures, each comparator's rail and vout branches and the
    control current counted in full (the vctl pin and both comparators' branches)."""
    vectors = [f"i(v.x1.{inst}.{source})" for inst in BRANCHES.values() for source in SPLIT_PINS.values()]
    save = re.compile(r"^save .*$", re.M)
    if len(save.findall(text)) != 1 or "let control_ua" not in text:
        raise CandidateError("the ac deck has not exactly one save line and a control_ua figure")
    text = save.sub(lambda match: match.group(0) + " " + " ".join(vectors), text)
    window = re.search(r"meas tran control_mean avg i\(vmc\) (from=\S+ to=\S+)", text)
    if not window:
        raise CandidateError("the ac deck has no control_mean measure to take its window from")
    lines = []
    for side, inst in BRANCHES.items():
        for pin, source in SPLIT_PINS.items():
            # the 0 V source carries the pin's current into the comparator
            lines.append(f"meas tran {pin}_{side} avg i(v.x1.{inst}.{source}) {window.group(1)}")
        lines.append(f"let branch_{side}_ua = 1e6 * ({' + '.join(f'{pin}_{side}' for pin in SPLIT_PINS)})")
    lines.append("let branch_ua = branch_a_ua + branch_b_ua")
    lines.append("let full_ua = control_ua + branch_ua")
    lines.append("print branch_a_ua branch_b_ua branch_ua full_ua")
    anchor = "let control_ua = 1e6 * control_mean\n"
    return text.replace(anchor, anchor + "\n".join(lines) + "\n")


def restart(text, volts):
    """The deck with every node of its .ic line started at `volts`, for a comparator whose storage settles
    elsewhere than the block's."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(".ic ")]
    if len(starts) != 1:
        raise CandidateError(f"the deck has {len(starts)} .ic lines, not one")
    if not 2.5 <= volts <= 3.8:
        raise CandidateError(f"a start of {volts} V lies outside the storage's range (2.5 to 3.8 V)")
    index = starts[0]
    lines[index] = re.sub(r"=\s*[-+0-9.eE]+", f"={volts:g}", lines[index])
    return "\n".join(lines) + "\n"


SETTLE_CYCLES = 80
SETTLED_FROM = 60


def settle_deck(text):
    """The ac deck run for 80 cycles, printing the storage's mean over the last 20: the start for the next run."""
    period = 1 / 13.56e6
    stop = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    if not stop:
        raise CandidateError("the ac deck has no 'tran STEP STOP 0 MAX' line")
    text = text.replace(stop.group(0), f"tran {stop.group(1)} {SETTLE_CYCLES * period:.10e} 0 {stop.group(3)}")
    window = f"from={SETTLED_FROM * period:.10e} to={SETTLE_CYCLES * period:.10e}"
    anchor = "let control_ua = 1e6 * control_mean\n"
    if anchor not in text:
        raise CandidateError("the ac deck has no control_ua figure to add to")
    added = [f"meas tran storage_mean avg v(sp) {window}", "let settled_v = storage_mean",
             f"meas tran storage_first avg v(sp) from={(SETTLED_FROM - 10) * period:.10e} to={SETTLED_FROM * period:.10e}",
             "let settled_drift_mv = 1e3 * (storage_mean - storage_first)", "print settled_v settled_drift_mv"]
    return text.replace(anchor, anchor + "\n".join(added) + "\n")


# SWITCHED CHARGE on the comparator's own bench

NETS_CYCLES = 20                # the last cycles of the ac bench, where the loop has settled


def nets_deck(cell, nets):
    """The candidate's own ac deck, writing every internal net and the vctl current over its last cycles."""
    deck = comparator_bench.deck("ac", cell)
    analysis = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    if not analysis or not nets:
        raise CandidateError("the comparator's ac deck has no 'tran STEP STOP 0 MAX' line, or there are no nets")
    stop = float(analysis.group(2))
    start = stop - NETS_CYCLES / 13.56e6
    deck = deck.replace(analysis.group(0), f"tran {analysis.group(1)} {stop:.6e} {start:.6e} {analysis.group(3)}")
    vectors = " ".join(f"v(x1.{net})" for net in sorted(nets))
    return re.sub(r"^wrdata wave\.txt .*$", f"set wr_singlescale\nset wr_vecnames\nwrdata nets.txt {vectors} i(vctl)",
                  deck, flags=re.M)


def switched(name, out, jobs=1):
    """The candidate's switched charge from vctl on its own bench at tt: wiring estimate and device capacitance
    per net, times each net's rise per cycle, and the static branches from its dc bench."""
    from . import budget
    from ..measure import switched as switched_charge

    out = Path(out).resolve()
    config, caps = study(name, out)
    cell = comparator(name)
    netlist = out / "netlist" / f"{cell.name}.spice"
    device_caps = out / "device_caps.txt"
    wiring.write_caps(device_caps, wiring.device_caps(cell.devices()), f"device capacitance of {cell.name}")
    nets = sorted(set(caps) | set(wiring.device_caps(cell.devices())) - set(SUPPLIES))
    (out / "benches" / "nets.sp").write_text(nets_deck(cell.name, nets))
    text = config.read_text() + (f'\n[[bench]]\nname = "nets"\ndeck = "{out.relative_to(ROOT)}/benches/nets.sp"\n'
                                 f'cell = "{cell.name}"\n')
    config.write_text(text)
    runs = out / "runs"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "nets", "cmp_dc", "--schematic", "--corner", "tt",
               "--samples", "0", "-j", str(jobs), "--out", str(runs.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "switched.out").write_text(result.stdout + result.stderr)
    run = runs / "spec" / "nets" / "tt"
    static = re.search(r"^static_ua = (\S+)$", (runs / "spec" / "cmp_dc" / "tt" / "post.log").read_text()
                       if (runs / "spec" / "cmp_dc" / "tt" / "post.log").is_file() else "", re.M)
    if not (run / "nets.txt").is_file() or not static:
        raise CandidateError(f"{' '.join(command)} gave no net waves or no static current; see {out / 'switched.out'}")
    rows = switched_charge.report(run, netlist, "nets.txt", device_caps)
    found = budget.judge(float(static.group(1)), switched=switched_charge_ua(rows, netlist))
    print(budget.verdict_lines(found))
    return found


def switched_charge_ua(rows, netlist):
    """The switched current of the nets that vctl pulls up, from the report's rows."""
    from ..measure import switched as switched_charge

    driven = switched_charge.pullup_nets(netlist)
    return sum(current for net, _, _, current in rows if net in driven) * 1e6


# STUDY FOLDER

def study(name, out, wiring_caps=None, start=None):
    """Views of the rectifier with comparator `name`, its wiring added, and a signoff configuration whose
    benches run them at schematic level; `ac` and `burst` start at `start` volts when given."""
    out = Path(out).resolve()
    cell = comparator(name)
    top = Rectifier(comparator=cell)
    for block in ordered([top]):
        block_views(block, out)
    # xschem writes the comparator into the rectifier's netlist as well as its own
    caps = estimated_wiring(cell) if wiring_caps is None else wiring_caps
    for netlist in (out / "netlist" / f"{cell.name}.spice", out / "netlist" / f"{top.name}.spice"):
        netlist.write_text(split_pins(netlist.read_text(), cell.name))
        wiring.annotate(netlist, cell.name, caps)

    benches = out / "benches"
    benches.mkdir(exist_ok=True)
    source = ROOT / "benches" / "rectifier"
    for bench in RECTIFIER_BENCHES:
        deck = (source / f"{bench}.sp").read_text()
        if start is not None and bench in ("ac", "burst"):
            deck = restart(deck, start)
        if bench == "ac":
            deck = split_ac(deck)
            (benches / "settle.sp").write_text(settle_deck(deck))
        (benches / f"{bench}.sp").write_text(deck)
    driven = "vdrv" in cell.port_names()
    if driven:
        for bench in comparator_bench.FIGURES:
            (benches / comparator_bench.deck_name(bench, cell.name)).write_text(comparator_bench.deck(bench, cell.name))
    config = out / "rectifier.toml"
    config.write_text(study_config(cell.name, out, driven))
    return config, caps


# CROSSINGS of the locked corners, as the rectifier note runs them
CROSSINGS = (
    ("ff_hot_3v0", "ff", 3.0, 85, "low"),          # fast and hot at a low supply
    ("ss_cold_rc_low", "ss", 3.3, -40, "low"),     # slow and cold with fast passives
    ("ff_hot_rc_high", "ff", 3.3, 85, "high"),     # fast and hot with slow passives
)


def study_config(name, out, driven=True):
    rel = Path(out).resolve().relative_to(ROOT)
    lines = [
        f"# Sizing study of {name} in the rectifier at schematic level, written by {COMMAND} study",
        'include = "signoff/rectifier.limits.toml"',
        "",
        "[library]",
        f'cells = ["rectifier", "{name}", "rectifier_bias"]',
        'layout = ""',
        f'schematic = "{rel}/netlist/{{cell}}.spice"',
        "",
        "[spice]",
        'init = ["set no_auto_gnd"]',
    ]
    for corner, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"']
    posts = {"ac": "python3 -m irilay.measure.rectifier --post",
             "burst": "python3 -m irilay.measure.rectifier --post --bench burst"}
    for bench in RECTIFIER_BENCHES:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{rel}/benches/{bench}.sp"', 'cell = "rectifier"']
        if bench in posts:
            lines.append(f'post = "{posts[bench]}"')
        if bench == "data":
            lines.append('as_printed = ["leakage_ua"]')
    # the ac deck run longer, for the storage's settled level
    lines += ["", "[[bench]]", 'name = "settle"', f'deck = "{rel}/benches/settle.sp"', 'cell = "rectifier"']
    # the comparator alone, only for a candidate with a driver supply of its own
    for bench in comparator_bench.FIGURES if driven else ():
        deck = comparator_bench.deck_name(bench, name)
        lines += ["", "[[bench]]", f'name = "cmp_{bench}"', f'deck = "{rel}/benches/{deck}"',
                  f'cell = "{name}"', f'post = "python3 -m irilay.measure.comparator --post {bench} --candidate {name}"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Comparator candidates inside the rectifier at "
                                                               "schematic level.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("study", help="views, wiring and a signoff configuration in OUT")
    make.add_argument("name", choices=sorted(CANDIDATES))
    make.add_argument("--out", required=True)
    make.add_argument("--start", type=float, help="start of ac and burst in V (default the committed decks')")
    charge = commands.add_parser("switched", help="switched charge from vctl on the candidate's own bench at tt, "
                                                  "held against the budget")
    charge.add_argument("name", choices=sorted(CANDIDATES))
    charge.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "switched":
            switched(args.name, args.out)
            return 0
        config, caps = study(args.name, args.out, start=args.start)
    except (CandidateError, wiring.WiringError, ValueError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(f"{len(caps)} nets carry {sum(caps.values()) * 1e15:.0f} fF of estimated wiring")
    print(f"run: signoff sim {config.relative_to(ROOT)} ac burst --schematic --corner tt,ss_cold,ff_hot "
          f"--samples 0 -j 3 --out {config.parent.relative_to(ROOT)}/runs/NAME")
    return 0


if __name__ == "__main__":
    sys.exit(main())
