import os
import shutil
import subprocess
from pathlib import Path

from .. import kit as kits

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}   # name: (kit section, temp C)
# The block's port is named gnd, which ngspice otherwise joins to node 0.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset no_auto_gnd\n"
FAILURES = ("Timestep too small", "simulation(s) aborted", "Error:")


def run_deck(folder, corner, files, deck, error):
    """Run one ngspice deck in a fresh run folder at a locked corner; its printed output, or `error` raised.

    `files` maps file names to their text; `deck` is the one of them that ngspice runs.
    """
    if corner not in CORNERS:
        raise error(f"unknown corner {corner!r}")
    if deck not in files:
        raise error(f"the deck {deck} is not among the run's files")
    try:
        library = kits.spice_library()
    except kits.KitError as failure:
        raise error(str(failure)) from None
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    section, temp = CORNERS[corner]

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(f'.lib "{library}" {section}\n.temp {temp}\n')
    for name, text in files.items():
        (folder / name).write_text(text)

    # HOME points at the run folder so that no user .spiceinit is read
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = [marker for marker in FAILURES if marker in log]
    if result.returncode or failed:
        raise error(f"ngspice failed ({', '.join(failed) or f'exit {result.returncode}'}), see {folder}/run.log")
    return result.stdout
