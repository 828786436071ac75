import os
from dataclasses import dataclass, field
from pathlib import Path

SUPPORTED = ("sky130A",)


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    kind: str
    model: str
    generator: str
    symbol: str
    diffusion: str
    diffusion_contact: str
    gate_pad_offset: int      # nm from the diffusion edge to the poly contact pad
    well: str | None


@dataclass(frozen=True)
class Tap:
    kind: str
    diffusion: str
    contact: str
    well: str | None


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    devices: dict = field(repr=False)
    taps: dict = field(repr=False)

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def xschemrc(self):
        return self.root / "libs.tech" / "xschem" / "xschemrc"

    @property
    def xschem_symbols(self):
        return self.root / "libs.tech" / "xschem"

    @property
    def spice_library(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def mos(self, kind):
        if kind not in self.devices:
            raise KitError(f"unknown device type {kind!r}: use 'n' or 'p'")
        return self.devices[kind]


# RULES (nm) used by the generators
MIN_W = 420
MIN_L = 500
DRAW_STEP = 10                 # W and L on this step keep every half-size on the 5 nm grid
FINGER_EXTRA = 290             # finger pitch is L plus this
SD_METAL_HALF = 115            # half width of the generator's source/drain metal1 stripe
GATE_PAD_HEIGHT = 230
GATE_PAD_INSET = 20            # pad is this much narrower than L on each side
VIA1 = 260                     # smallest via1 tile, metal1 and metal2 included
STRIPE = 500                   # metal1, via1 and metal2 over each source and drain, for low strap resistance
METAL_SPACE = 140
METAL1_MIN = 140
CONTACT = 170                  # licon and mcon cut, and li width over them
TAP_DIFF_SPACE = 380           # tap to 5 V diffusion
NWELL_TAP_ENCLOSURE = 330
NWELL_PTAP_SPACE = 430
NTAP_PTAP_SPACE = 760          # 5 V n-tap in n-well to p-tap

# DEVICE LINE
# The 5 V models fit their drain and source resistance at nrd = nrs = 0.14 / W, the default that an
# extracted device gets. The kit's xschem symbol writes 0.29 / W, twice that, so our schematics set it.
SERIES_SQUARES = "'0.14 / W'"        # quoted for the netlist

# CELL MARKS read by the guard-ring check
SWITCH_PREFIX = "sw_"
COMPARATOR_PREFIX = "cmp_"


def marked(cell):
    """'power switch', 'comparator' or None, from the cell name."""
    if cell.startswith(SWITCH_PREFIX):
        return "power switch"
    if cell.startswith(COMPARATOR_PREFIX):
        return "comparator"
    return None


def _sky130A(root):
    devices = {
        "n": Mos("n", "sky130_fd_pr__nfet_g5v0d10v5", "sky130::sky130_fd_pr__nfet_g5v0d10v5",
                 "sky130_fd_pr/nfet_g5v0d10v5.sym", "mvndiff", "mvndiffc", 160, None),
        "p": Mos("p", "sky130_fd_pr__pfet_g5v0d10v5", "sky130::sky130_fd_pr__pfet_g5v0d10v5",
                 "sky130_fd_pr/pfet_g5v0d10v5.sym", "mvpdiff", "mvpdiffc", 205, "nwell"),
    }
    taps = {
        "substrate": Tap("substrate", "mvpsubdiff", "mvpsubdiffcont", None),
        "nwell": Tap("nwell", "mvnsubdiff", "mvnsubdiffcont", "nwell"),
    }
    return Kit("sky130A", root, devices, taps)


def load(name="sky130A", pdk_root=None):
    if name not in SUPPORTED:
        raise KitError(f"unknown kit {name!r}: Irilay draws for {', '.join(SUPPORTED)} only")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    root = Path(base) / name
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {name} not found under {base}")
    return _sky130A(root)


def spice_library(name="sky130A", pdk_root=None):
    """The kit's combined model library, refused when the kit or the file is missing."""
    library = load(name, pdk_root).spice_library
    if not library.is_file():
        raise KitError(f"kit model library {library} is missing")
    return library
