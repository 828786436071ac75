from .bias import RectifierBias
from .comparator import CmpAdc
from .por import Por
from .rectifier import Rectifier


def blocks():
    """The blocks that the build writes views for, each after the blocks it holds."""
    return [Rectifier(), Por()]
