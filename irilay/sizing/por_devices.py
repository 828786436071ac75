import argparse
import datetime
import json
import math
import os
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..measure import MeasureError, read_data
from ..measure.ron import ngspice_version
from .benches import parse_figures

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "por.limits.toml"
DATA_DIR = Path(__file__).resolve().parent / "data"
DEFAULT = DATA_DIR / "por_devices.json"
COMMAND = "python3 -m irilay.sizing.por_devices --write"
CONTINUOUS = "sky130A/libs.tech/combined/continuous"
MAX_PARALLEL = 3

# DEVICES of the reset, measured as drawn in the budget
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_CURRENTS_NA = (5, 10, 20, 40, 80, 160, 320, 640)   # per unit device, diode-connected
PNP_PAIR_NA = 100
RESISTOR = "sky130_fd_pr__res_xhigh_po"
RES_WIDTH_UM = 0.69
RES_LENGTHS_UM = (20, 200)
RES_PAIR_LENGTH_UM = 100
RES_CURRENT_NA = 100
MOS_MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
MOS_ROLES = {  # role: (kind, W um, L um, drain current nA)
    "cmp_pair": ("n", 10, 4, 50),
    "cmp_load": ("p", 4, 10, 50),
    "loop_pair": ("n", 20, 10, 100),
    "loop_mirror": ("p", 20, 20, 100),
    "mos_only": ("n", 2, 10, 100),
}

# MONTE CARLO of the kit's mismatch sections, one draw per instance
VDS_STEP = 1.0                  # drain above the diode's, for the output slope

SAMPLES = 50
SEED = 11

CORNER_KEYS = ("process", "temp", "res", "cap")
MOS_FIGURES = ("vgs_v", "vgs_2x_v", "id_slope_per_v", "pair_sigma_mv")


class PorTableError(MeasureError):
    pass


# CORNERS of the lock

def lock_corners(path=LIMITS):
    """{name: {process, temp, res, cap}} from the locked limits, res and cap 'nom' where the lock gives none."""
    data = read_data(path, "limits file", PorTableError)
    corners = {}
    for entry in data.get("corner", []):
        if not isinstance(entry, dict) or not all(key in entry for key in ("name", "process", "temp")):
            raise PorTableError(f"limits file {path} has a corner without name, process or temp")
        corners[entry["name"]] = {"process": entry["process"], "temp": entry["temp"],
                                  "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}
    if not corners:
        raise PorTableError(f"limits file {path} names no corner")
    return corners


def header(corner, mismatch, seed=SEED):
    """The kit's model files for one locked corner, as signoff includes them, with the mismatch switch."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PorTableError("PDK_ROOT is not set")
    folder = Path(pdk_root) / CONTINUOUS
    files = [f"parameters_fet_{corner['process']}", f"parameters_res_{corner['res']}",
             f"parameters_cap_{corner['cap']}", "models_global", "models_fet", "models_bjt", "models_diodes",
             "models_resistors", "models_capacitors"]
    for name in files:
        if not (folder / f"{name}.spice").is_file():
            raise PorTableError(f"kit model file {folder / name}.spice is missing")
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / name}.spice" for name in files]
    if mismatch:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines)


# DECKS

def mos_line(name, drain, gate, source, body, kind, width, length):
    return f"{name} {drain} {gate} {source} {body} {MOS_MODELS[kind]} w={width:g} l={length:g}"


def diode_mos(name, node, kind, width, length, current_na):
    """A diode-connected device fed by an ideal current; the p device hangs from node hi."""
    if kind == "n":
        return [f"i{name} hi {node} {current_na:g}n", mos_line(f"xm{name}", node, node, "0", "0", kind, width, length)]
    return [f"i{name} {node} 0 {current_na:g}n", mos_line(f"xm{name}", node, node, "hi", "hi", kind, width, length)]


def nominal_deck(corner):
    lines = ["por_devices_nominal: VBE, resistance and VGS of the reset's devices", header(corner, False),
             "vhi hi 0 3.3"]
    printed = []

    # PNP, diode-connected
    for index, current in enumerate(PNP_CURRENTS_NA):
        lines += [f"iq{index} 0 e{index} {current:g}n", f"xq{index} 0 0 e{index} {PNP}"]
        printed.append(f"vbe_{index} = v(e{index})")

    # RESISTOR at two lengths, far end and substrate on ground
    for index, length in enumerate(RES_LENGTHS_UM):
        lines += [f"ir{index} 0 r{index} {RES_CURRENT_NA:g}n",
                  f"xr{index} r{index} 0 0 {RESISTOR} w={RES_WIDTH_UM:g} l={length:g}"]
        printed.append(f"res_{index} = v(r{index}) / {RES_CURRENT_NA:g}n")

    # MOS at its current and twice it, and a twin on the same gate with VDS one volt above VGS
    for role, (kind, width, length, current) in MOS_ROLES.items():
        for tag, scale in (("1", 1), ("2", 2)):
            lines += diode_mos(f"{role}_{tag}", f"g_{role}_{tag}", kind, width, length, current * scale)
            node = f"v(g_{role}_{tag})" if kind == "n" else f"(3.3 - v(g_{role}_{tag}))"
            printed.append(f"vgs_{role}_{tag} = {node}")
        gate, sign = f"g_{role}_1", ("+" if kind == "n" else "-")
        rail = ("0", "0") if kind == "n" else ("hi", "hi")
        lines += [f"bd_{role} dd_{role} 0 v = v({gate}) {sign} {VDS_STEP:g}",
                  f"vm_{role} dd_{role} dm_{role} 0",
                  mos_line(f"xs_{role}", f"dm_{role}", gate, *rail, kind, width, length)]
        printed.append(f"slope_{role} = abs(i(vm_{role})) / {current:g}n - 1")
    return deck_end(lines, printed)


def mismatch_deck(corner):
    lines = [f"por_devices_mismatch: {SAMPLES} pairs of each device, seed {SEED}", header(corner, True),
             "vhi hi 0 3.3"]
    printed = []
    for sample in range(SAMPLES):
        for side in "ab":
            tag = f"{sample}{side}"
            lines += [f"iq{tag} 0 e{tag} {PNP_PAIR_NA:g}n", f"xq{tag} 0 0 e{tag} {PNP}",
                      f"ir{tag} 0 r{tag} {RES_CURRENT_NA:g}n",
                      f"xr{tag} r{tag} 0 0 {RESISTOR} w={RES_WIDTH_UM:g} l={RES_PAIR_LENGTH_UM:g}"]
            for role, (kind, width, length, current) in MOS_ROLES.items():
                lines += diode_mos(f"{role}_{tag}", f"g_{role}_{tag}", kind, width, length, current)
        printed.append(f"dq_{sample} = v(e{sample}a) - v(e{sample}b)")
        printed.append(f"dr_{sample} = v(r{sample}a) / v(r{sample}b) - 1")
        for role in MOS_ROLES:
            printed.append(f"d{role}_{sample} = v(g_{role}_{sample}a) - v(g_{role}_{sample}b)")
    return deck_end(lines, printed)


def deck_end(lines, printed):
    control = ["", ".control", "set num_threads=1", "op"]
    control += [f"let {expression}" for expression in printed]
    names = [expression.split(" = ")[0] for expression in printed]
    for start in range(0, len(names), 16):
        control.append("print " + " ".join(names[start:start + 16]))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# RUN

def run(name, text, folder):
    if shutil.which("ngspice") is None:
        raise PorTableError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                            capture_output=True, text=True, timeout=600)
    log = folder / f"{Path(name).stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PorTableError(f"ngspice failed on {name}, see {log}")
    # a figure that is not a finite number is left out, and need() then refuses it as missing
    return parse_figures(result.stdout)


def need(figures, name, where):
    if name not in figures:
        raise PorTableError(f"{where} printed no {name}")
    return figures[name]


def sigma(figures, prefix, where, scale):
    values = [scale * need(figures, f"{prefix}_{sample}", where) for sample in range(SAMPLES)]
    spread = statistics.stdev(values)
    if spread == 0:
        raise PorTableError(f"{where}: every {prefix} sample is the same, so no mismatch acted")
    return spread, statistics.fmean(values)


def measure_corner(name, corner, folder):
    folder = Path(folder) / name
    nominal = run("nominal.sp", nominal_deck(corner), folder)
    mismatch = run("mismatch.sp", mismatch_deck(corner), folder)
    where = f"{folder}"

    pnp_sigma, _ = sigma(mismatch, "dq", where, 1000)
    res_sigma, _ = sigma(mismatch, "dr", where, 100)
    resistances = [need(nominal, f"res_{index}", where) for index in range(len(RES_LENGTHS_UM))]
    (l1, l2), (r1, r2) = RES_LENGTHS_UM, resistances
    per_um = (r2 - r1) / (l2 - l1)
    entry = {
        "process": corner["process"], "temp": corner["temp"], "res": corner["res"], "cap": corner["cap"],
        "pnp": {"vbe_v": [need(nominal, f"vbe_{index}", where) for index in range(len(PNP_CURRENTS_NA))],
                "pair_sigma_mv": pnp_sigma},
        "resistor": {"ohm_per_um": per_um, "ends_ohm": r1 - per_um * l1, "pair_sigma_pct": res_sigma},
        "mos": {},
    }
    for role, (kind, width, length, current) in MOS_ROLES.items():
        sign = 1 if kind == "n" else -1
        entry["mos"][role] = {
            "vgs_v": need(nominal, f"vgs_{role}_1", where),
            "vgs_2x_v": need(nominal, f"vgs_{role}_2", where),
            "id_slope_per_v": need(nominal, f"slope_{role}", where) / VDS_STEP,
            "pair_sigma_mv": sigma(mismatch, f"d{role}", where, 1000 * sign)[0],
        }
    return entry


def measure(run_dir, limits=LIMITS):
    corners = lock_corners(limits)
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        entries = dict(zip(corners, pool.map(lambda name: measure_corner(name, corners[name], run_dir), corners)))
    return {
        "generated": f"by irilay.sizing.por_devices ({COMMAND}); do not edit by hand, run it again",
        "command": COMMAND,
        "simulator": ngspice_version(),
        "date": datetime.date.today().isoformat(),
        "models": f"{CONTINUOUS} at the corners of signoff/por.limits.toml, as signoff includes them",
        "method": (f"operating points; VBE of one diode-connected unit PNP (base and collector on ground) at each "
                   f"current; resistance at two lengths gives ohm_per_um and the two ends; VGS of each MOS role "
                   f"diode-connected at its current and twice it; id_slope_per_v is the relative rise of the "
                   f"current of a twin on the same gate with VDS {VDS_STEP:g} V above VGS; "
                   f"pair_sigma is the standard deviation over "
                   f"{SAMPLES} pairs in one mismatch run (MC_MM_SWITCH=1, seed {SEED}, one draw per instance): "
                   f"VBE difference at {PNP_PAIR_NA} nA, resistance ratio at W {RES_WIDTH_UM} um L "
                   f"{RES_PAIR_LENGTH_UM} um and {RES_CURRENT_NA} nA, VGS difference at the role's current"),
        "samples": SAMPLES,
        "seed": SEED,
        "pnp": {"model": PNP, "currents_na": list(PNP_CURRENTS_NA), "pair_na": PNP_PAIR_NA},
        "resistor": {"model": RESISTOR, "width_um": RES_WIDTH_UM, "lengths_um": list(RES_LENGTHS_UM),
                     "pair_length_um": RES_PAIR_LENGTH_UM},
        "mos": {role: {"model": MOS_MODELS[kind], "w_um": width, "l_um": length, "current_na": current}
                for role, (kind, width, length, current) in MOS_ROLES.items()},
        "corners": entries,
    }


# TABLE FILE

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PorTableError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value):
        raise PorTableError(f"{where} = {value} is not a finite number")
    return float(value)


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise PorTableError(f"{where} = {value} is not positive")
    return value


def section(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise PorTableError(f"{where} has no table {key}")
    return value


def load(path=DEFAULT, corners=None):
    """The reset's device table, checked for every corner asked for (default: the lock's)."""
    path = Path(path)
    data = read_data(path, "reset device table", PorTableError, f"; write it with {COMMAND}")
    if not isinstance(data, dict):
        raise PorTableError(f"reset device table {path} is not a table")
    for key in ("command", "simulator"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise PorTableError(f"reset device table {path} does not say its {key}")
    corners = list(lock_corners()) if corners is None else list(corners)

    pnp = section(data, "pnp", str(path))
    currents = pnp.get("currents_na")
    if not isinstance(currents, list) or len(currents) < 2:
        raise PorTableError(f"{path}: pnp.currents_na is not a list of two or more currents")
    currents = [positive(value, f"{path}: pnp.currents_na") for value in currents]
    if currents != sorted(set(currents)):
        raise PorTableError(f"{path}: pnp.currents_na does not rise")
    mos = section(data, "mos", str(path))
    for role in MOS_ROLES:
        entry = section(mos, role, f"{path}: mos")
        for key in ("w_um", "l_um", "current_na"):
            positive(entry.get(key), f"{path}: mos.{role}.{key}")
    resistor = section(data, "resistor", str(path))
    positive(resistor.get("width_um"), f"{path}: resistor.width_um")
    positive(resistor.get("pair_length_um"), f"{path}: resistor.pair_length_um")

    table = section(data, "corners", str(path))
    for name in corners:
        if name not in table:
            raise PorTableError(f"reset device table {path} has no corner {name}")
        where = f"{path}: {name}"
        entry = section(table, name, f"{path}: corners")
        vbe = section(entry, "pnp", where).get("vbe_v")
        if not isinstance(vbe, list) or len(vbe) != len(currents):
            raise PorTableError(f"{where}.pnp.vbe_v does not give one VBE for each current")
        values = [positive(value, f"{where}.pnp.vbe_v") for value in vbe]
        if values != sorted(values):
            raise PorTableError(f"{where}.pnp.vbe_v does not rise with the current")
        positive(entry["pnp"].get("pair_sigma_mv"), f"{where}.pnp.pair_sigma_mv")
        res = section(entry, "resistor", where)
        positive(res.get("ohm_per_um"), f"{where}.resistor.ohm_per_um")
        number(res.get("ends_ohm"), f"{where}.resistor.ends_ohm")
        positive(res.get("pair_sigma_pct"), f"{where}.resistor.pair_sigma_pct")
        devices = section(entry, "mos", where)
        for role in MOS_ROLES:
            figures = section(devices, role, f"{where}.mos")
            for key in MOS_FIGURES:
                positive(figures.get(key), f"{where}.mos.{role}.{key}")
            if figures["vgs_2x_v"] <= figures["vgs_v"]:
                raise PorTableError(f"{where}.mos.{role}: VGS does not rise with the current")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.sizing.por_devices",
                                     description="Measure the reset's device table at the locked corners.")
    parser.add_argument("--write", action="store_true", help=f"rewrite {DEFAULT.name}")
    parser.add_argument("--run-dir", help="folder for the run folders (default: a new temp folder)")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir) if args.run_dir else Path(tempfile.mkdtemp(prefix="por_devices_"))
    try:
        table = measure(run_dir)
    except PorTableError as error:
        print(f"por_devices: error: {error}", file=sys.stderr)
        return 1
    text = json.dumps(table, indent=1) + "\n"
    for name, entry in table["corners"].items():
        vbe = dict(zip(PNP_CURRENTS_NA, entry["pnp"]["vbe_v"]))
        print(f"{name}: VBE {vbe[80]:.4f} V at 80 nA, pnp pair {entry['pnp']['pair_sigma_mv']:.3f} mV, "
              f"res {entry['resistor']['ohm_per_um']:.1f} Ohm/um, pair {entry['resistor']['pair_sigma_pct']:.3f} %")
        for role, figures in entry["mos"].items():
            print(f"  {role}: VGS {figures['vgs_v']:.4f} V, slope {figures['id_slope_per_v']:.4f} /V, "
                  f"pair {figures['pair_sigma_mv']:.3f} mV")
    print(f"run folders: {run_dir}")
    if args.write:
        DEFAULT.write_text(text)
        print(f"wrote {DEFAULT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
