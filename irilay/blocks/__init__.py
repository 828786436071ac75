from .bias import RectifierBias
from .cmp_edge import CmpEdge
from .comparator import CmpAdc
from .por import Por
from .rectifier import Rectifier


def blocks():
    """The blocks that the build writes views for, each after the blocks it holds.

    The comparator that the sizing study chose stands alone, as a schematic, until it is drawn into the rectifier.
    """
    return [Rectifier(), Por(), CmpEdge()]
