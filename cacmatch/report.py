import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import gdstk
import numpy as np

from . import extracted, model, spice
from . import plan as plans
from .kit import KitError, kit_path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "array_step.sp"

# densities quoted for cmim_core in the architecture, kept apart from the kit files on purpose
HAND_AREA = 1.5e-15        # F/um^2
HAND_PERIMETER = 40e-18    # F/um

MAGIC_SCRIPT = """crashbackups stop
drc off
if {{[catch {{
    gds read "{gds}"
    load "{cell}"
    select top cell
    expand
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o "{out}"
}} problem]}} {{
    puts "extraction failed: $problem"
}} else {{
    puts "extraction done"
}}
quit -noprompt
"""



class ReportError(Exception):
    pass


def hand_unit(w_um, l_um):
    return HAND_AREA * w_um * l_um + HAND_PERIMETER * 2 * (w_um + l_um)


def included(deck):
    """The netlist that a deck includes, resolved as ngspice does, beside the deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise ReportError(f"deck {deck} does not exist")
    paths = re.findall(r"^\.include\s+(\S+)", deck.read_text(), re.I | re.M)
    if len(paths) != 1:
        raise ReportError(f"deck {deck} must include exactly one netlist, found {len(paths)}")
    return (deck.parent / paths[0].strip("\"'")).resolve()


def step(deck, folder):
    log, wall = spice.run(deck, folder)
    values = spice.printed(log, ["step", "bottom", "drift", "topn_end"])
    if values["bottom"] <= 0 or values["step"] <= 0:
        raise ReportError(f"the step run gave no positive step ({values})")
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not match:
        raise ReportError("ngspice printed no analysis time")
    values["analysis"] = float(match.group(1))
    values["wall"] = wall
    values["weight"] = values["step"] / values["bottom"]
    return values


def flat_copy(gds, cell, kit, out, name, strip_lead=False):
    """A flat copy of the layout; strip_lead drops TopVia2 and TopMetal2 and labels the top nets on TopMetal1."""
    gds = Path(gds)
    if not gds.is_file():
        raise ReportError(f"layout {gds} does not exist")
    library = gdstk.read_gds(str(gds))
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise ReportError(f"layout {gds} has no cell {cell}")
    flat = found[0].copy(name, deep_copy=True).flatten()

    if strip_lead:
        via = kit.layer("topvia2")
        lead = {kit.layer("topmetal2"), kit.layer("topmetal2", "pin")}
        lead_text = kit.layer("topmetal2", "text")
        number, texttype = kit.layer("topmetal1", "text")
        pins = [label for label in flat.labels if (label.layer, label.texttype) == lead_text]
        vias = [p for p in flat.polygons if (p.layer, p.datatype) == via]
        if not pins:
            raise ReportError(f"layout {gds} has no TopMetal2 label for a top plate")
        if len(vias) != len(pins):
            raise ReportError(f"layout {gds} has {len(vias)} TopVia2 cuts for {len(pins)} top-plate labels")
        centres = [np.mean(p.points, axis=0) for p in vias]
        for pin in pins:
            nearest = min(centres, key=lambda c: math.dist(c, pin.origin))
            flat.add(gdstk.Label(pin.text, tuple(nearest), layer=number, texttype=texttype))
        flat.remove(*pins, *vias, *[p for p in flat.polygons if (p.layer, p.datatype) in lead])

    copy = gdstk.Library(unit=library.unit, precision=library.precision)
    copy.add(flat)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    copy.write_gds(str(out))
    return out


def same_extraction(reference, own, tolerance=1e-3):
    """Faults where a netlist and an extraction of the current layout disagree."""
    faults = []
    for letter, side in reference.items():
        other = own[letter]
        for bit, mine in zip([*side.bits, side.termination], [*other.bits, other.termination]):
            if bit.units != mine.units:
                faults.append(f"{bit.net} has {bit.units} units against {mine.units}")
            elif abs(bit.total - mine.total) > tolerance * mine.total:
                faults.append(f"{bit.net} has {femto(bit.total)} fF against {femto(mine.total)} fF")
        if abs(side.top_wiring - other.top_wiring) > tolerance * other.top_wiring:
            faults.append(f"{side.top} wiring {femto(side.top_wiring)} fF against {femto(other.top_wiring)} fF")
    return faults


def magic(gds, cell, folder):
    program = shutil.which("magic")
    if program is None:
        raise ReportError("magic is not on PATH")
    try:
        rc = kit_path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    except KitError as error:
        raise ReportError(str(error)) from None
    folder = Path(folder)
    out = folder / f"{cell}.spice"
    if out.exists():
        out.unlink()
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell, out=out.resolve()))
    result = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if "extraction done" not in result.stdout or not out.is_file():
        raise ReportError(f"Magic did not extract {gds}; see {folder / 'magic.log'}")
    return out


def femto(farad, digits=3):
    return f"{farad * 1e15:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def differential(sides):
    """Mean of the two sides' weights, each side normalised to its own array total."""
    normalised = [np.array(side.weights()) / side.array_total for side in sides.values()]
    return np.mean(normalised, axis=0)


def linearity_row(name, weights):
    dnl, inl = model.linearity(weights)
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return [name, f"{dnl[worst_dnl]:+.3f}", worst_dnl + 1, f"{inl[worst_inl]:+.3f}", worst_inl + 1]


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def gather(plan_path, build):
    plan = plans.load(plan_path)
    if not plan.differential:
        raise ReportError(f"plan {plan_path} is single-ended; {DECK.name} drives both sides")
    unit = extracted.unit_model(plan.kit.name)
    netlist_path = included(DECK)
    if not re.search(rf"^[x+].*\s{re.escape(plan.cell)}\s*$", DECK.read_text(), re.I | re.M):
        raise ReportError(f"{DECK} does not instantiate {plan.cell}")
    netlist = extracted.read_netlist(netlist_path, plan.cell)
    sides = extracted.read(netlist_path, plan.cell, plan.bits, model=unit)
    work = Path(build) / "report"

    # the straps figure is only sound against an extraction of the same layout
    layout = Path(build) / f"{plan.cell}.gds"
    full_gds = flat_copy(layout, plan.cell, plan.kit, work / "full" / "full.gds", "full")
    full = extracted.read(magic(full_gds, "full", full_gds.parent), "full", plan.bits, model=unit)
    faults = same_extraction(sides, full)
    if faults:
        raise ReportError(f"{netlist_path} does not match {layout} ({'; '.join(faults[:3])}); "
                          f"run make extract again")
    strap_gds = flat_copy(layout, plan.cell, plan.kit, work / "straps" / "straps.gds", "straps", True)
    start = time.perf_counter()
    straps = extracted.read(magic(strap_gds, "straps", strap_gds.parent), "straps", plan.bits, model=unit)
    magic_time = time.perf_counter() - start

    return dict(plan=plan, unit=unit, netlist=netlist, sides=sides, work=work, layout=layout,
                straps=straps, strap_gds=strap_gds, magic_time=magic_time,
                measured_unit=spice.unit_ac(work / "unit", plan.unit_w, plan.unit_l),
                run=step(DECK, work / "array_step"), version=spice.version())


def render(data):
    plan, unit, netlist, sides, run = data["plan"], data["unit"], data["netlist"], data["sides"], data["run"]
    work = data["work"]
    bits = plan.bits
    w, l = plan.unit_w, plan.unit_l
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = " with uncommitted changes in the tree" if git("status", "--porcelain") else ""
    today = datetime.now(timezone.utc).date().isoformat()
    active = sum(sum(b.units for b in s.bits) + s.termination.units for s in sides.values())
    dummies = sum(1 for u in netlist.units if u.top == u.bottom == "VSS")
    others = len(netlist.units) - active - dummies
    p = sides["P"]

    out = [f"# {plan.cell} extracted capacitances\n",
           f"This file is generated by `python -m cacmatch.report` and must not be edited by hand. "
           f"It was made on {today} at commit {commit}{dirty}.\n"]
    out.append(f"`{plan.cell}` holds the two capacitor arrays of `{plan.name}` (plan `{shown(plan.source)}`). "
               f"Each side has {2 ** bits} active `cap_cmim` units of {w:g} µm by {l:g} µm at "
               f"{plan.pitch:g} µm pitch inside {plan.dummy_rings} dummy rings, bit k with 2^k units and "
               f"one termination unit. The netlist `{shown(netlist.path)}` is the C-only Magic extraction "
               f"of `{shown(data['layout'])}` that `make extract` writes. It holds {active} active units, "
               f"{dummies} dummies with both plates on VSS"
               + (f", {others} other `cap_cmim` devices" if others else "")
               + f" and {len(netlist.capacitors)} coupling capacitors. Unit capacitances are taken from "
               f"`cmim_core` in the kit's `capacitors_mod.lib` at the `{unit.corner}` corner of "
               f"`cornerCAP.lib` (CJ = {unit.cj:.4g} F/µm², CJSW = {unit.cjsw:.4g} F/µm).\n")

    out.append("## Unit capacitance\n")
    out.append(f"The AC figure is the current into one unit driven at 1 MHz "
               f"(`ngspice -b {shown(work / 'unit' / 'unit_ac.sp')}`).\n")
    out.append(table(["source", "unit (fF)"], [
        [f"hand calculation, {HAND_AREA * 1e15:g} fF/µm² × {w * l:g} µm² + "
         f"{HAND_PERIMETER * 1e18:g} aF/µm × {2 * (w + l):g} µm", femto(hand_unit(w, l))],
        ["extracted w and l with the kit's CJ and CJSW", femto(p.bits[0].unit_capacitance)],
        ["ngspice AC on one `cap_cmim` at `cap_typ`", femto(data["measured_unit"])],
    ]) + "\n")

    out.append("## Top-plate capacitance\n")
    out.append("The top-plate capacitance of a side is every unit on its top net plus every extracted "
               "capacitor from that net. Wiring that couples to a bottom plate adds to that bit's weight, "
               "and wiring to VSS or the substrate only attenuates the top-plate step.\n")
    rows = []
    columns = list(sides.values())
    for name, figure in [
        ("units", lambda s, t: s.top_units),
        ("wiring to bottom plates", lambda s, t: sum(b.coupling for b in s.bits) + s.termination.coupling),
        ("wiring to VSS and substrate", lambda s, t: s.top_wiring - sum(b.coupling for b in s.bits)
         - s.termination.coupling),
        ("all wiring", lambda s, t: s.top_wiring),
        ("total", lambda s, t: s.top_total),
        ("TopMetal1 alone, second extraction", lambda s, t: t.top_wiring),
        ("TopVia2 and TopMetal2 (difference)", lambda s, t: s.top_wiring - t.top_wiring),
    ]:
        rows.append([name] + [femto(figure(s, data["straps"][s.letter]), 1) for s in columns])
    out.append(table(["quantity"] + [f"{s.top} (fF)" for s in columns], rows) + "\n")
    rc = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    out.append(f"The TopMetal1 figure comes from a second C-only Magic extraction written by the project "
               f"(`magic -dnull -noconsole -rcfile {rc} {shown(data['strap_gds'].parent / 'extract.tcl')}`, "
               f"{data['magic_time']:.1f} s) of a flat copy of the layout without TopVia2 and TopMetal2, "
               f"with the top-plate labels moved onto TopMetal1 (`{shown(data['strap_gds'])}`). It covers "
               f"the whole top-plate TopMetal1 of a side, which is the {plan.rows} straps, the two spines "
               f"and the TopVia2 landing pad, and which also covers the units' own TopMetal1. The MIM and "
               f"Metal5 plates stay in place, so the straps are shielded as in the full extraction. The "
               f"straps and spines are not separated. The same commands on the unchanged layout reproduce "
               f"the netlist above within 0.1 % before this figure is taken.\n")

    out.append("## Bit capacitances\n")
    out.append(f"A bit's capacitance is its units plus the extracted coupling between its bottom-plate net "
               f"and the top plate of its side. Its error is taken against 2^k LSB (1 LSB for the "
               f"termination), where the LSB is the sum of all bit and termination capacitances of the side "
               f"divided by {2 ** bits}. The LSB is {femto(p.lsb)} fF on side P and "
               f"{femto(sides['N'].lsb)} fF on side N.\n")
    header = ["bit", "units"]
    for side in columns:
        header += [f"coupling {side.letter} (fF)", f"C {side.letter} (fF)", f"error {side.letter} (LSB)"]
    rows = []
    for k in range(bits + 1):
        row = ["T" if k == bits else str(k), (p.termination if k == bits else p.bits[k]).units]
        for side in columns:
            bit = side.termination if k == bits else side.bits[k]
            error = (bit.total - side.lsb) / side.lsb if k == bits else side.errors()[k]
            row += [femto(bit.coupling, 4), femto(bit.total), f"{error:+.4f}"]
        rows.append(row)
    out.append(table(header, rows) + "\n")

    out.append("## Systematic linearity\n")
    out.append("These figures come from the bit capacitances alone, through the ideal-comparator SAR of "
               "`cacmatch/model.py` with an endpoint fit. DNL is given for the code whose width is worst and "
               "INL for the code whose lower transition is worst. The differential row uses the mean of the "
               "two sides' weights, each normalised to its own side. The nominal rows allow 0.25 LSB, and "
               "the design targets at most 0.1 LSB of systematic error.\n")
    linearity = [linearity_row(f"side {s.letter}", s.weights()) for s in columns]
    linearity.append(linearity_row("differential", differential(sides)))
    out.append(table(["array", "DNL (LSB)", "at code", "INL (LSB)", "at code"], linearity) + "\n")

    out.append("## Cross-checks\n")
    bit0 = p.bits[0]
    members = [u for u in netlist.units if {u.top, u.bottom} == {p.top, bit0.net}]
    couplings = [c for c in netlist.capacitors if {c[1], c[2]} == {p.top, bit0.net}]
    out.append(f"Bit 0 of side P, listed element by element from the netlist, gives the same sum as the "
               f"table above ({femto(bit0.total, 4)} fF).\n")
    rows = [[u.name, f"{u.top} {u.bottom}", f"cap_cmim w={u.w * 1e6:g}u l={u.l * 1e6:g}u",
             femto(unit.capacitance(u.w, u.l), 4)] for u in members]
    rows += [[n, f"{a} {b}", "capacitor", femto(c, 4)] for n, a, b, c in couplings]
    listed = sum(unit.capacitance(u.w, u.l) for u in members) + sum(c[3] for c in couplings)
    rows.append(["sum", "", "", femto(listed, 4)])
    out.append(table(["element", "nodes", "kind", "C (fF)"], rows) + "\n")

    msb = p.bits[-1]
    implied = run["weight"] * p.top_total
    out.append(f"One ngspice transient of the extracted arrays (`ngspice -b {shown(DECK)}`, run in "
               f"`{shown(work / 'array_step')}`) steps the bottom plate of bit {bits - 1} on side P from 0 to "
               f"{run['bottom']:g} V at 5 ns. Every other bottom plate and VSS are held at 0 V by ideal "
               f"voltage sources, and both top plates float from an initial condition of 0 V (`uic`). The "
               f"units are the kit's `cap_cmim` at `cap_typ`. The run uses `.options reltol=1e-4 "
               f"abstol=1e-12 vntol=1e-6`, a maximum step of 1 ns and one thread, on ngspice {data['version']}. "
               f"The bit's capacitance follows from the step as step / {run['bottom']:g} V × C(TOPP).\n")
    out.append(table(["quantity", "value"], [
        ["wall time of the ngspice process", f"{run['wall']:.2f} s"],
        ["analysis time reported by ngspice", f"{run['analysis']:.3f} s"],
        ["step of v(TOPP) from 0 to 30 ns", f"{run['step'] * 1e3:.4f} mV"],
        [f"step from the netlist sums, {run['bottom']:g} V × C{bits - 1} / C(TOPP)",
         f"{run['bottom'] * msb.total / p.top_total * 1e3:.4f} mV"],
        [f"C{bits - 1} from the step", f"{femto(implied)} fF"],
        [f"C{bits - 1} from the netlist sums", f"{femto(msb.total)} fF"],
        ["difference", f"{(implied - msb.total) / p.lsb:+.4f} LSB"],
        ["drift of v(TOPP) from 20 ns to 30 ns", f"{run['drift'] * 1e6:+.2f} µV"],
        ["v(TOPN) at 30 ns", f"{run['topn_end']:.1e} V"],
    ]) + "\n")
    out.append(f"Against the 30 s budget per Monte Carlo sample, the extracted arrays alone take "
               f"{run['wall']:.2f} s, so the time of a linearity sample will be set by its switches and its "
               f"number of switching steps, which this run does not include.\n")

    out.append("## Not run\n")
    out.append(f"Only the typical capacitor corner was used, with no mismatch. The extracted netlist holds "
               f"no switches, so the transient above times the arrays alone and is not a sample of the "
               f"linearity bench, which does not exist yet. No Monte Carlo, noise, settling, SFDR or energy "
               f"figure was computed. DNL and INL come from summed capacitances, and only bit {bits - 1} of "
               f"side P was measured by simulation.\n")
    return "\n".join(out)


def write(arguments):
    data = gather(arguments.plan, arguments.build)
    target = Path(arguments.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render(data))
    print(f"wrote {target}")
    p = data["sides"]["P"]
    print(f"unit {femto(p.bits[0].unit_capacitance)} fF, TOPP {femto(p.top_total, 1)} fF, "
          f"TopMetal1 {femto(data['straps']['P'].top_wiring, 1)} fF")
    for name, weights in [("side P", p.weights()), ("side N", data["sides"]["N"].weights()),
                          ("differential", differential(data["sides"]))]:
        row = linearity_row(name, weights)
        print(f"{name}: DNL {row[1]} LSB at code {row[2]}, INL {row[3]} LSB at code {row[4]}")
    run = data["run"]
    print(f"array step {run['wall']:.2f} s wall, {run['analysis']:.3f} s analysis")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cacmatch.report",
                                     description="write the extracted-capacitance report of the arrays")
    parser.add_argument("--plan", default=str(ROOT / "designs" / "cdac10.yaml"))
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "cdac10_array.md"))
    arguments = parser.parse_args(argv)
    try:
        return write(arguments)
    except (ReportError, spice.SpiceError, extracted.ExtractedError, model.ModelError, plans.PlanError, KitError) as error:
        print(f"cacmatch report: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
