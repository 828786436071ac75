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
    ]
