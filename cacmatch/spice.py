import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .kit import KitError, kit_path


class SpiceError(Exception):
    pass


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)

UNIT_DECK = """cap_cmim unit at 1 MHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {corner}
vdrive a 0 dc 0 ac 1
xunit a 0 cap_cmim w={w}u l={l}u
.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let unit_c = -imag(i(vdrive)) / (2 * pi * 1e6)
print unit_c
.endc
.end
"""

# the kit's compact models that a deck with kit transistors needs
OSDI = ["psp103.osdi"]


def printed(text, names):
    """Values that ngspice printed as 'name = value'; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise SpiceError(f"ngspice printed {name} twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def spiceinit(transistors):
    lines = ["set num_threads=1"]
    if transistors:
        try:
            folder = kit_path("ihp-sg13g2") / "libs.tech" / "ngspice" / "osdi"
        except KitError as error:
            raise SpiceError(str(error)) from None
        for name in OSDI:
            if not (folder / name).is_file():
                raise SpiceError(f"compact model missing: {folder / name}")
            lines.append(f"osdi '{folder / name}'")
    return "\n".join(lines) + "\n"


def run(deck, folder, transistors=False):
    """One batch run on one thread, from its own folder; returns the log and the wall time."""
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a local .spiceinit keeps the user's own out; the kit's one would load every OSDI model
    (folder / ".spiceinit").write_text(spiceinit(transistors))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    result = subprocess.run([program, "-b", str(Path(deck).resolve())], cwd=folder, env=environment,
                            capture_output=True, text=True)
    wall = time.perf_counter() - start
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or " ".join(log.strip().splitlines()[-1:])
        raise SpiceError(f"ngspice failed on {deck} (exit {result.returncode}): {detail}")
    return log, wall


def version():
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    text = subprocess.run([program, "--version"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", text)
    if not match:
        raise SpiceError("ngspice --version printed no version")
    return match.group(1)


def unit_ac(folder, w_um, l_um, corner="cap_typ"):
    """Capacitance of one cap_cmim at a corner of the kit's cornerCAP.lib, from its current at 1 MHz."""
    deck = Path(folder) / "unit_ac.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(UNIT_DECK.format(corner=corner, w=f"{w_um:g}", l=f"{l_um:g}"))
    log, _ = run(deck, deck.parent)
    value = printed(log, ["unit_c"])["unit_c"]
    if value <= 0:
        raise SpiceError(f"ngspice gave a unit capacitance of {value} F")
    return value
