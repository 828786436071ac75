from functools import cache

from ..sizing import por as budget
from ..sizing.por_devices import RES_WIDTH_UM
from ..geometry import to_nm
from . import rows
from .cell import Block, mos, pnp, resistor
from .tiers import Bipolar, Tier, draw_tiers

PNP_MODEL = "pnp_05v5_W3p40L3p40"

# REFERENCE LOOP, the budget's device table sizes (W, L in um)
LOOP_PAIR = (20, 10)
LOOP_MIRROR = (20, 20)
START = (0.42, 4)               # pulls on the mirror while st is high
START_PULL_UP = (0.42, 20)      # long, so that the sense side pulls st down once ref is up
START_GATE = (0.42, 0.5)        # short, so that o2 sees little gate capacitance to vdd
START_REF_SENSE = (1, 2)        # st falls only once ref is near its regulated level
START_SENSE = (1, 0.5)          # ref up and d above an NMOS threshold turn the start-up off

# COMPARATOR: NMOS pair at a 100 nA tail, PMOS mirror load
PAIR = (10, 4)
LOAD = (4, 10)
BIAS_COPY = (5, 20)             # a quarter of the loop's branch current into the tail's diode
TAIL_UNIT = (2, 10)
TAIL_UNITS = 4                  # the diode is one unit, so the tail is four times the copy
O1_PULL_UP = (0.42, 20)         # about 2 nA against the pair's 50 nA, a few mV of offset at vdd
SECOND_PULL_UP = (5, 20)        # a quarter of the branch current

# DROOP FILTER: a gate capacitor on the divider tap, against the divider's 2.5 MOhm
FILTER = (10, 8)
FILTER_UNITS = 1

# HYSTERESIS SWITCH across the hysteresis segment, on while reset is released
SWITCH = (1, 0.5)

# OUTPUT: a hold on o2 while the start-up is on, two inverters, and gate capacitors that keep o2 and rst_n
# with gnd and ob with vdd while the supply is under the devices' thresholds
HOLD = (0.42, 1)
RAMP_CAP = (4, 4)
INVERTER_P = (1, 1)
INVERTER_N = (1, 1)

# COLLAPSE HOLD: a supply that falls to 0 V in microseconds leaves o2 and rst_n a few hundred mV up and the
# start-up's nodes below gnd, and at tt and colder nothing brings them back within the outage, so on the next
# rise o2 reads as released before st can hold it. vkeep keeps the supply's highest level less an NMOS
# threshold on a gate capacitor. As vdd falls, the sense PMOS drains vkeep into coll, which the clearing NMOS
# holds at gnd while vdd is over an NMOS threshold, so vkeep follows vdd down a PMOS threshold above it; under
# that, coll rises to vkeep and pulls o2 and rst_n to gnd, through the outage and until vdd is back over an
# NMOS threshold, with o2 low, so that the start-up raises st as on a first rise.
KEEP_CHARGE = (0.42, 1)         # an NMOS diode from vdd, off once vdd falls under vkeep
KEEP_CAP = (4, 4)
COLLAPSE_SENSE = (1, 0.5)       # a PMOS in its own n-well on vkeep, so that vkeep has no diode into vdd
COLLAPSE_CLEAR = (0.42, 10)     # holds coll at gnd while vdd is up; weak, so that coll stays high as vdd returns
COLLAPSE_PULL = (1, 0.5)


@cache
def design():
    """The threshold budget's design, so the block's sizes follow the budget."""
    bounds, names, ramps = budget.limits()
    found = budget.study(budget.load(names=names), bounds, ramps)["design"]
    return budget.Design(**{key: tuple(value) if isinstance(value, list) else value for key, value in found.items()})


def leg(ref, p, n, pieces, kit):
    """One Resistor instance of equal segments, as the budget gives them."""
    if len(set(pieces)) != 1:
        raise ValueError(f"{ref}: the budget's segments {pieces} are not all one length")
    return resistor(ref, p, n, "gnd", RES_WIDTH_UM, pieces[0], len(pieces), kit=kit)


class Por(Block):
    """Power-on reset: a PNP reference, a res_xhigh_po divider and a 5 V comparator; rst_n low until vdd passes
    the release voltage."""

    name = "por"
    ports = (("vdd", "inout"), ("gnd", "inout"), ("rst_n", "out"))

    def __init__(self, kit="sky130A"):
        super().__init__(kit)
        self.design = design()
        self._devices = self.draw(kit)

    def draw(self, kit):
        sizes = self.design
        return [
            # REFERENCE: dVBE across R1 between one unit and eight, VBE plus I R2 at ref
            mos("M1", "n", "na", "na", "e1", "gnd", *LOOP_PAIR, kit=kit),
            mos("M2", "n", "pg", "na", "x", "gnd", *LOOP_PAIR, kit=kit),
            mos("M3", "p", "na", "pg", "vdd", "vdd", *LOOP_MIRROR, kit=kit),
            mos("M4", "p", "pg", "pg", "vdd", "vdd", *LOOP_MIRROR, kit=kit),
            mos("M5", "p", "ref", "pg", "vdd", "vdd", *LOOP_MIRROR, kit=kit),
            pnp("Q1", "gnd", "gnd", "e1", PNP_MODEL, kit),
            *(pnp(f"Q2_{index}", "gnd", "gnd", "e2", PNP_MODEL, kit) for index in range(1, budget.N_UNITS + 1)),
            pnp("Q3", "gnd", "gnd", "e3", PNP_MODEL, kit),
            *leg("R1", "x", "e2", sizes.r1_um, kit),
            *leg("R2", "ref", "e3", sizes.r2_um, kit),

            # START-UP
            # st is pulled up while reset is asserted and falls only once ref is near its regulated level, so
            # the loop has no zero-current state. Below about 2 V the loop can also sit in a starved state with
            # ref under d, so st also holds o2 low. The pull-up is off once released, so it costs nothing at
            # 3.3 V, and released needs st low, so the two cannot lock each other out.
            mos("MSU1", "p", "su", "o2", "vdd", "vdd", *START_GATE, kit=kit),
            mos("MSU2", "p", "st", "gnd", "su", "vdd", *START_PULL_UP, kit=kit),
            mos("MSN1", "n", "st", "ref", "sn", "gnd", *START_REF_SENSE, kit=kit),
            mos("MSN2", "n", "sn", "d", "gnd", "gnd", *START_SENSE, kit=kit),
            mos("MST", "n", "pg", "st", "gnd", "gnd", *START, kit=kit),

            # DIVIDER: top leg, hysteresis segment, bottom leg as one instance
            *leg("RT", "vdd", "h", sizes.top_um, kit),
            *leg("RH", "h", "d", sizes.hysteresis_um, kit),
            *leg("RB", "d", "gnd", sizes.bottom_um, kit),
            mos("MHY", "n", "h", "rst_n", "d", "gnd", *SWITCH, kit=kit),
            *(mos(f"MF{index}", "n", "gnd", "d", "gnd", "gnd", *FILTER, kit=kit)
              for index in range(1, FILTER_UNITS + 1)),

            # COMPARATOR: o1 falls once d passes ref
            mos("MB1", "p", "nb", "pg", "vdd", "vdd", *BIAS_COPY, kit=kit),
            mos("MB2", "n", "nb", "nb", "gnd", "gnd", *TAIL_UNIT, kit=kit),
            *(mos(f"MT{index}", "n", "tail", "nb", "gnd", "gnd", *TAIL_UNIT, kit=kit)
              for index in range(1, TAIL_UNITS + 1)),
            mos("MA", "n", "o1", "d", "tail", "gnd", *PAIR, kit=kit),
            mos("MB", "n", "nm", "ref", "tail", "gnd", *PAIR, kit=kit),
            mos("ML1", "p", "nm", "nm", "vdd", "vdd", *LOAD, kit=kit),
            mos("ML2", "p", "o1", "nm", "vdd", "vdd", *LOAD, kit=kit),
            # A small copy of the loop's current into o1, so that o1 reads reset while the pair is still
            # settling after start-up, when the start-up pulls pg low and this copy is strong.
            mos("MO1", "p", "o1", "pg", "vdd", "vdd", *O1_PULL_UP, kit=kit),

            # SECOND STAGE: o2 rises only while the reference feeds its pull-up and o1 is low
            mos("MS2", "n", "o2", "o1", "gnd", "gnd", *INVERTER_N, kit=kit),
            mos("MP2", "p", "o2", "pg", "vdd", "vdd", *SECOND_PULL_UP, kit=kit),

            # OUTPUT
            mos("MHS", "n", "o2", "st", "gnd", "gnd", *HOLD, kit=kit),
            mos("MCO", "n", "gnd", "o2", "gnd", "gnd", *RAMP_CAP, kit=kit),
            mos("MCB", "p", "vdd", "ob", "vdd", "vdd", *RAMP_CAP, kit=kit),
            mos("MCR", "n", "gnd", "rst_n", "gnd", "gnd", *RAMP_CAP, kit=kit),
            mos("MI1P", "p", "ob", "o2", "vdd", "vdd", *INVERTER_P, kit=kit),
            mos("MI1N", "n", "ob", "o2", "gnd", "gnd", *INVERTER_N, kit=kit),
            mos("MI2P", "p", "rst_n", "ob", "vdd", "vdd", *INVERTER_P, kit=kit),
            mos("MI2N", "n", "rst_n", "ob", "gnd", "gnd", *INVERTER_N, kit=kit),

            # COLLAPSE HOLD
            mos("MKP", "n", "vdd", "vdd", "vkeep", "gnd", *KEEP_CHARGE, kit=kit),
            mos("MCK", "n", "gnd", "vkeep", "gnd", "gnd", *KEEP_CAP, kit=kit),
            mos("MCS", "p", "coll", "vdd", "vkeep", "vkeep", *COLLAPSE_SENSE, kit=kit),
            mos("MCC", "n", "coll", "vdd", "gnd", "gnd", *COLLAPSE_CLEAR, kit=kit),
            mos("MDO", "n", "o2", "coll", "gnd", "gnd", *COLLAPSE_PULL, kit=kit),
            mos("MDR", "n", "rst_n", "coll", "gnd", "gnd", *COLLAPSE_PULL, kit=kit),
        ]

    def layout(self):
        return draw_layout(self)


# LAYOUT: three tiers of MOS, each a PMOS row over an NMOS row with their channel, and below them the divider
# and reference resistors, each leg one SeriesResistor in its own substrate ring, and the PNPs: the 1:8
# common-centroid array of Q1 and Q2, and Q3 alone. Each entry gives the PMOS groups, the NMOS groups and the net
# of the PMOS ring; a group is drawn side by side, "A/B" a matched pair drawn A B B A between dummies. The order
# inside a row comes from the placement.
TIERS = [
    ("reference", [["M3", "M4", "M5"], ["MSU1"], ["MSU2"]], [["M1/M2"], ["MST"], ["MSN1"], ["MSN2"]], "vdd"),
    ("comparator", [["ML1", "ML2"], ["MB1"], ["MO1"], ["MP2"], ["MCB"], ["MI1P"], ["MI2P"]],
     [["MA/MB"], ["MB2"], ["MT1"], ["MT2"], ["MT3"], ["MT4"], ["MHY"], ["MF1"], ["MS2"], ["MHS"], ["MCO"], ["MCR"],
      ["MI1N"], ["MI2N"]], "vdd"),
    ("collapse", [["MCS"]], [["MKP"], ["MCK"], ["MCC"], ["MDO"], ["MDR"]], "vkeep"),
]
# The divider's tap and the reference are the high-impedance nets, and run with an empty track either side.
NET_WEIGHTS = {"d": 20, "ref": 20, "na": 10, "x": 10, "pg": 10, "o1": 10, "nm": 10, "tail": 10, "o2": 5, "st": 5}
ISOLATED = ("d", "ref", "x", "na")
LEGS = ("R1", "R2", "RT", "RH", "RB")


def draw_layout(block):
    devices = {device.ref: device for device in block.devices()}

    def unit(ref, p_body):
        device = devices[ref]
        kind = "p" if "pfet" in device.symbol else "n"
        nets = device.nets
        return rows.unit(ref, kind, nets["D"], nets["G"], nets["S"], nets["B"], float(device.params["W"]),
                         float(device.params["L"]), int(device.params.get("nf", 1)), bodies={"p": p_body})

    drawn = []
    tiers = []
    for name, p_groups, n_groups, p_body in TIERS:
        built = []
        for groups in (p_groups, n_groups):
            found = []
            for group in groups:
                if len(group) == 1 and "/" in group[0]:
                    first, second = group[0].split("/")
                    found.append(rows.matched(unit(first, p_body), unit(second, p_body)))
                    drawn += [first, second]
                else:
                    found.append([unit(ref, p_body) for ref in group])
                    drawn += group
            built.append(found)
        p_placed, n_placed, _ = rows.place(built[0], built[1], [], NET_WEIGHTS)
        tiers.append(Tier(name, p_placed, n_placed, p_body=p_body))

    resistors = []
    for leg in LEGS:
        segments = sorted((device for ref, device in devices.items() if ref == leg or ref.startswith(f"{leg}_")),
                          key=lambda device: int(device.ref.rsplit("_", 1)[1]) if "_" in device.ref else 0)
        lengths = {device.params["L"] for device in segments}
        if not segments or len(lengths) != 1:
            raise rows.RowError(f"{block.name}: leg {leg} is not one resistor of equal segments")
        width = to_nm(float(segments[0].params["model"].rsplit("_", 1)[1].replace("p", ".")))
        resistors.append(rows.SeriesResistor(leg, segments[0].nets["P"], segments[-1].nets["M"], width,
                                             to_nm(float(lengths.pop())), len(segments)))
        drawn += [device.ref for device in segments]

    def emitter(ref):
        return devices[ref].nets["emitter"]

    pair = [ref for ref in devices if ref == "Q1" or ref.startswith("Q2_")]
    outer = {emitter(ref) for ref in pair if ref != "Q1"}
    if len(pair) != 9 or len(outer) != 1:
        raise rows.RowError(f"{block.name}: the reference pair is not one PNP against eight on one emitter")
    bipolars = [Bipolar("Q12", True, {"e1": emitter("Q1"), "e8": outer.pop(), "b": "gnd", "c": "gnd"}),
                Bipolar("Q3", False, {"e": emitter("Q3"), "b": "gnd", "c": "gnd"})]
    drawn += pair + ["Q3"]
    for device in devices.values():
        if device.ref.startswith("Q") and (device.nets["base"], device.nets["collector"]) != ("gnd", "gnd"):
            raise rows.RowError(f"{block.name}: {device.ref} has its base or collector off gnd")
    if sorted(drawn) != sorted(devices):
        missing = sorted(set(devices) - set(drawn))
        twice = sorted({ref for ref in drawn if drawn.count(ref) > 1})
        raise rows.RowError(f"{block.name}: the layout does not draw each device once (missing {missing}, "
                            f"twice {twice})")
    return draw_tiers(block.name, block.kit, block.port_names(), tiers, isolated=ISOLATED, resistors=resistors,
                      bipolars=bipolars)
