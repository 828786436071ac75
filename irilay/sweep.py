from .primitives import mim, resistor
from .primitives.pnp import VerticalPnp
from .primitives.matched import CommonCentroidPair, InterdigitatedPair, RatioedMirror
from .primitives.ring import GuardRing
from .primitives.switch import PowerSwitch
from .primitives.transistor import Transistor


def primitives():
    """The primitive sweep: every point is a cell of the primitives sign-off."""
    return [
        # TRANSISTORS
        Transistor("n", 0.42, 0.5, 1),
        Transistor("p", 0.42, 0.5, 1),
        Transistor("n", 20, 1.0, 4),
        Transistor("p", 48, 0.5, 8),
        # GUARD RINGS
        GuardRing("substrate", 0.45, 0.45, width=0.29),
        GuardRing("nwell", 0.45, 0.45, width=0.29),
        GuardRing("substrate", 6, 3),
        GuardRing("nwell", 3, 8),
        GuardRing("substrate", 40, 20, width=0.61),
        # POWER SWITCHES
        PowerSwitch("n", 0.42, 0.42, 0.5),
        PowerSwitch("p", 0.42, 0.42, 0.5),
        PowerSwitch("n", 200, 20, 0.5),
        PowerSwitch("p", 300, 25, 0.5),
        PowerSwitch("p", 200, 10, 0.5),
        # INTERDIGITATED PAIRS
        InterdigitatedPair("n", 0.42, 0.5, 2, "ABAB", dummies=False),
        InterdigitatedPair("p", 0.42, 0.5, 2, "ABAB", dummies=True),
        InterdigitatedPair("n", 2, 0.5, 4, "ABAB", dummies=True),
        InterdigitatedPair("p", 5, 1.0, 8, "ABBA", dummies=True),
        InterdigitatedPair("n", 10, 0.5, 8, "ABBA", dummies=False),
        # COMMON-CENTROID PAIRS
        CommonCentroidPair("n", 0.42, 0.5, 2, dummies=False),
        CommonCentroidPair("p", 0.42, 0.5, 2, dummies=True),
        CommonCentroidPair("n", 2, 0.5, 2, dummies=True),
        CommonCentroidPair("n", 1, 1.0, 4, dummies=True),
        CommonCentroidPair("p", 2, 1.0, 4, dummies=False),
        # RATIOED MIRRORS
        RatioedMirror("n", 0.42, 0.5, (1, 1), dummies=False),
        RatioedMirror("p", 0.42, 0.5, (1, 1), dummies=True),
        RatioedMirror("n", 2, 1.0, (3, 7), dummies=True),
        RatioedMirror("p", 2, 1.0, (1, 4), dummies=True),
        RatioedMirror("n", 5, 2.0, (2, 5), dummies=False),
        # MIM ARRAYS
        *(mim.MimArray(**point) for point in mim.SWEEP),
        # RESISTORS
        *(resistor.Resistor(**point) for point in resistor.SWEEP),
        # VERTICAL PNP: one unit, and the 1:8 common-centroid array of the reset's reference
        VerticalPnp(),
        VerticalPnp(centroid=True),
    ]
