from ..geometry import to_nm
from . import rows
from .cell import Block, mim, mos

# BIAS UNITS: copies of the bias cell's reference device, each a separate instance so that their count
# is the mirror ratio; the planted bias-mirror fault narrows every one of them through this constant.
BIAS_UNIT_W_UM = 4.2
BIAS_UNIT_L_UM = 2.0

# The study's 32 um by 32 um charge-sharing capacitor is over the kit's 30 um MIM side, so it is drawn
# as two units of 22.6 um: 2 fF/um2 over (W + 0.15 um) by (L + 0.15 um) gives 2070 fF against 2067 fF.
CHARGE_UNIT_UM = 22.6

# The comparator as the sizing study chose it, device for device: ("p" or "n", name, drain, gate,
# source, body, W, L[, fingers]), ("u", name, drain) for a bias unit on nbias, ("c", name, top, W, L)
# for a MIM capacitor to gnd. Some sizes differ from the study's, where the drawn cell turned on late and
# its timer ran out of range (the rectifier note, Changes to the circuit). Every PMOS body is vctl, since the layout holds them all in one n-well inside
# one guard ring; the input pair sees the same body bias where the rail crosses vout, where it decides.
DEVICES = [
    # INPUT STAGE
    ("p", "M2", "ref", "ref", "vout", "vctl", 4, 1),
    ("n", "MC2", "ref", "vctl", "sink2", "gnd", 0.42, 0.5),
    ("u", "U21", "sink2"),
    ("u", "U22", "sink2"),
    ("p", "M1", "sense", "ref", "rail", "vctl", 4, 1),
    ("n", "MC1", "sense", "vctl", "sink1", "gnd", 0.42, 0.5),
    ("u", "U11", "sink1"),
    ("u", "U12", "sink1"),
    ("p", "RC", "vout", "ref", "vout", "vctl", 4, 4),
    ("p", "IBp", "below", "sense", "vctl", "vctl", 0.42, 0.5),
    ("n", "IBn", "below", "sense", "gnd", "gnd", 2, 0.5),
    # BIAS LOSS
    # With nbias off nothing else defines sense, so this holds it low and the switch off.
    ("p", "NB1", "nobias", "ref", "vctl", "vctl", 0.42, 8),
    ("n", "NB2", "nobias", "nbias", "gnd", "gnd", 0.42, 2),
    ("n", "NB3", "sense", "nobias", "gnd", "gnd", 0.42, 0.5),
    # HYSTERESIS
    # H2 stops conducting once sense rises past about 2.3 V, so no current flows at DC.
    ("p", "H1", "hyst", "ref", "vctl", "vctl", 0.42, 4),
    ("n", "H2", "hyst", "on", "sense", "gnd", 0.42, 0.5),
    # GATE LOGIC
    ("p", "ONp1", "nor0", "below", "vctl", "vctl", 3.36, 0.5),
    ("p", "ONp2", "on", "blank", "nor0", "vctl", 3.36, 0.5),
    ("n", "ONn1", "on", "below", "gnd", "gnd", 1.68, 0.5),
    ("n", "ONn2", "on", "blank", "gnd", "gnd", 1.68, 0.5),
    # DRIVER
    ("p", "D1p", "drive1", "on", "vout", "vctl", 4, 0.5),
    ("n", "D1n", "drive1", "on", "gnd", "gnd", 2, 0.5),
    ("p", "D2p", "drive2", "drive1", "vout", "vctl", 8, 0.5),
    ("n", "D2n", "drive2", "drive1", "gnd", "gnd", 3, 0.5),
    ("p", "D3p", "gp", "drive2", "vout", "vctl", 48, 0.5, 4),
    ("n", "D3n", "gp", "drive2", "gnd", "gnd", 16, 0.5, 2),
    # TURN-OFF TIMER
    # The ramp runs from turn-on and fires the blanking latch; its current is set by vc and capped by
    # three bias units, so the loop cannot hide a starved bias.
    ("p", "T1", "ramp", "on", "vctl", "vctl", 0.84, 0.5),
    ("n", "T3", "ramp", "vc", "ramp1", "gnd", 0.84, 2),
    ("n", "T2", "ramp1", "on", "ramp2", "gnd", 0.42, 0.5),
    ("u", "U31", "ramp2"),
    ("u", "U32", "ramp2"),
    ("u", "U33", "ramp2"),
    ("u", "U34", "ramp2"),
    ("u", "U35", "ramp2"),
    ("u", "U36", "ramp2"),
    ("p", "T4", "ramp", "ref", "vctl", "vctl", 0.42, 4),
    ("p", "T5p", "trip", "ramp", "vctl", "vctl", 0.42, 0.5),
    ("n", "T5n", "trip", "ramp", "gnd", "gnd", 0.42, 0.5),
    ("c", "CR", "ramp", 2, 2),
    # BLANKING LATCH
    ("p", "BAp1", "nor1", "below", "vctl", "vctl", 3.36, 0.5),
    ("p", "BAp2", "nor2", "timeout", "nor1", "vctl", 3.36, 0.5),
    ("p", "BAp3", "blank", "blank_n", "nor2", "vctl", 3.36, 0.5),
    ("n", "BAn1", "blank", "below", "gnd", "gnd", 0.84, 0.5),
    ("n", "BAn2", "blank", "timeout", "gnd", "gnd", 0.84, 0.5),
    ("n", "BAn3", "blank", "blank_n", "gnd", "gnd", 0.84, 0.5),
    ("p", "BBp1", "nor3", "trip", "vctl", "vctl", 1.68, 0.5),
    ("p", "BBp2", "blank_n", "blank", "nor3", "vctl", 1.68, 0.5),
    ("n", "BBn1", "blank_n", "trip", "gnd", "gnd", 0.84, 0.5),
    ("n", "BBn2", "blank_n", "blank", "gnd", "gnd", 0.84, 0.5),
    # TIMEOUT
    # Three inverters give the slow hold node a sharp edge, so the latch clears before it recharges.
    ("p", "BT1", "hold", "blank", "vctl", "vctl", 0.42, 2),
    ("n", "BT2", "hold", "blank", "hold1", "gnd", 0.42, 0.5),
    ("u", "U41", "hold1"),
    ("n", "BTC", "gnd", "hold", "gnd", "gnd", 4, 1),
    ("p", "BT3p", "timeout1", "hold", "vctl", "vctl", 0.42, 0.5),
    ("n", "BT3n", "timeout1", "hold", "gnd", "gnd", 0.42, 0.5),
    ("p", "BT4p", "timeout2", "timeout1", "vctl", "vctl", 0.42, 0.5),
    ("n", "BT4n", "timeout2", "timeout1", "gnd", "gnd", 0.42, 0.5),
    ("p", "BT5p", "timeout", "timeout2", "vctl", "vctl", 0.84, 0.5),
    ("n", "BT5n", "timeout", "timeout2", "gnd", "gnd", 0.42, 0.5),
    # SAMPLE CLOCK, a pulse of a few ns after each turn-off
    ("p", "K1p", "clk_n", "gp", "vctl", "vctl", 8, 0.5),
    ("n", "K1n", "clk_n", "gp", "gnd", "gnd", 1.68, 1),
    ("p", "K2p", "off", "clk_n", "vctl", "vctl", 0.42, 0.5),
    ("n", "K2n", "off", "clk_n", "gnd", "gnd", 0.42, 0.5),
    ("p", "K5p", "wide", "off", "vctl", "vctl", 0.42, 0.5),
    ("n", "K5n", "wide", "off", "gnd", "gnd", 0.42, 20),
    ("n", "K5c", "gnd", "wide", "gnd", "gnd", 2, 2),
    ("p", "K6p", "ended", "wide", "vctl", "vctl", 0.42, 1),
    ("n", "K6n", "ended", "wide", "gnd", "gnd", 0.42, 1),
    ("p", "K7p1", "nor5", "clk_n", "vctl", "vctl", 8, 0.5),
    ("p", "K7p2", "clk", "ended", "nor5", "vctl", 8, 0.5),
    ("n", "K7n1", "clk", "clk_n", "gnd", "gnd", 4, 0.5),
    ("n", "K7n2", "clk", "ended", "gnd", "gnd", 0.42, 0.5),
    ("p", "K3p", "clkd_n", "clk", "vctl", "vctl", 0.42, 4),
    ("n", "K3n", "clkd_n", "clk", "gnd", "gnd", 0.42, 0.5),
    ("p", "K4p", "clkd", "clkd_n", "vctl", "vctl", 0.42, 0.5),
    ("n", "K4n", "clkd", "clkd_n", "gnd", "gnd", 0.42, 0.5),
    # LATE DETECTOR
    # Both outputs carry identical inverters, because an uneven load skews the decision by hundreds of mV.
    ("n", "LT", "tail", "clk", "gnd", "gnd", 4, 0.5),
    ("n", "LIa", "leg_rail", "rail", "tail", "gnd", 2, 0.5),
    ("n", "LIb", "leg_vout", "vout", "tail", "gnd", 2, 0.5),
    ("n", "LNa", "early_n", "late_n", "leg_rail", "gnd", 2, 0.5),
    ("n", "LNb", "late_n", "early_n", "leg_vout", "gnd", 2, 0.5),
    ("p", "LPa", "early_n", "late_n", "vctl", "vctl", 2, 0.5),
    ("p", "LPb", "late_n", "early_n", "vctl", "vctl", 2, 0.5),
    ("p", "LRa", "early_n", "clk", "vctl", "vctl", 0.42, 0.5),
    ("p", "LRb", "late_n", "clk", "vctl", "vctl", 0.42, 0.5),
    ("p", "LRc", "leg_rail", "clk", "vctl", "vctl", 0.42, 0.5),
    ("p", "LRd", "leg_vout", "clk", "vctl", "vctl", 0.42, 0.5),
    ("p", "LEp", "early", "early_n", "vctl", "vctl", 0.42, 0.5),
    ("n", "LEn", "early", "early_n", "gnd", "gnd", 0.42, 0.5),
    ("p", "LLp", "late", "late_n", "vctl", "vctl", 0.42, 0.5),
    ("n", "LLn", "late", "late_n", "gnd", "gnd", 0.42, 0.5),
    # FINE STEP
    ("p", "PIp", "up_n", "late", "vctl", "vctl", 0.42, 0.5),
    ("n", "PIn", "up_n", "late", "gnd", "gnd", 0.42, 0.5),
    ("p", "PU", "step", "up_n", "vctl", "vctl", 0.42, 0.5),
    ("n", "PD", "step", "early", "gnd", "gnd", 0.42, 0.5),
    ("c", "CS", "step", 3, 3),
    # EXTRA UP STEP
    ("p", "PU3", "step_up", "up_n", "vctl", "vctl", 0.42, 0.5),
    ("c", "CS3", "step_up", 3, 3),
    # COARSE STEP while the timer has not fired
    ("n", "FSn", "blank_n", "clkd_n", "idle", "gnd", 0.42, 0.5),
    ("p", "FSp", "blank_n", "clk", "idle", "vctl", 0.42, 0.5),
    ("p", "FIp", "idle_n", "idle", "vctl", "vctl", 0.42, 0.5),
    ("n", "FIn", "idle_n", "idle", "gnd", "gnd", 0.42, 0.5),
    ("p", "FKp", "idle", "idle_n", "vctl", "vctl", 0.42, 4),
    ("n", "FKn", "idle", "idle_n", "gnd", "gnd", 0.42, 4),
    ("p", "FNp1", "boost_n", "late", "vctl", "vctl", 0.42, 0.5),
    ("p", "FNp2", "boost_n", "idle", "vctl", "vctl", 0.42, 0.5),
    ("n", "FNn1", "boost_n", "late", "nand1", "gnd", 0.42, 0.5),
    ("n", "FNn2", "nand1", "idle", "gnd", "gnd", 0.42, 0.5),
    ("p", "PU2", "boost", "boost_n", "vctl", "vctl", 0.84, 0.5),
    ("c", "CS2", "boost", 10, 10),
    # CHARGE SHARING onto vc between sample pulses
    ("p", "SHp1", "nor4", "clk", "vctl", "vctl", 0.84, 0.5),
    ("p", "SHp2", "share", "clkd", "nor4", "vctl", 0.84, 0.5),
    ("n", "SHn1", "share", "clk", "gnd", "gnd", 0.42, 0.5),
    ("n", "SHn2", "share", "clkd", "gnd", "gnd", 0.42, 0.5),
    ("p", "SIp", "share_n", "share", "vctl", "vctl", 0.42, 0.5),
    ("n", "SIn", "share_n", "share", "gnd", "gnd", 0.42, 0.5),
    ("n", "PSn", "step", "share", "vc", "gnd", 0.42, 0.5),
    ("p", "PSp", "step", "share_n", "vc", "vctl", 0.42, 0.5),
    ("n", "PS3n", "step_up", "share", "vc", "gnd", 0.42, 0.5),
    ("p", "PS3p", "step_up", "share_n", "vc", "vctl", 0.42, 0.5),
    ("n", "PS2n", "boost", "share", "vc", "gnd", 0.84, 0.5),
    ("p", "PS2p", "boost", "share_n", "vc", "vctl", 0.84, 0.5),
    ("c", "CC1", "vc", CHARGE_UNIT_UM, CHARGE_UNIT_UM),
    ("c", "CC2", "vc", CHARGE_UNIT_UM, CHARGE_UNIT_UM),
    # DC WATCHDOG
    # Without a dip of the rail below vout for about 0.3 us the supply is DC, so vc is cleared.
    ("p", "W1", "quiet", "ref", "vctl", "vctl", 0.42, 8),
    ("n", "W2", "quiet", "below", "gnd", "gnd", 0.42, 0.5),
    ("p", "WC", "vctl", "quiet", "vctl", "vctl", 3, 2),
    ("p", "W3p", "steady_n", "quiet", "vctl", "vctl", 0.42, 1),
    ("n", "W3n", "steady_n", "quiet", "gnd", "gnd", 0.42, 1),
    ("p", "W4p", "steady", "steady_n", "vctl", "vctl", 0.42, 0.5),
    ("n", "W4n", "steady", "steady_n", "gnd", "gnd", 0.42, 0.5),
    ("n", "W5", "vc", "steady", "gnd", "gnd", 0.42, 0.5),
    # LEAK
    # A small device, because a wide one in triode couples each step of vc into the shared bias line.
    ("n", "LK", "vc", "nbias", "gnd", "gnd", 0.42, 8),
    # BIAS DECOUPLING
    ("n", "NBC", "gnd", "nbias", "gnd", "gnd", 8, 8),
]


# MATCHED PAIRS, each drawn as units of half width in the order A B B A between two dummies: the input
# pair, and the late detector's input pair and its cross-coupled NMOS and PMOS.
MATCHED = {"M1": "M2", "LIa": "LIb", "LNa": "LNb", "LPa": "LPb"}


# NET WEIGHTS for the placement: the input stage's high-impedance nodes and its bias first, then the
# delay path to the gate and the timer's small capacitor nodes, whose wiring adds straight to their load.
# The input stage's nodes also run with an empty track either side, because coupling from the switching
# nets beside them delays the turn-on by nanoseconds.
NET_WEIGHTS = {"sense": 40, "ref": 20, "sink1": 20, "sink2": 20, "nbias": 10, "hyst": 10, "nobias": 10,
               "ramp": 20, "below": 10, "on": 10, "trip": 10, "step": 8, "step_up": 8, "boost": 8, "drive1": 5,
               "drive2": 5, "gp": 3, "clk": 8, "blank": 4, "blank_n": 4, "idle": 4, "early_n": 20, "late_n": 20,
               "leg_rail": 10, "leg_vout": 10, "tail": 10, "vc": 2}
# The late detector's latch nodes too: a load or coupling on one side only skews its decision, and with
# it the loop's settled turn-off.
ISOLATED = ("sense", "ref", "sink1", "sink2", "nbias", "hyst", "nobias", "ramp", "early_n", "late_n", "leg_rail",
            "leg_vout")


class CmpAdc(Block):
    """The adaptive comparator and gate driver of one high-side PMOS switch."""

    name = "cmp_adc"
    ports = (("rail", "in"), ("vout", "inout"), ("gp", "out"), ("vctl", "inout"), ("gnd", "inout"),
             ("nbias", "in"))

    def __init__(self, bias_unit_w=None, kit="sky130A"):
        super().__init__(kit)
        self.bias_unit_w = BIAS_UNIT_W_UM if bias_unit_w is None else bias_unit_w
        self._devices = [self.device(entry) for entry in DEVICES]

    def device(self, entry):
        kind, ref = entry[:2]
        if kind == "u":
            return mos(ref, "n", entry[2], "nbias", "gnd", "gnd", self.bias_unit_w, BIAS_UNIT_L_UM,
                       kit=self.kit_name)
        if kind == "c":
            _, _, top, w, l = entry
            return mim(ref, top, "gnd", w, l, kit=self.kit_name)
        drain, gate, source, body, w, l = entry[2:8]
        fingers = entry[8] if len(entry) > 8 else 1
        return mos(ref, kind, drain, gate, source, body, w, l, fingers, kit=self.kit_name)

    def unit(self, entry):
        kind, ref = entry[:2]
        if kind == "u":
            return rows.unit(ref, "n", entry[2], "nbias", "gnd", "gnd", self.bias_unit_w, BIAS_UNIT_L_UM)
        return rows.unit(ref, *entry[:1], *entry[2:])

    def layout(self):
        table = {entry[1]: entry for entry in DEVICES}
        partners = set(MATCHED.values())
        p_units, n_units, capacitors = [], [], []
        for entry in DEVICES:
            kind, ref = entry[:2]
            if ref in partners:
                continue
            if kind == "c":
                _, _, top, w, l = entry
                capacitors.append(rows.Capacitor(ref, top, to_nm(w), to_nm(l)))
                continue
            drawn = self.unit(entry)
            group = rows.matched(drawn, self.unit(table[MATCHED[ref]])) if ref in MATCHED else [drawn]
            (p_units if drawn.kind == "p" else n_units).append(group)
        return rows.draw_block(self.name, self.kit, self.port_names(), p_units, n_units, capacitors,
                               weights=NET_WEIGHTS, isolated=ISOLATED, pins=True)
