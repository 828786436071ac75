import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import MeasureError
from . import read_figure as shared_read_figure

CORNERS = {"tt": ("nom", 27), "ss_cold": ("high", -40), "ff_hot": ("low", 85)}  # name: (passive section, temp C)

# KIT FIGURES for the hand figures, per passive section
CAP_AREA_FF_UM2 = {"nom": 2.00, "high": 2.23, "low": 1.78}     # sw_cap_mim_ca of the model
CAP_PERIMETER_FF_UM = 0.19                                     # cperi of the Magic generator's defaults
SHEET_OHM = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}     # sw_sky130_fd_pr__res_xhigh_po_rs
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}        # sw_poly_head_res
HEAD_OHM_UM = 188.2                                            # each end: HEAD_OHM_UM / (W + HEAD_WIDTH_UM)
HEAD_WIDTH_UM = 1.41

NUMBER = r"(\d+(?:p\d+)?)"
MIM_NAME = re.compile(rf"^mim_w{NUMBER}_l{NUMBER}_r(\d+)c(\d+)(_d)?$")
RES_NAME = re.compile(rf"^res_w{NUMBER}_l{NUMBER}_s(\d+)$")


class PassiveError(MeasureError):
    pass


def microns(text):
    return float(text.replace("p", "."))


# CELL NAMES

def parse_cell(cell):
    """('mim', W, L, units) or ('res', W, L, segments), from the cell name; dummy units are not counted."""
    match = MIM_NAME.match(cell)
    if match:
        rows, columns = int(match.group(3)), int(match.group(4))
        kind, count = "mim", rows * columns
    else:
        match = RES_NAME.match(cell)
        if not match:
            raise PassiveError(f"cannot read a MIM array or resistor from cell name {cell!r}")
        kind, count = "res", int(match.group(3))
    width, length = microns(match.group(1)), microns(match.group(2))
    if width <= 0 or length <= 0 or count < 1:
        raise PassiveError(f"cell name {cell!r} gives no device (W {width:g} um, L {length:g} um, count {count})")
    return kind, width, length, count


# HAND FIGURES

def section(corner):
    if corner not in CORNERS:
        raise PassiveError(f"unknown corner {corner!r} (expected one of {', '.join(CORNERS)})")
    return CORNERS[corner][0]


def hand_cap_ff(corner, width, length, units):
    part = section(corner)
    unit = CAP_AREA_FF_UM2[part] * width * length + CAP_PERIMETER_FF_UM * 2 * (width + length)
    return units * unit


def hand_res_ohm(corner, width, length, segments):
    part = section(corner)
    body = SHEET_OHM[part] * length / width
    head = HEAD_FACTOR[part] * HEAD_OHM_UM / (width + HEAD_WIDTH_UM)
    return segments * (body + 2 * head)


def hand(corner, kind, width, length, count):
    if kind == "mim":
        return hand_cap_ff(corner, width, length, count)
    return hand_res_ohm(corner, width, length, count)


def error_pct(measured, expected):
    return 100.0 * (measured - expected) / expected


# RUN LOG

def read_figure(log_path, name):
    return shared_read_figure(log_path, name, PassiveError)


# POST SCRIPT

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PassiveError(f"{name} is not set")
    return value


def post(cell):
    kind, width, length, count = parse_cell(cell)
    corner = environment("SIGNOFF_CORNER")
    section(corner)
    temp_text = environment("SIGNOFF_TEMP")
    try:
        temp = float(temp_text)
    except ValueError:
        raise PassiveError(f"SIGNOFF_TEMP = {temp_text!r} is not a number") from None
    if temp != CORNERS[corner][1]:
        raise PassiveError(f"corner {corner} runs at {temp:g} C, but its hand figures are for {CORNERS[corner][1]} C")
    log = Path(environment("SIGNOFF_DIR")) / "run.log"

    figure, unit = ("cap", "ff") if kind == "mim" else ("res", "ohm")
    measured = read_figure(log, f"{figure}_{unit}")
    expected = hand(corner, kind, width, length, count)
    print(f"{figure}_hand_{unit} = {expected:.6g}")
    print(f"{figure}_error_pct = {error_pct(measured, expected):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.measure.passive",
                                     description="Post script: a MIM array's cap_ff or a resistor's res_ohm "
                                                 "against its hand figure at the run's corner.")
    parser.add_argument("--cell", required=True, help="mim_w<W>_l<L>_r<R>c<C>[_d] or res_w<W>_l<L>_s<N>")
    args = parser.parse_args(argv)
    try:
        post(args.cell)
    except PassiveError as error:
        print(f"passive: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
