from .bias import RectifierBias
from .cmp_edge import CmpEdge
from .comparator import CmpAdc
from .por import Por
from .rectifier import Rectifier


def blocks():
    """The blocks that the build writes views for, each after the blocks it holds.

    The first comparator stands alone as the sizing study's reference design: its drawing is what the wiring
    fit reads.
    """
    return [Rectifier(), Por(), CmpAdc()]
