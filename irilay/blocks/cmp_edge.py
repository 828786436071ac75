from .driven import DrivenComparator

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


class CmpEdge(DrivenComparator):
    """The adaptive comparator whose lateness latch is clocked by the switch gate's own edge."""

    name = "cmp_edge"
    DEVICES = DEVICES
    DRIVER_INPUT = "on"
