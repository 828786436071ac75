from .. import kit as kits
from ..primitives.base import count, dimension
from ..primitives.mim import MimArray
from ..primitives.resistor import Resistor
from ..primitives.switch import PowerSwitch
from ..primitives.transistor import Transistor
from ..xschem import Device, Pin


class Block:
    """A cell made of kit devices and of other blocks, written as xschem views; its layout is drawn from primitives.

    Subclasses set `name` and `ports` ((name, direction) pairs, in netlist order) and build their device
    list in the constructor, so that a bad parameter is refused before anything is written.
    """

    name = None
    ports = ()

    def __init__(self, kit="sky130A"):
        self.kit = kits.load(kit)
        self.kit_name = kit
        self._devices = None

    @property
    def generator(self):
        return type(self).__module__

    def pins(self):
        return [Pin(port, direction) for port, direction in self.ports]

    def port_names(self):
        return [port for port, _ in self.ports]

    def subblocks(self):
        """Blocks that this one instantiates, each once."""
        return []

    def devices(self):
        return list(self._devices)

    def layout(self):
        """Magic Tcl of the block, or None while it has no layout."""
        return None

    def __repr__(self):
        return f"<{type(self).__name__} {self.name}>"


# DEVICES, each checked by the primitive that will draw it

def mos(ref, kind, drain, gate, source, body, w, l, fingers=1, kit="sky130A"):
    unit = Transistor(kind, w, l, fingers, kit=kit).devices()[0]
    return Device(ref, unit.symbol, {"D": drain, "G": gate, "S": source, "B": body}, unit.params)


def switch(ref, kind, drain, gate, source, body, w, fingers, l, kit="sky130A"):
    """A power switch of `fingers` equal fingers, as the PowerSwitch primitive draws it."""
    total = dimension(f"{ref} W", w, kits.MIN_W)
    fingers = count(f"{ref} fingers", fingers)
    if total % fingers:
        raise ValueError(f"{ref}: W = {w} um does not split into {fingers} equal fingers")
    unit = PowerSwitch(kind, w, total // fingers / 1000, l, kit=kit).devices()[0]
    return Device(ref, unit.symbol, {"D": drain, "G": gate, "S": source, "B": body}, unit.params)


def mim(ref, top, bottom, w, l, kit="sky130A"):
    unit = MimArray(w, l, 1, 1, kit=kit).devices()[0]
    return Device(ref, unit.symbol, {"c0": top, "c1": bottom}, unit.params)


def resistor(ref, p, n, body, width, length, segments=1, kit="sky130A"):
    """Segments R<ref>_1 ... in series from p to n, as the Resistor primitive draws them."""
    drawn = Resistor(width, length, segments, kit=kit)
    inner = {f"j{index}": f"{ref.lower()}_{index}" for index in range(1, segments)}
    outer = {"p": p, "n": n, "b": body}
    devices = []
    for index, segment in enumerate(drawn.devices(), start=1):
        nets = {pin: outer.get(net) or inner[net] for pin, net in segment.nets.items()}
        name = ref if segments == 1 else f"{ref}_{index}"
        devices.append(Device(name, segment.symbol, nets, segment.params))
    return devices


def instance(ref, block, nets):
    """An instance of one of our own blocks, by its symbol; never with m=, so repeat the instance instead."""
    if not ref.upper().startswith("X"):
        raise ValueError(f"instance {ref!r} of {block.name} must be named X..., as ngspice reads a subcircuit")
    ports = block.port_names()
    if sorted(nets) != sorted(ports):
        raise ValueError(f"instance {ref} of {block.name} must join exactly the ports {' '.join(ports)}, "
                         f"not {' '.join(nets)}")
    return Device(ref, f"{block.name}.sym", {port: nets[port] for port in ports}, {})


PNP_MODELS = ("pnp_05v5_W0p68L0p68", "pnp_05v5_W3p40L3p40")   # the kit's vertical PNPs, emitter W by L


def pnp(ref, collector, base, emitter, model="pnp_05v5_W3p40L3p40", kit="sky130A"):
    """One unit of the kit's vertical PNP; a larger device is more instances, never m above 1."""
    kits.load(kit)
    if model not in PNP_MODELS:
        raise ValueError(f"{ref}: {model!r} is not one of the kit's vertical PNPs ({', '.join(PNP_MODELS)})")
    return Device(ref, "sky130_fd_pr/pnp_05v5.sym", {"collector": collector, "base": base, "emitter": emitter},
                  {"model": model, "m": "1"})
