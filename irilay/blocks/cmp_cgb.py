from .cell import mim
from .driven import DrivenComparator

# The comparator's table, entries as in the first comparator's: ("p" or "n", name, drain, gate, source, body, W,
# L[, fingers]), ("u", name, drain) for a bias unit on nbias, ("c", name, top, W, L) for a MIM capacitor to gnd,
# and ("c", name, top, W, L, bottom) for a MIM capacitor between two nets. Every PMOS body outside the driver is
# vctl, so that they share one n-well. The driver's nets drive1 and on are sensed by gates only.
DEVICES = [
    # INPUT STAGE at its low bias, half a unit a side
    # The cascodes hang from r1, so sink1 and sink2 stay low and M1 need not charge them at turn-on.
    ("p", "M2", "ref", "ref", "vout", "vctl", 12, 0.5),
    ("n", "MC2", "ref", "r1", "sink2", "gnd", 0.42, 0.5),
    ("n", "U21", "sink2", "nbias", "gnd", "gnd", 2.1, 2),
    ("p", "M1", "sense", "ref", "rail", "vctl", 12, 0.5),
    ("n", "MC1", "sense", "r1", "sink1", "gnd", 0.42, 0.5),
    ("n", "U11", "sink1", "nbias", "gnd", "gnd", 2.1, 2),
    ("p", "RC", "vout", "ref", "vout", "vctl", 4, 4),
    # HYSTERESIS
    ("p", "H1", "hyst", "ref", "vctl", "vctl", 0.84, 2),
    # H2 stops conducting once sense is well above the driver's threshold, so no current flows at DC.
    ("n", "H2", "hyst", "on", "sense", "gnd", 0.42, 0.5),
    # BOOST, six units a side while the switch conducts and the one-shot runs
    ("n", "BR1", "sink1", "ramp", "boost1", "gnd", 2, 0.5),
    ("n", "BS1", "boost1", "on", "tail1", "gnd", 2, 0.5),
    ("u", "U12", "tail1"),
    ("u", "U13", "tail1"),
    ("u", "U14", "tail1"),
    ("u", "U15", "tail1"),
    ("u", "U16", "tail1"),
    ("u", "U17", "tail1"),
    ("n", "BR2", "sink2", "ramp", "boost2", "gnd", 2, 0.5),
    ("n", "BS2", "boost2", "on", "tail2", "gnd", 2, 0.5),
    ("u", "U22", "tail2"),
    ("u", "U23", "tail2"),
    ("u", "U24", "tail2"),
    ("u", "U25", "tail2"),
    ("u", "U26", "tail2"),
    ("u", "U27", "tail2"),
    # ONE-SHOT
    # ramp is held at vctl while the switch is off and falls on one unit from turn-on; the boost fades as it
    # passes the switches' threshold, about 13 ns later.
    ("p", "OP", "ramp", "on", "vctl", "vctl", 0.42, 0.5),
    ("n", "ON", "ramp", "on", "ramp1", "gnd", 0.42, 0.5),
    ("u", "U31", "ramp1"),
    ("c", "CR", "ramp", 3, 3),
    # SLOPE FEED-FORWARD
    # A falling rail draws current from f through CF; FG and the mirror GD, GM copy it sixteenfold onto sink1
    # as pull-down on sense, and FE lets FG draw only while the switch conducts. f idles at the replica's
    # current and FK takes what a rising rail pushes in. GL swallows FG's standing current, so GM carries
    # none at DC and needs no match on the vout side.
    ("p", "FR1", "r1", "r1", "vctl", "vctl", 1, 0.5),             # replica, also the cascodes' bias
    ("p", "FR2", "r2", "r2", "r1", "vctl", 4, 0.5),
    ("n", "FRS", "r2", "nbias", "gnd", "gnd", 0.42, 8),
    ("n", "RD", "gnd", "r2", "gnd", "gnd", 2, 2),                 # decoupling
    ("p", "FF", "f", "f", "vctl", "vctl", 1, 0.5),
    ("p", "FK", "gnd", "r2", "f", "vctl", 4, 0.5),
    ("c", "CF", "f", 4, 4, "rail"),
    ("p", "FE", "fs", "drive1", "vctl", "vctl", 2, 0.5),
    ("p", "FG", "g", "f", "fs", "vctl", 2, 0.5),
    ("n", "GD", "g", "g", "gnd", "gnd", 1, 0.5),
    ("n", "GM", "sink1", "g", "gnd", "gnd", 8, 0.5),
    ("n", "GL", "g", "nbias", "gnd", "gnd", 1.05, 2),
    # BIAS LOSS
    # With nbias off nothing else defines sense, so NB3 holds it low and the switch off.
    ("p", "NB1", "nobias", "ref", "vctl", "vctl", 0.42, 8),
    ("n", "NB2", "nobias", "nbias", "gnd", "gnd", 0.42, 2),
    ("n", "NB3", "sense", "nobias", "gnd", "gnd", 0.42, 0.5),
    # DRIVER on vdrv, skewed for a fast turn-off
    ("p", "D1p", "drive1", "sense", "vdrv", "vdrv", 4, 0.5),
    ("n", "D1n", "drive1", "sense", "gnd", "gnd", 0.42, 0.5),
    ("p", "D2p", "on", "drive1", "vdrv", "vdrv", 4, 0.5),
    ("n", "D2n", "on", "drive1", "gnd", "gnd", 12, 0.5),
    ("p", "D3p", "gp", "on", "vdrv", "vdrv", 64, 0.5, 4),
    ("n", "D3n", "gp", "on", "gnd", "gnd", 12, 0.5, 2),
]


class CmpCgb(DrivenComparator):
    """Common-gate comparator whose input stage is boosted for a fixed time after each turn-on."""

    name = "cmp_cgb"
    DEVICES = DEVICES
    DRIVER_INPUT = "sense"

    def device(self, entry):
        if entry[0] == "c" and len(entry) == 6:
            _, ref, top, w, l, bottom = entry
            return mim(ref, top, bottom, w, l, kit=self.kit_name)
        return super().device(entry)
