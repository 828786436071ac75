import argparse
import datetime
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from ..measure import read_figure
from ..measure.ron import run_deck
from . import benches
from .rectifier import Comparator, TableError, limits, predict
from .tables import load_corners

RECORD = Path(__file__).resolve().parent / "data" / "check_tt.json"
RUNS = benches.ROOT / "build" / "sizing" / "check"
COMMAND = "python3 -m irilay.sizing.check --write"
AGREEMENT_PCT = 20
IDEAL = Comparator(t_on_ns=0.0, t_off_ns=0.0, q_pc_per_um=0.0, q_fixed_pc=0.0, i_static_ua=0.0, offset_mv=0.0)
RON_DECK = """ron_pmos: switch on-resistance at |Vgs| 3.1 V and |Vds| 50 mV
.include corner.spice
XM1 d g s s sky130_fd_pr__pfet_g5v0d10v5 W={w} L=0.5 nf={nf}
VD d 0 3.25
VG g 0 0.2
VS s 0 3.3
.control
op
let ron_ohm = 0.05 / i(vd)
print ron_ohm
.endc
.end
"""


class CheckError(Exception):
    pass


def runs(wp_um, wn_um, comparator):
    """The schematic runs at tt that the predictions are held to."""
    cmp = f"cmp_{comparator}"
    return {
        "ideal_ac": benches.Run("ac", "tt", "ideal", wp_um=wp_um, wn_um=wn_um),
        "ideal_ac_late": benches.Run("ac", "tt", "ideal", wp_um=wp_um, wn_um=wn_um, delay_ns=1.0),
        "ideal_dc": benches.Run("dc", "tt", "ideal", wp_um=wp_um, wn_um=wn_um),
        "chosen_ac": benches.Run("ac", "tt", cmp, wp_um=wp_um, wn_um=wn_um),
        "chosen_dc": benches.Run("dc", "tt", cmp, wp_um=wp_um, wn_um=wn_um),
    }


def simulate(wp_um, wn_um, comparator):
    """Figures of every check run, two at a time, and the switch's on-resistance."""
    planned = runs(wp_um, wn_um, comparator)
    with ThreadPoolExecutor(max_workers=benches.MAX_PARALLEL) as pool:
        done = dict(zip(planned, pool.map(lambda run: benches.run_bench(run, RUNS)[1], planned.values())))
    nf = max(1, round(wp_um / 25))
    folder = RUNS / "ron_pmos"
    run_deck("ron.sp", RON_DECK.format(w=f"{wp_um:g}", nf=nf), "tt", folder, CheckError)
    done["ron_pmos"] = {"ron_ohm": read_figure(folder / "run.log", "ron_ohm", CheckError)}
    return done


def comparisons(record):
    """(figure, predicted, simulated) at tt for each kind of predicted figure."""
    bounds, names = limits()
    corner = load_corners(names, record["comparator"])[names.index("tt")]
    wp, wn = record["widths_um"]["pmos"], record["widths_um"]["nmos"]
    sims = record["simulated"]
    ideal = predict(corner, wp, wn, IDEAL)
    late = predict(corner, wp, wn, replace(IDEAL, t_off_ns=1.0))
    chosen = predict(corner, wp, wn)
    table = corner.devices.ronw_p[3.1] * 1000 / wp
    measured_charge = record["switching_charge_pc"]
    return [
        ("on-resistance of the PMOS switch (Ohm)", table, sims["ron_pmos"]["ron_ohm"]),
        ("switching charge at 300 um (pC)", corner.comparator.q_pc_per_um * 300 + corner.comparator.q_fixed_pc,
         measured_charge),
        ("Vout/Vpeak, ideal comparator", ideal.vout_ratio, sims["ideal_ac"]["vout_ratio"]),
        ("Vout/Vpeak, chosen comparator", chosen.vout_ratio, sims["chosen_ac"]["vout_ratio"]),
        ("DC efficiency, ideal comparator (%)", ideal.dc_efficiency_pct, sims["ideal_dc"]["efficiency_pct"]),
        ("DC efficiency, chosen comparator (%)", chosen.dc_efficiency_pct, sims["chosen_dc"]["efficiency_pct"]),
        ("reverse charge, comparator 1 ns late (%)", late.reverse_pct, sims["ideal_ac_late"]["reverse_pct"]),
    ]


def agreement_pct(predicted, simulated):
    if simulated == 0:
        raise CheckError("a simulated figure of zero cannot be compared in proportion")
    return 100 * (predicted - simulated) / abs(simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irilay.sizing.check",
                                     description="Hold the sizing predictions to schematic runs at tt.")
    parser.add_argument("--write", action="store_true", help=f"run the benches and rewrite {RECORD.name}")
    args = parser.parse_args(argv)
    try:
        if args.write:
            sizing = json.loads(benches.ROOT.joinpath("build", "sizing", "rectifier.json").read_text())
            wp, wn = sizing["widths_um"]["pmos"], sizing["widths_um"]["nmos"]
            comparator = sizing.get("comparator", "adc")
            table = json.loads((Path(__file__).parent / "data" / f"comparator_{comparator}.json").read_text())
            charge = (table["corners"]["tt"]["ac"]["w300"]["charge_pc_per_cycle"]["vout_and_vctl"]
                      if "corners" in table else table["sizing"]["tt"]["nominal"]["q_pc_per_um"] * 300
                      + table["sizing"]["tt"]["nominal"]["q_fixed_pc"])
            record = {
                "generated": f"by {COMMAND} on {datetime.date.today()}; do not edit, run it again",
                "comparator": comparator,
                "widths_um": {"pmos": wp, "nmos": wn},
                "switching_charge_pc": charge,
                "simulated": simulate(wp, wn, comparator),
            }
            RECORD.write_text(json.dumps(record, indent=1) + "\n")
        record = json.loads(RECORD.read_text())
        for name, predicted, simulated in comparisons(record):
            print(f"{name}: predicted {predicted:.4g}, simulated {simulated:.4g}, "
                  f"{agreement_pct(predicted, simulated):+.1f} %")
    except (CheckError, TableError, benches.BenchError, FileNotFoundError, KeyError) as error:
        print(f"irilay.sizing.check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
