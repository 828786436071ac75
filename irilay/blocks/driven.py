from .cell import Block, mim, mos

PORTS = (("rail", "in"), ("vout", "inout"), ("gp", "out"), ("vctl", "inout"), ("gnd", "inout"), ("nbias", "in"),
         ("vdrv", "inout"))
SUPPLY = "vdrv"
GROUND = "gnd"
GATE = "gp"


class DriverError(ValueError):
    pass


def _kind(device):
    symbol = device.symbol.rsplit("/", 1)[-1]
    if symbol.startswith("pfet"):
        return "p"
    if symbol.startswith("nfet"):
        return "n"
    return None


def driver_chain(devices, first, gate=GATE, supply=SUPPLY, ground=GROUND):
    """The stages of the inverter chain from `first` to `gate`, as lists of device refs; DriverError otherwise.

    Each stage is every MOS whose gate is the stage's input: PMOS from `supply` (body `supply`) and NMOS
    from `ground`, all with one drain, the next stage's input. Only the chain's PMOS may touch `supply`,
    and the nets inside the chain are driven by no other device. Gates elsewhere may sense them.
    """
    devices = list(devices)
    if first in (supply, ground, gate):
        raise DriverError(f"the driver's input net may not be {first}")
    stages, net, seen = [], first, set()
    while net != gate:
        if net in seen:
            raise DriverError(f"the driver chain from {first} runs in a loop through {net}")
        seen.add(net)
        pulls_up = [device for device in devices if device.nets.get("G") == net and _kind(device) == "p"
                    and device.nets.get("S") == supply]
        outputs = {device.nets["D"] for device in pulls_up}
        if len(outputs) > 1:
            raise DriverError(f"the driver stage on {net} drives more than one net ({', '.join(sorted(outputs))})")
        # an NMOS from ground on the same gate and drain pulls the stage down; others only sense the net
        pulls_down = [device for device in devices if device.nets.get("G") == net and _kind(device) == "n"
                      and device.nets.get("S") == ground and device.nets.get("D") in outputs]
        if not pulls_up or not pulls_down:
            raise DriverError(f"the driver chain from {first} stops at {net}: it needs a PMOS from {supply} and an "
                              f"NMOS from {ground} with their gates on it and one drain")
        stage = pulls_up + pulls_down
        for device in stage:
            wanted = (supply, supply) if _kind(device) == "p" else (ground, ground)
            if (device.nets["S"], device.nets["B"]) != wanted:
                raise DriverError(f"{device.ref} in the driver stage on {net} must have source and body on "
                                  f"{wanted[0]}, not {device.nets['S']} and {device.nets['B']}")
        stages.append([device.ref for device in stage])
        net = outputs.pop()
    return stages


def check_driver(devices, first, gate=GATE, supply=SUPPLY, ground=GROUND):
    """Refuse any device on `supply` outside the chain from `first` to `gate`, or one driving a net inside it.

    The control-current rows leave out only the driver, whose current is switching loss, so no other
    stage may move onto its supply.
    """
    devices = list(devices)
    stages = driver_chain(devices, first, gate, supply, ground)
    chain = {ref for stage in stages for ref in stage}
    inner = {device.nets["D"] for device in devices if device.ref in chain}
    for device in devices:
        if device.ref in chain:
            continue
        nets = dict(device.nets)
        gate_net = nets.pop("G", None)
        if supply in nets.values() or gate_net == supply:
            raise DriverError(f"{device.ref} is on {supply}, which feeds only the driver chain from {first} to "
                              f"{gate}")
        driven = inner & set(nets.values())
        if driven:
            raise DriverError(f"{device.ref} joins the driver's net {', '.join(sorted(driven))} other than by its "
                              f"gate")
    return stages


class DrivenComparator(Block):
    """A high-side comparator with the first comparator's ports and a driver supply vdrv.

    Subclasses set `name`, `DEVICES` (entries as in the first comparator's table: ("p" or "n", name, drain,
    gate, source, body, W, L[, fingers]), ("u", name, drain) for a bias unit on nbias, ("c", name, top, W, L)
    for a MIM capacitor to gnd) and `DRIVER_INPUT`, the comparator's output net that the chain starts from.
    """

    ports = PORTS
    DEVICES = ()
    DRIVER_INPUT = None
    BIAS_UNIT_W_UM = 4.2
    BIAS_UNIT_L_UM = 2.0

    def __init__(self, bias_unit_w=None, kit="sky130A"):
        super().__init__(kit)
        self.bias_unit_w = self.BIAS_UNIT_W_UM if bias_unit_w is None else bias_unit_w
        self._devices = [self.device(entry) for entry in self.DEVICES]
        names = [device.ref for device in self._devices]
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise DriverError(f"{self.name}: device names used twice: {', '.join(doubled)}")
        if self.DRIVER_INPUT is None:
            raise DriverError(f"{self.name} names no driver input net")
        self.driver_stages = check_driver(self._devices, self.DRIVER_INPUT)

    def device(self, entry):
        kind, ref = entry[:2]
        if kind == "u":
            return mos(ref, "n", entry[2], "nbias", "gnd", "gnd", self.bias_unit_w, self.BIAS_UNIT_L_UM,
                       kit=self.kit_name)
        if kind == "c":
            _, _, top, w, l = entry
            return mim(ref, top, "gnd", w, l, kit=self.kit_name)
        if kind not in ("p", "n"):
            raise DriverError(f"{self.name}: {ref} is of unknown kind {kind!r}")
        drain, gate, source, body, w, l = entry[2:8]
        fingers = entry[8] if len(entry) > 8 else 1
        return mos(ref, kind, drain, gate, source, body, w, l, fingers, kit=self.kit_name)

    def layout(self):
        return None
