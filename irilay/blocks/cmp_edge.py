from . import rows
from .driven import DrivenComparator
from .tiers import Tier, draw_tiers

# The device table, in the first comparator's format: ("p" or "n", name, drain, gate, source, body, W, L[,
# fingers]), ("u", name, drain) for a bias unit on nbias, ("c", name, top, W, L) for a MIM capacitor to gnd.
# Every PMOS body outside the driver is vctl, so that they all share one n-well and one guard ring.
DEVICES = [
    # LATE DETECTOR, clocked by the switch gate: precharged while the switch conducts, deciding at turn-off
    # The table's order is the planned floorplan, so the detector comes first, side by side in pairs, and
    # both sides get the same wiring: an uneven load skews its decision by hundreds of mV.
    ("n", "LIa", "leg_rail", "rail", "tail", "gnd", 2, 0.5),
    ("n", "LIb", "leg_vout", "vout", "tail", "gnd", 2.8, 0.5),
    ("n", "LNa", "early_n", "late_n", "leg_rail", "gnd", 2, 0.5),
    ("n", "LNb", "late_n", "early_n", "leg_vout", "gnd", 2, 0.5),
    ("p", "LPa", "early_n", "late_n", "vctl", "vctl", 2, 0.5),
    ("p", "LPb", "late_n", "early_n", "vctl", "vctl", 2, 0.5),
    ("p", "LRa", "early_n", "gp", "vctl", "vctl", 0.42, 0.5),
    ("p", "LRb", "late_n", "gp", "vctl", "vctl", 0.42, 0.5),
    ("n", "LT", "tail", "gp", "gnd", "gnd", 2, 0.5),
    # A bleed of some 40 nA: with the rail low the rail side has no path, so without it early_n could sit
    # anywhere at the operating point and the loop start away from its early end.
    ("p", "LB", "early_n", "ref", "vctl", "vctl", 0.42, 8),
    # STEPS onto vc for as long as the decision is held
    # The up step's current is set by a long device from vctl and PD's source is matched by a dummy, so that
    # the detector's outputs carry about the same load.
    ("p", "PL", "up", "gnd", "vctl", "vctl", 0.42, 20),
    ("p", "PU", "vc", "late_n", "up", "vctl", 0.42, 0.5),
    ("n", "PD", "vc", "nbias", "early_n", "gnd", 1.68, 1),
    # PX loads late_n as PD's source loads early_n. With nbias off it also sets the latch to late, because
    # early_n has no path then and was found at mid-level, with the latch drawing current through LPb and LNb.
    ("n", "PX", "late_n", "nobias", "gnd", "gnd", 0.42, 1),
    ("c", "CV", "vc", 15, 15),
    # INPUT STAGE, two bias units a side
    ("p", "M2", "ref", "ref", "vout", "vctl", 4, 1),
    ("n", "MC2", "ref", "vctl", "sink2", "gnd", 0.42, 0.5),
    ("u", "U21", "sink2"),
    ("u", "U22", "sink2"),
    ("p", "M1", "sense", "ref", "rail", "vctl", 4, 1),
    ("n", "MC1", "sense", "vctl", "sink1", "gnd", 0.42, 0.5),
    ("u", "U11", "sink1"),
    ("u", "U12", "sink1"),
    ("p", "RC", "vout", "ref", "vout", "vctl", 4, 4),
    ("p", "IBp", "below", "sense", "vctl", "vctl", 0.42, 2),
    ("n", "IBn", "below", "sense", "gnd", "gnd", 2, 0.5),
    ("p", "IAp", "above", "below", "vctl", "vctl", 0.84, 0.5),
    ("n", "IAn", "above", "below", "gnd", "gnd", 0.42, 0.5),
    # Once the timer has ended conduction, sense follows the falling rail, because the sink alone would leave
    # it at mid-level for about 15 ns and the inverter after it would draw current all that time.
    ("n", "SD", "sense", "blank", "rail", "gnd", 0.42, 0.5),
    # BIAS LOSS
    # With nbias off nothing else defines sense, so this holds it low and the switch off. NB0 and NB1 pull
    # nobias up from ref with nbias as their gate, so they conduct hard once nbias falls and hardly at all
    # while it is up. A mirror of M2 from vctl fell with the units' own leakage, left sense at mid-level at
    # ss_cold and the inverter after it drawing current.
    ("p", "NB0", "nbmid", "nbias", "ref", "vctl", 0.42, 20),
    ("p", "NB1", "nobias", "nbias", "nbmid", "vctl", 0.42, 20),
    # NB2 is wide, because the switch is held off until it has pulled nobias down from ref after dis falls.
    ("n", "NB2", "nobias", "nbias", "gnd", "gnd", 1.68, 0.5),
    ("n", "NB3", "sense", "nobias", "gnd", "gnd", 0.42, 0.5),
    # HYSTERESIS while the switch is on
    ("p", "H1", "hyst", "ref", "vctl", "vctl", 0.42, 4),
    ("n", "H2", "hyst", "on", "sense", "gnd", 0.42, 0.5),
    # GATE LOGIC: on while the rail is above vout and the timer has not run out
    ("p", "ONp1", "nor", "blank", "vctl", "vctl", 3, 0.5),
    ("p", "ONp2", "on", "below", "nor", "vctl", 3, 0.5),
    ("n", "ONn1", "on", "below", "gnd", "gnd", 0.84, 0.5),
    ("n", "ONn2", "on", "blank", "gnd", "gnd", 0.84, 0.5),
    # DRIVER on vdrv
    ("p", "D1p", "drive1", "on", "vdrv", "vdrv", 2, 0.5),
    ("n", "D1n", "drive1", "on", "gnd", "gnd", 2, 0.5),
    ("p", "D2p", "drive2", "drive1", "vdrv", "vdrv", 8, 0.5),
    ("n", "D2n", "drive2", "drive1", "gnd", "gnd", 3, 0.5),
    ("p", "D3p", "gp", "drive2", "vdrv", "vdrv", 48, 0.5, 4),
    ("n", "D3n", "gp", "drive2", "gnd", "gnd", 16, 0.5, 2),
    # TURN-OFF TIMER
    # The ramp is precharged while the rail is below vout and discharged from turn-on by T3, whose gate is
    # vc, so it also holds the switch off until the rail falls. T3 sits next to the ramp and limits the
    # current, so the nodes below it stay low and share no charge with the ramp. Six bias units cap the
    # rate, so that a starved bias shows as a late turn-off.
    ("p", "TP", "ramp", "above", "vctl", "vctl", 0.42, 0.5),
    ("n", "T3", "ramp", "vc", "ramp1", "gnd", 0.42, 4),
    ("n", "T2", "ramp1", "above", "ramp2", "gnd", 0.84, 0.5),
    ("n", "TW", "ramp2", "steady_n", "ramp3", "gnd", 0.84, 0.5),
    ("u", "U31", "ramp3"),
    ("u", "U32", "ramp3"),
    ("u", "U33", "ramp3"),
    ("u", "U34", "ramp3"),
    ("u", "U35", "ramp3"),
    ("u", "U36", "ramp3"),
    ("p", "TH", "ramp", "steady_n", "vctl", "vctl", 0.42, 0.5),
    ("p", "BIp", "blank", "ramp", "vctl", "vctl", 0.42, 1),
    ("n", "BIn", "blank", "ramp", "gnd", "gnd", 0.42, 1),
    # DC WATCHDOG
    # Without a dip of the rail below vout for about 75 ns the supply is DC: the timer is stopped, the ramp
    # held high, and vc held at its early end, so that the loop starts there when the RF appears. The time
    # must exceed the longest stretch of an RF cycle with the rail above vout, which is about half a cycle
    # during cold start, and stay short, because a DC start after the data phase waits for it with the switch
    # off. W1 copies the input diode from vout, not from vctl, because vctl runs up to 0.3 V above vout
    # during cold start and would shorten the time several-fold.
    ("p", "W1", "quiet", "ref", "vout", "vctl", 0.42, 2.5),
    ("n", "W2", "quiet", "below", "gnd", "gnd", 0.42, 0.5),
    ("p", "W3p", "steady_n", "quiet", "vctl", "vctl", 0.42, 0.5),
    ("n", "W3n", "steady_n", "quiet", "gnd", "gnd", 0.42, 2),
    ("p", "WV", "vc", "steady_n", "vctl", "vctl", 0.42, 0.5),
]


# LAYOUT: tiers from top to bottom, each a PMOS row over an NMOS row with their channel, one group of the nets
# that switch every cycle to a tier: the late detector with its steps onto vc; the input stage; the gate logic,
# the timer, the watchdog and the bias-loss devices; the driver in an n-well of its own on vdrv. Each list
# gives (PMOS refs, NMOS refs); the order inside a row is chosen by the placement for short nets.
TIERS = [
    ("detector", ["LPa", "LRa", "LB", "PU", "PL"], ["LIa", "LNa", "LT", "PD", "PX"]),
    ("input", ["M1", "RC", "IBp", "IAp", "H1"],
     ["MC2", "U21", "U22", "MC1", "U11", "U12", "IBn", "IAn", "SD", "NB2", "NB3", "H2"]),
    ("timer", ["NB0", "NB1", "ONp1", "ONp2", "TP", "TH", "BIp", "W1", "W3p", "WV"],
     ["ONn1", "ONn2", "T3", "T2", "TW", "U31", "U32", "U33", "U34", "U35", "U36", "BIn", "W2", "W3n"]),
    ("driver", ["D1p", "D2p", "D3p"], ["D1n", "D2n", "D3n"]),
]
DRIVER_TIER = "driver"

# MATCHED PAIRS, each drawn as units of half width in the order A B B A between two dummies: the input pair and
# the latch's cross-coupled NMOS and PMOS. The latch's input pair differs in width on purpose (its offset sets
# the lock point), and its precharge devices are too narrow to halve, so each of those pairs is drawn side by
# side as one group, which the tables list by its first device.
MATCHED = {"M1": "M2", "LNa": "LNb", "LPa": "LPb"}
SIDE_BY_SIDE = {"LIa": "LIb", "LRa": "LRb"}

# NET WEIGHTS for the order inside each row: the latch's nodes and legs, the input stage's high-impedance
# nodes, the gate path and the timer's ramp.
NET_WEIGHTS = {"early_n": 20, "late_n": 20, "leg_rail": 10, "leg_vout": 10, "tail": 10, "sense": 40, "ref": 20,
               "below": 10, "above": 10, "on": 10, "ramp": 20, "ramp1": 5, "ramp2": 5, "blank": 5, "drive1": 5,
               "drive2": 5, "quiet": 5, "steady_n": 5, "vc": 2, "up": 2}
# Nets with an empty track either side: the input stage's high-impedance nodes, the latch's outputs and legs
# (a load or coupling on one side only skews its decision) and the ramp.
ISOLATED = ("sense", "ref", "early_n", "late_n", "leg_rail", "leg_vout", "ramp")


class CmpEdge(DrivenComparator):
    """The adaptive comparator whose lateness latch is clocked by the switch gate's own edge."""

    name = "cmp_edge"
    DEVICES = DEVICES
    DRIVER_INPUT = "on"

    def unit(self, entry, bodies=None):
        kind, ref = entry[:2]
        if kind == "u":
            return rows.unit(ref, "n", entry[2], "nbias", "gnd", "gnd", self.bias_unit_w, self.BIAS_UNIT_L_UM)
        return rows.unit(ref, *entry[:1], *entry[2:], bodies=bodies)

    def layout(self):
        table = {entry[1]: entry for entry in self.DEVICES}
        listed = [ref for _, p_refs, n_refs in TIERS for ref in p_refs + n_refs]
        listed += list(MATCHED.values()) + list(SIDE_BY_SIDE.values())
        capacitors = [entry for entry in self.DEVICES if entry[0] == "c"]
        drawn = sorted(listed) + sorted(entry[1] for entry in capacitors)
        if sorted(drawn) != sorted(table):
            missing = sorted(set(table) - set(drawn))
            extra = sorted(set(drawn) - set(table))
            twice = sorted({ref for ref in drawn if drawn.count(ref) > 1})
            raise rows.RowError(f"{self.name}: the tiers do not draw each device once (missing {missing}, "
                                f"unknown {extra}, twice {twice})")
        tiers = []
        for name, p_refs, n_refs in TIERS:
            bodies = {"p": "vdrv"} if name == DRIVER_TIER else None
            groups = []
            for refs in (p_refs, n_refs):
                found = []
                for ref in refs:
                    first = self.unit(table[ref], bodies)
                    if ref in MATCHED:
                        found.append(rows.matched(first, self.unit(table[MATCHED[ref]], bodies)))
                    elif ref in SIDE_BY_SIDE:
                        found.append([first, self.unit(table[SIDE_BY_SIDE[ref]], bodies)])
                    else:
                        found.append([first])
                groups.append(found)
            p_groups, n_groups, _ = rows.place(groups[0], groups[1], [], NET_WEIGHTS)
            tiers.append(Tier(name, p_groups, n_groups, p_body=(bodies or rows.BODY)["p"]))
        parts = [rows.Capacitor(ref, top, round(w * 1000), round(l * 1000)) for _, ref, top, w, l in capacitors]
        return draw_tiers(self.name, self.kit, self.port_names(), tiers, parts, isolated=ISOLATED)
