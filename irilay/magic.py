import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .geometry import Rect, um

TIMEOUT_S = 600


class MagicError(RuntimeError):
    pass


def _box(rect):
    return f"box values {um(rect.x1)}um {um(rect.y1)}um {um(rect.x2)}um {um(rect.y2)}um"


class Layout:
    """Magic Tcl for one cell: generator devices, instances of other cells, paint and port labels.

    `extent` is the bounding box of all that was painted and of the instances placed, in nm; the generator
    devices are left out, since Magic draws them, so a cell must enclose them in paint (rings do). `pins` maps
    a port to the rectangle on which it is labelled, so that a cell above can reach it.
    """

    def __init__(self, cell, kit, flat=False):
        self.cell = cell
        self.kit = kit
        self.flat = flat
        self.lines = []
        self.port_lines = []
        self.instances = []
        self.ports = []
        self.pins = {}
        self.subcells = []
        self.extent = None

    def _grow_extent(self, rect):
        self.extent = rect if self.extent is None else self.extent.union(rect)

    def device(self, name, generator, x, y, **parameters):
        options = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.lines += [
            f"set gen [magic::gencell_makecell {generator} {options}]",
            "box values 0 0 0 0",
            f"getcell $gen child 0 0 parent {um(x)}um {um(y)}um",
            f"identify {name}",
            "select clear",
        ]
        self.instances.append(name)

    def place(self, name, cell, x, y):
        """An instance of another drawn cell with its origin at (x, y) nm; the cell is drawn first in the
        same Magic run. Returns the instance's extent."""
        if cell.extent is None:
            raise ValueError(f"{cell.cell} has nothing painted, so it cannot be placed in {self.cell}")
        if name in self.instances:
            raise ValueError(f"instance {name} placed twice in {self.cell}")
        if all(known is not cell for known in self.subcells):
            if any(known.cell == cell.cell for known in self.subcells):
                raise ValueError(f"two different cells are both named {cell.cell} in {self.cell}")
            self.subcells.append(cell)
        self.lines += [
            "box values 0 0 0 0",
            f"getcell {cell.cell} child 0 0 parent {um(x)}um {um(y)}um",
            f"identify {name}",
            "select clear",
        ]
        self.instances.append(name)
        placed = cell.extent.shift(x, y)
        self._grow_extent(placed)
        return placed

    def paint(self, layer, rect):
        self.lines += [_box(rect), f"paint {layer}"]
        self._grow_extent(rect)

    def paint_all(self, layer, rects):
        for rect in rects:
            self.paint(layer, rect)

    def port(self, name, layer, rect):
        if name in self.ports:
            raise ValueError(f"port {name} labelled twice in {self.cell}")
        self.ports.append(name)
        index = len(self.ports)
        self.pins[name] = rect
        self.port_lines += [
            _box(rect),
            f"label {name} FreeSans 0.1um 0 0 0 c {layer}",
            f"port make {index}",
        ]

    def label(self, name, layer, rect):
        """A net's name on metal, which is no port, so that benches can probe the net after extraction."""
        if name in self.ports:
            raise ValueError(f"{name} is a port of {self.cell}, so it is labelled as one")
        self.port_lines += [_box(rect), f"label {name} FreeSans 0.1um 0 0 0 c {layer}"]

    def cells(self):
        """This cell's subcells, each once and before the cells that place it, then this cell."""
        found = []
        for sub in self.subcells:
            for inner in sub.cells():
                if all(known is not inner for known in found):
                    if any(known.cell == inner.cell for known in found):
                        raise ValueError(f"two different cells are both named {inner.cell} under {self.cell}")
                    found.append(inner)
        found.append(self)
        return found

    def commands(self, labels=True):
        """Magic commands that draw this cell alone and, with `labels`, label its ports; a flat cell is drawn
        under another name and flattened into its own first, so that Magic writes its thick-oxide layer over
        the whole cell rather than device by device."""
        body = "\n".join("    " + line for line in self.lines)
        ports = "\n".join("    " + line for line in self.port_lines) if labels else ""
        if self.flat:
            if self.subcells:
                raise ValueError(f"{self.cell} is flat, so it cannot hold instances of other cells")
            body = f"    load {self.cell}_drawn -silent\n{body}\n    select clear\n    flatten {self.cell}\n" \
                   f"    load {self.cell} -silent"
        else:
            body = f"    load {self.cell} -silent\n{body}"
        return f"{body}\n{ports}\n    select clear"

    def script(self):
        """Draw every subcell, then this cell, and write this cell's hierarchy to GDS."""
        # A subcell is written without its labels: flattened, they would name the top cell's nets, and one
        # cell's port (a comparator's rail) joins a different net at each instance.
        drawn = "\n".join(cell.commands(labels=cell is self) for cell in self.cells())
        return f"""drc off
if {{[catch {{
{drawn}
    load {self.cell} -silent
    writeall force
    gds write {self.cell}.gds
}} err]}} {{
    puts "IRILAY-FAILED: $err"
    quit -noprompt
}}
puts "IRILAY-DONE"
quit -noprompt
"""


def run(layout, out_dir, work_root):
    """Run Magic on `layout` in a run folder of its own, then move the GDS and .mag views into out_dir."""
    out_dir = Path(out_dir)
    work_root = Path(work_root)
    work_root.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"{layout.cell}.", dir=work_root))
    script = run_dir / "build.tcl"
    script.write_text(layout.script())
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(layout.kit.magicrc), script.name]
    environment = dict(os.environ, HOME=os.environ.get("HOME") or str(run_dir))
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                                timeout=TIMEOUT_S, stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError as error:
        raise MagicError(f"magic is not installed: {error}") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish {layout.cell} within {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (run_dir / "magic.log").write_text(log)
    gds = run_dir / f"{layout.cell}.gds"
    failed = [line for line in log.splitlines() if line.startswith("IRILAY-FAILED")]
    if result.returncode != 0 or failed or "IRILAY-DONE" not in log or not gds.is_file():
        tail = "\n".join((failed or log.splitlines())[-15:])
        raise MagicError(f"magic failed on {layout.cell} (run folder {run_dir}):\n{tail}")
    out_dir.mkdir(parents=True, exist_ok=True)
    mag_dir = out_dir / "mag" / layout.cell
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    mag_dir.mkdir(parents=True)
    for mag in run_dir.glob("*.mag"):
        shutil.copy2(mag, mag_dir / mag.name)
    target = out_dir / f"{layout.cell}.gds"
    os.replace(gds, target)
    return target
