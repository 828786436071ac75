from ..geometry import to_nm
from .bias import REFERENCE_L_UM, REFERENCE_W_UM, RectifierBias
from .cell import Block, instance, mim, mos, resistor, switch
from .cmp_edge import CmpEdge

# SWITCHES, as the sizing chose them (PMOS 280 um, NMOS 130 um, L 0.5 um)
HIGH_SIDE_W_UM = 280.0
LOW_SIDE_W_UM = 130.0
LENGTH_UM = 0.5
# Even finger counts put sources on both outer stripes, so the rail sees the fewer drain stripes;
# 20 um and 13 um fingers lie inside the 10 to 25 um that the switch primitive has drawn clean.
HIGH_SIDE_FINGERS = 14
LOW_SIDE_FINGERS = 10

# DECOUPLING AND VCTL FILTER
MIM_UNIT_UM = 30.0
DECAP_UNITS = 16                # about 29 pF from vout to gnd
DECAP_ROWS = 2                  # drawn as 2 rows of 8 units beside the switches
FILTER_UNITS = 2                # about 3.6 pF on the comparators' supply
FILTER_WIDTH_UM = 1.41
FILTER_LENGTH_UM = 2.0          # about 3 kOhm, so about 11 ns with the capacitor

# GATE HOLD
HOLD_W_UM = 2.0
INVERTER_WP_UM = 1.0
INVERTER_WN_UM = 0.42
GATE_WP_UM = 0.84
GATE_WN_UM = 0.42

# DIS KEEPER: about 1 uA into a driven-high dis until its inverter turns the keeper off
KEEPER_L_UM = 20.0

# BIAS READY: replicas of the reference diode against a pull-up of about half their settled current
READY_UNITS = 2
READY_PULL_UP_L_UM = 20.0
START_L_UM = 2.0                # up to about 10 uA into nbias until the bias is ready


class Rectifier(Block):
    """The active rectifier: cross-coupled NMOS low side, two PMOS switches each with its comparator."""

    name = "rectifier"
    ports = (("ra", "inout"), ("rb", "inout"), ("vout", "inout"), ("gnd", "inout"), ("vctl", "inout"),
             ("dis", "in"))

    def __init__(self, high_side_w=None, low_side_w=None, high_side_fingers=None, low_side_fingers=None,
                 length=None, comparator=None, kit="sky130A"):
        super().__init__(kit)
        self.high_side_w = HIGH_SIDE_W_UM if high_side_w is None else high_side_w
        self.low_side_w = LOW_SIDE_W_UM if low_side_w is None else low_side_w
        self.high_side_fingers = HIGH_SIDE_FINGERS if high_side_fingers is None else high_side_fingers
        self.low_side_fingers = LOW_SIDE_FINGERS if low_side_fingers is None else low_side_fingers
        self.length = LENGTH_UM if length is None else length
        # the comparator that the sizing study chose unless another is put in; a driver supply vdrv is joined to vout
        self.comparator = CmpEdge(kit=kit) if comparator is None else comparator
        self.bias = RectifierBias(kit=kit)
        self.ready_units = READY_UNITS
        self.filter_units = FILTER_UNITS
        self.filter_width = to_nm(FILTER_WIDTH_UM)
        self.filter_length = to_nm(FILTER_LENGTH_UM)
        self.mim_unit = to_nm(MIM_UNIT_UM)
        self.decap_units = DECAP_UNITS
        self.decap_rows = DECAP_ROWS
        if DECAP_UNITS % DECAP_ROWS:
            raise ValueError(f"{DECAP_UNITS} decoupling units do not fill {DECAP_ROWS} rows")
        self._devices = self.draw(kit)

    def layout(self):
        from .rectifier_layout import TopCell

        return TopCell(self).draw()

    def subblocks(self):
        return [self.comparator, self.bias]

    def comparator_nets(self, rail, gate):
        nets = {"rail": rail, "vout": "vout", "gp": gate, "vctl": "vcf", "gnd": "gnd", "nbias": "nbias"}
        if "vdrv" in self.comparator.port_names():
            nets["vdrv"] = "vout"
        return nets

    def draw(self, kit):
        devices = [
            # LOW SIDE, cross-coupled
            switch("MNA", "n", "ra", "rb", "gnd", "gnd", self.low_side_w, self.low_side_fingers, self.length, kit),
            switch("MNB", "n", "rb", "ra", "gnd", "gnd", self.low_side_w, self.low_side_fingers, self.length, kit),
            # HIGH SIDE, wells on vout
            switch("MPA", "p", "ra", "gpa", "vout", "vout", self.high_side_w, self.high_side_fingers, self.length,
                   kit),
            switch("MPB", "p", "rb", "gpb", "vout", "vout", self.high_side_w, self.high_side_fingers, self.length,
                   kit),
            # COMPARATORS from the filtered vctl
            instance("XCA", self.comparator, self.comparator_nets("ra", "gpa")),
            instance("XCB", self.comparator, self.comparator_nets("rb", "gpb")),
            instance("XBIAS", self.bias, {"vctl": "vcf", "gnd": "gnd", "nbias": "nbias", "dis": "dis"}),

            # GATE HOLD at vout until dis is low and the bias is ready: run = NOR(dis, nrdy)
            mos("MDP", "p", "disb", "dis", "vout", "vout", INVERTER_WP_UM, 0.5, kit=kit),
            mos("MDN", "n", "disb", "dis", "gnd", "gnd", INVERTER_WN_UM, 0.5, kit=kit),
            mos("MRP1", "p", "run1", "dis", "vout", "vout", GATE_WP_UM, 0.5, kit=kit),
            mos("MRP2", "p", "run", "nrdy", "run1", "vout", GATE_WP_UM, 0.5, kit=kit),
            mos("MRN1", "n", "run", "dis", "gnd", "gnd", GATE_WN_UM, 0.5, kit=kit),
            mos("MRN2", "n", "run", "nrdy", "gnd", "gnd", GATE_WN_UM, 0.5, kit=kit),
            mos("MHA", "p", "gpa", "run", "vout", "vout", HOLD_W_UM, 0.5, kit=kit),
            mos("MHB", "p", "gpb", "run", "vout", "vout", HOLD_W_UM, 0.5, kit=kit),

            # DIS KEEPER
            # A half latch: low from 0 V on, and off once dis is driven high, so the data phase draws nothing.
            mos("MK", "n", "dis", "disb", "gnd", "gnd", 0.42, KEEPER_L_UM, kit=kit),

            # BIAS READY
            # det falls once the replicas on nbias outrun the pull-up; rdy then turns the pull-up off, so
            # it latches until dis rises and draws no current while the rectifier runs.
            *(mos(f"MQ{index}", "n", "det", "nbias", "gnd", "gnd", REFERENCE_W_UM, REFERENCE_L_UM, kit=kit)
              for index in range(1, READY_UNITS + 1)),
            mos("MQP", "p", "det", "rdy", "vcf", "vcf", 0.42, READY_PULL_UP_L_UM, kit=kit),
            mos("MQS", "p", "det", "disb", "vcf", "vcf", 0.42, 0.5, kit=kit),
            mos("MI1p", "p", "rdy", "det", "vcf", "vcf", 0.42, 0.5, kit=kit),
            mos("MI1n", "n", "rdy", "det", "gnd", "gnd", 0.42, 0.5, kit=kit),
            mos("MI2p", "p", "nrdy", "rdy", "vcf", "vcf", 0.42, 0.5, kit=kit),
            mos("MI2n", "n", "nrdy", "rdy", "gnd", "gnd", 0.42, 0.5, kit=kit),

            # BIAS START
            # Charges nbias until the bias is ready, because the reference alone takes about 0.35 us to
            # bring it up while the storage falls by 0.1 V/us.
            mos("MSA", "p", "start", "dis", "vcf", "vcf", 0.42, 0.5, kit=kit),
            mos("MSB", "p", "nbias", "rdy", "start", "vcf", 0.42, START_L_UM, kit=kit),

            # VCTL FILTER
            *resistor("RF", "vctl", "vcf", "gnd", FILTER_WIDTH_UM, FILTER_LENGTH_UM, kit=kit),
            *(mim(f"CF{index}", "vcf", "gnd", MIM_UNIT_UM, MIM_UNIT_UM, kit=kit)
              for index in range(1, FILTER_UNITS + 1)),

            # DECOUPLING
            *(mim(f"CD{index}", "vout", "gnd", MIM_UNIT_UM, MIM_UNIT_UM, kit=kit)
              for index in range(1, DECAP_UNITS + 1)),
        ]
        return devices
