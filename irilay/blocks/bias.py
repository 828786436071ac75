from ..geometry import to_nm
from . import rows
from .cell import Block, mos, resistor

# REFERENCE: about 1.5 uA at tt from a 3 V vctl, set by the resistor and the diode's gate voltage
REFERENCE_W_UM = 4.2            # the diode the comparators' bias units copy
REFERENCE_L_UM = 2.0
RESISTOR_WIDTH_UM = 0.35
# The study's single 200 um segment is folded into 8 of 25 um, so that the layout is about 7 um by
# 30 um; the extra heads and end trims lower the value by 0.15 % at tt.
RESISTOR_SEGMENT_UM = 25.0
RESISTOR_SEGMENTS = 8


class RectifierBias(Block):
    """The comparators' bias reference, off while dis is high.

    A resistor from vctl into a diode-connected NMOS, so the branch has no zero-current state and
    starts from any steady vctl once dis falls.
    """

    name = "rectifier_bias"
    ports = (("vctl", "inout"), ("gnd", "inout"), ("nbias", "out"), ("dis", "in"))

    def __init__(self, kit="sky130A"):
        super().__init__(kit)
        self._devices = [
            # REFERENCE BRANCH
            mos("MS", "p", "top", "dis", "vctl", "vctl", 1, 0.5, kit=kit),
            *resistor("R1", "top", "nbias", "gnd", RESISTOR_WIDTH_UM, RESISTOR_SEGMENT_UM, RESISTOR_SEGMENTS,
                      kit=kit),
            mos("MD", "n", "nbias", "nbias", "gnd", "gnd", REFERENCE_W_UM, REFERENCE_L_UM, kit=kit),
            # OFF
            mos("MO", "n", "nbias", "dis", "gnd", "gnd", 0.42, 0.5, kit=kit),
        ]

    def layout(self):
        p_units = [[rows.unit("MS", "p", "top", "dis", "vctl", "vctl", 1, 0.5)]]
        n_units = [[rows.unit("MD", "n", "nbias", "nbias", "gnd", "gnd", REFERENCE_W_UM, REFERENCE_L_UM)],
                   [rows.unit("MO", "n", "nbias", "dis", "gnd", "gnd", 0.42, 0.5)]]
        resistor = rows.SeriesResistor("R1", "top", "nbias", to_nm(RESISTOR_WIDTH_UM), to_nm(RESISTOR_SEGMENT_UM),
                                       RESISTOR_SEGMENTS)
        return rows.draw_block(self.name, self.kit, self.port_names(), p_units, n_units, resistors=[resistor],
                               pins=True)
