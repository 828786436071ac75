from functools import cache

from ..sizing import por as budget
from ..sizing.por_devices import RES_WIDTH_UM
from .cell import Block, mos, pnp, resistor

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
        ]
