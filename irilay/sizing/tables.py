import math
from pathlib import Path

from ..measure import read_data
from . import devices
from .rectifier import Comparator, Corner, Devices, TableError

DATA = Path(__file__).resolve().parent / "data"
COMPARATORS = {"cg": DATA / "comparator_cg.json", "adc": DATA / "comparator_adc.json"}
FIGURES = ("t_on_ns", "t_off_ns", "q_pc_per_um", "q_fixed_pc", "i_static_ua", "offset_mv")


def device_figures(table, corner):
    n = table["nfet_g5v0d10v5"]["l0p5"][corner]
    p = table["pfet_g5v0d10v5"]["l0p5"][corner]
    return Devices(
        ronw_n={2.5: n["ronw_2v5_kohm_um"], 3.1: n["ronw_kohm_um"], 3.5: n["ronw_3v5_kohm_um"]},
        ronw_p={2.5: p["ronw_2v5_kohm_um"], 3.1: p["ronw_kohm_um"], 3.5: p["ronw_3v5_kohm_um"]},
        qg_n_fc_per_um=n["qg_fc_per_um"],
    )


def comparator_figures(entry, where):
    if not isinstance(entry, dict):
        raise TableError(f"{where} is not a table")
    values = {}
    for name in FIGURES:
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{where}.{name} = {value!r} is missing or not a finite number")
        if name not in ("offset_mv", "t_off_ns") and value < 0:
            raise TableError(f"{where}.{name} = {value} is negative")
        values[name] = float(value)
    return Comparator(**values)


def load_comparator(path, corners):
    """{corner: (comparator, comparator with the bias mirror output at a tenth)} from a sizing table."""
    path = Path(path)
    data = read_data(path, "comparator table", TableError)
    if not isinstance(data, dict):
        raise TableError(f"comparator table {path} is not a table")

    # the two studies file their figures in two ways
    if isinstance(data.get("sizing"), dict):
        entries = {corner: (entry.get("nominal"), entry.get("bias_tenth"))
                   for corner, entry in data["sizing"].items() if isinstance(entry, dict)}
    elif isinstance(data.get("corners"), dict):
        entries = {corner: (entry.get("comparator"), (entry.get("fault") or {}).get("comparator"))
                   for corner, entry in data["corners"].items() if isinstance(entry, dict)}
    else:
        raise TableError(f"comparator table {path} has no sizing figures")
    found = {}
    for corner in corners:
        if corner not in entries:
            raise TableError(f"comparator table {path} has no corner {corner}")
        nominal, tenth = entries[corner]
        found[corner] = (comparator_figures(nominal, f"{path}: {corner} nominal"),
                         comparator_figures(tenth, f"{path}: {corner} with the bias mirror at a tenth"))
    return found


def load_corners(names, comparator="adc", device_table=devices.DEFAULT, comparator_table=None):
    try:
        table = devices.load(device_table)
    except devices.DeviceTableError as error:
        raise TableError(str(error)) from None
    if comparator_table is None:
        if comparator not in COMPARATORS:
            raise TableError(f"unknown comparator {comparator!r}: use {' or '.join(COMPARATORS)}")
        comparator_table = COMPARATORS[comparator]
    comparators = load_comparator(comparator_table, names)
    corners = []
    for name in names:
        if name not in table["nfet_g5v0d10v5"]["l0p5"]:
            raise TableError(f"the device table has no corner {name}")
        nominal, tenth = comparators[name]
        corners.append(Corner(name, device_figures(table, name), nominal, tenth))
    return corners
