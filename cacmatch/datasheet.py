import argparse
import io
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import benches, model, post, spice, stress
from . import benches as decks
from . import booster_circuit as booster
from . import plan as plans
from .extracted import ExtractedError, logical_lines, value as spice_value
from .kit import KitError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("linearity", "noise", "settling")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")

# report.json holds the full float that signoff computed from the same post.log values,
# while post.log itself keeps seven digits
SAME_FIGURE = 1e-9
SAME_PRINTED = 1e-6

ROLES = (
    ("UP", "up_w_um", "pmos"),
    ("DN", "down_w_um", "nmos"),
    ("INN", "input_nmos_w_um", "nmos"),
    ("INP", "input_pmos_w_um", "pmos"),
)
DEVICE = re.compile(r"XM(UP|DN|INN|INP)([PN])(\d+|T)|XMTOP([PN])", re.I)
MICRONS = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?u", re.I)
PLACEMENT = {"2d": "a two-dimensional common-centroid pattern", "1d": "the row-wise ABBA pattern"}

LETTERS = {True: ("P", "N"), False: ("P",)}
SFDR_FIGURES = ("sfdr_db", "signal_dbfs", "hd2_dbc", "hd3_dbc", "stress_max_v", "vdd_energy_pj")
# the largest of each voltage and its device, printed by post sfdr --stress as 'name = number in device'
STRESS_FIGURES = tuple(f"stress_{quantity}_v" for quantity in stress.QUANTITIES)
# and the largest reverse and forward voltage of any well junction and the junction, in the same form
JUNCTION_FIGURES = ("junction_reverse_v", "junction_forward_v")
ENERGY_FIGURES = ("energy_pj", "energy_least_pj", "energy_most_pj", "energy_units_pj", "energy_rest_pj")
NOISE_SWEEP = re.compile(r"^\s*noise\s+v\(qp(?:,\s*qn)?\)\s+\w+\s+dec\s+\d+\s+(\S+)\s+\$&(\w+)\s*$", re.I | re.M)
PLACES = {"ns": 2}

# the default --band of cacmatch.post settling, in LSB. The plot recomputes the settling time
# with it and compares that with post.log, so a changed default does not pass unseen.
SETTLING_BAND = 0.25
BEFORE_EDGE = 10e-9
AFTER_EDGE = 60e-9
CLIP_LSB = 2.0


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    about: str
    quantity: str
    limit: float
    unit: str
    corners: list
    samples: int = 0
    values: dict = field(default_factory=dict)
    mean: float = None
    sigma: float = None
    worst: float = None
    where: str = ""

    @property
    def met(self):
        return self.worst <= self.limit


@dataclass
class Switch:
    model: str
    width: float
    length: float
    fingers: int


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise DatasheetError(f"{what} {shown(path)} does not exist") from None
    except OSError as error:
        raise DatasheetError(f"cannot read {shown(path)}: {error.strerror}") from None


def conditions_of_use(name, folder=ROOT / "doc"):
    """The drive and the conversion time under which the device voltages and the other figures of a
    block hold, from doc/NAME_use.md, which the datasheet gives after its opening description. A
    datasheet with the SFDR testbench's device voltages is not written without them."""
    path = Path(folder) / f"{name}_use.md"
    text = read_text(path, "the conditions of use").strip()
    if not text:
        raise DatasheetError(f"the conditions of use {shown(path)} are empty")
    return text


def read_toml(path, what):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)} is not TOML ({error})") from None


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def commit():
    head = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain")
    if not head or changes is None:
        raise DatasheetError(f"git gives no commit for {ROOT}")
    return head + " with uncommitted changes" * bool(changes)


# report.json

def read_report(path):
    path = Path(path)
    text = read_text(path, "the sign-off report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)} is not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(report, dict) or not all(isinstance(report.get(key), dict) for key in ("figures", "checks")):
        raise DatasheetError(f"{shown(path)} has no figures and checks, so it is not a signoff report")
    if report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{shown(path)} has the verdict {report.get('verdict')!r}, not one of {', '.join(VERDICTS)}")
    for key in ("name", "version"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise DatasheetError(f"{shown(path)} has no {key}")
    report["path"] = path
    return report


def report_figure(report, name):
    if name not in report["figures"]:
        raise DatasheetError(f"{shown(report['path'])} has no figure {name}")
    value = report["figures"][name]
    if not number(value):
        raise DatasheetError(f"{shown(report['path'])} gives {name} as {value!r}, not a finite number")
    return float(value)


def report_items(report, check):
    result = report["checks"].get(check)
    if not isinstance(result, dict) or not isinstance(result.get("items"), list):
        raise DatasheetError(f"{shown(report['path'])} has no items of the {check} check")
    return result["items"]


def check_against_report(report, row):
    figure = report_figure(report, f"spec.{row.name}")
    if not math.isclose(figure, row.worst, rel_tol=SAME_FIGURE):
        raise DatasheetError(f"{shown(report['path'])} gives spec.{row.name} = {figure!r}, "
                             f"but the runs beside it give {row.worst!r}")
    items = [item for item in report_items(report, "spec") if isinstance(item, dict) and item.get("name") == row.name]
    if len(items) != 1:
        raise DatasheetError(f"{shown(report['path'])} has {len(items)} spec items named {row.name}, not one")
    if (items[0].get("status") == "pass") != row.met:
        raise DatasheetError(f"{shown(report['path'])} has {row.name} {items[0].get('status')!r}, "
                             f"but {row.worst:.7g} {row.unit} against at most {row.limit:g} says otherwise")


# limits and runs

def typical(corners):
    for corner in corners:
        if corner["process"] == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt")):
            return corner["name"]
    raise DatasheetError("no [[corner]] is typical (process tt with typical passives)")


def read_limits(path, added=()):
    """Corners and rows of the limits file, with the corners that the configuration adds."""
    path = Path(path)
    data = read_toml(path, "the limits file")

    corners = data.get("corner")
    if isinstance(corners, list):
        corners = corners + list(added)
    if not isinstance(corners, list) or not corners:
        raise DatasheetError(f"{shown(path)} has no [[corner]]")
    for corner in corners:
        if not isinstance(corner.get("name"), str) or not isinstance(corner.get("process"), str) \
                or not number(corner.get("vdd")) or not number(corner.get("temp")):
            raise DatasheetError(f"{shown(path)}: every [[corner]] needs a name, process, vdd and temp")
    names = [corner["name"] for corner in corners]

    rows = []
    for entry in data.get("spec", []):
        bench, _, quantity = str(entry.get("figure", "")).rpartition(".")
        if entry.get("stretch") or bench not in BENCHES:
            continue
        name = entry.get("name", "")
        samples = entry.get("samples", 0)
        statistic = entry.get("statistic", "worst")
        if "min" in entry or not number(entry.get("max")):
            raise DatasheetError(f"{shown(path)}: row {name} needs a max and no min")
        if (statistic, bool(samples)) not in (("worst", False), ("3sigma", True)):
            raise DatasheetError(f"{shown(path)}: row {name} takes statistic {statistic} over {samples} samples; "
                                 f"only the worst corner and the 3sigma of samples are read")
        corners_of = entry.get("corners") or ([typical(corners)] if samples else names)
        if unknown := [corner for corner in corners_of if corner not in names]:
            raise DatasheetError(f"{shown(path)}: row {name} names the unknown corners {', '.join(unknown)}")
        rows.append(Row(name, bench, entry.get("about", name), quantity.lower(), float(entry["max"]),
                        entry.get("unit", ""), list(corners_of), samples))
    for bench in BENCHES:
        if not any(row.bench == bench for row in rows):
            raise DatasheetError(f"{shown(path)} has no [[spec]] row of bench {bench}")
    return corners, rows


def slow(corners):
    for corner in corners:
        if corner["process"] == "ss":
            return corner["name"]
    raise DatasheetError("no [[corner]] is slow (process ss)")


def read_benches(path):
    path = Path(path)
    data = read_toml(path, "the sign-off configuration")
    entries = {entry.get("name"): entry for entry in data.get("bench", []) if isinstance(entry, dict)}
    benches = {}
    for name in BENCHES + tuple(name for name in ("energy", "sfdr", "track") if name in entries):
        entry = entries.get(name, {})
        if not isinstance(entry.get("deck"), str) or not isinstance(entry.get("post"), str):
            raise DatasheetError(f"{shown(path)} has no [[bench]] {name} with a deck and a post command")
        benches[name] = dict(deck=entry["deck"], post=entry["post"])
    return benches


def noise_sweep(path):
    text = read_text(path, "the noise testbench")
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            params.update((name.lower(), setting) for name, setting in re.findall(r"(\w+)=(\S+)", line))
    match = NOISE_SWEEP.search(text)
    if not match or match[2].lower() not in params:
        raise DatasheetError(f"{shown(path)} has no noise analysis of the charge-referred voltage that ends at a "
                             ".param frequency")
    try:
        return spice_value(match[1]), spice_value(params[match[2].lower()])
    except ValueError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def printed(path, names):
    text = read_text(path, "the log")
    try:
        return post.printed(text, names)
    except post.PostError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def corner_run(folder, corner):
    run = Path(folder) / corner
    if not run.is_dir():
        raise DatasheetError(f"there is no run at {corner} in {shown(folder)}")
    return run


def sample_runs(folder, corner, count):
    found = []
    for path in Path(folder).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match and path.is_dir():
            found.append((int(match.group(1)), path))
    if len(found) != count:
        raise DatasheetError(f"{shown(folder)} holds {len(found)} sample runs at {corner}, and the rows ask for {count}")
    return [path for _, path in sorted(found)]


def monte_carlo(values):
    """Mean, sample sigma (n - 1) and mean + 3 sigma, as signoff forms its 3sigma rows."""
    if len(values) < 2:
        raise DatasheetError("a sigma needs two samples or more")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean + 3 * sigma


def measure(rows, spec):
    for row in rows:
        folder = Path(spec) / row.bench
        quantities = sorted({other.quantity for other in rows if other.bench == row.bench})
        if not row.samples:
            row.values = {corner: printed(corner_run(folder, corner) / "post.log", quantities)[row.quantity]
                          for corner in row.corners}
            row.worst = max(row.values.values())
            row.where = next(corner for corner, value in row.values.items() if value == row.worst)
            continue
        corner = row.corners[0]
        if len(row.corners) > 1:
            raise DatasheetError(f"row {row.name} takes samples at {', '.join(row.corners)}, and one corner is read")
        runs = sample_runs(folder, corner, row.samples)
        row.values = {run.name: printed(run / "post.log", quantities)[row.quantity] for run in runs}
        row.mean, row.sigma, row.worst = monte_carlo(list(row.values.values()))
        row.where = f"{corner}, {row.samples} samples"
    return rows


def tt_curves(folder, corner, bits):
    run = corner_run(folder, corner)
    names = [f"w{bit}" for bit in range(bits)]
    found = printed(run / "run.log", names)
    weights = [found[name] for name in names]
    dnl, inl = model.linearity(weights)

    # the curves must be the ones behind the figures in the tables
    figures = printed(run / "post.log", ["dnl_max_lsb", "inl_max_lsb"])
    for name, values in (("dnl_max_lsb", dnl), ("inl_max_lsb", inl)):
        peak = post.worst(values)[0]
        if not math.isclose(peak, figures[name], rel_tol=SAME_PRINTED):
            raise DatasheetError(f"the weights of {shown(run / 'run.log')} give {name} = {peak:.7g}, "
                                 f"but {shown(run / 'post.log')} has {figures[name]:.7g}")
    return weights, dnl, inl


def noise_sides(folder, corner, letters):
    """The noise of each side and over the two bands from run.log, which must hold the row's figure."""
    run = corner_run(folder, corner)
    sides = printed(run / "run.log", [f"vn_{letter.lower()}_mv" for letter in letters] + ["vn_band_mv", "vn_wide_mv"])
    name = "vn_diff_mv" if len(letters) == 2 else "vn_side_mv"
    total = printed(run / "post.log", [name])[name]
    if not math.isclose(sides["vn_band_mv"], total, rel_tol=SAME_PRINTED):
        raise DatasheetError(f"{shown(run / 'run.log')} has vn_band_mv = {sides['vn_band_mv']:.7g}, "
                             f"but {shown(run / 'post.log')} has {name} = {total:.7g}")
    return sides


def settling_sides(folder, corner, letters):
    run = corner_run(folder, corner)
    each = [f"settle_{letter.lower()}_ns" for letter in letters]
    sides = printed(run / "post.log", each + ["msb_settle_ns"])
    later = max(sides[name] for name in each)
    if not math.isclose(later, sides["msb_settle_ns"], rel_tol=SAME_PRINTED):
        raise DatasheetError(f"{shown(run / 'post.log')} has msb_settle_ns = {sides['msb_settle_ns']:.7g}, "
                             f"not the later side at {later:.7g}")
    return sides


def energy_figures(folder, corners):
    """The energy of the conversions at every corner, from the post.log of each run, and of
    each conversion from its run.log."""
    found = {}
    for corner in corners:
        run = corner_run(folder, corner["name"])
        figures = printed(run / "post.log", ENERGY_FIGURES)
        each = printed(run / "run.log", [f"e{index}" for index in range(benches.CODES)])
        figures["codes"] = [each[f"e{index}"] for index in range(benches.CODES)]
        if not math.isclose(sum(figures["codes"]) / benches.CODES, figures["energy_pj"], rel_tol=SAME_PRINTED):
            raise DatasheetError(f"{shown(run / 'run.log')} gives a mean of {sum(figures['codes']) / benches.CODES:.7g} "
                                 f"pJ, but {shown(run / 'post.log')} has energy_pj = {figures['energy_pj']:.7g}")
        found[corner["name"]] = figures
    return found


def signed(path, names):
    """Figures of either sign that a post command printed, each once."""
    found = {}
    for line in read_text(path, "the log").splitlines():
        match = post.PRINTED.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        if match.group(1).lower() in found or not post.NUMBER.fullmatch(match.group(2)):
            raise DatasheetError(f"{shown(path)}: {match.group(1)} is printed twice or is not a number")
        found[match.group(1).lower()] = float(match.group(2))
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{shown(path)} lacks {', '.join(missing)}")
    return found


def device_voltages(path, most):
    """The largest of each of the six voltages and its device, {quantity: (volts, device)}, whose
    largest must be stress_max_v."""
    try:
        found = post.located(read_text(path, "the log"), STRESS_FIGURES)
    except post.PostError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    largest = max(volts for volts, _ in found.values())
    if not math.isclose(largest, most, rel_tol=SAME_PRINTED):
        raise DatasheetError(f"{shown(path)} has stress_max_v = {most:.7g}, but the largest of the six voltages "
                             f"is {largest:.7g}")
    return {quantity: found[f"stress_{quantity}_v"] for quantity in stress.QUANTITIES}


def junction_voltages(path):
    """The largest reverse and forward voltage of any well junction and its junction,
    {direction: (volts, junction)}."""
    try:
        found = post.located(read_text(path, "the log"), JUNCTION_FIGURES)
    except post.PostError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    return {name.split("_")[1]: found[name] for name in JUNCTION_FIGURES}


def sfdr_figures(folder, corners, samples):
    """The SFDR figures of every corner from post.log, and the held record of each from run.log."""
    found = {}
    for corner in corners:
        run = corner_run(folder, corner["name"])
        figures = signed(run / "post.log", SFDR_FIGURES)
        figures["stress"] = device_voltages(run / "post.log", figures["stress_max_v"])
        figures["junctions"] = junction_voltages(run / "post.log")
        try:
            figures["record"] = post.held_record(read_text(run / "run.log", "the log"), samples)
        except post.PostError as error:
            raise DatasheetError(f"{shown(run / 'run.log')}: {error}") from None
        found[corner["name"]] = figures
    return found


def track_figures(folder, corners):
    """The settling time after the input step of the track testbench at every corner, in ns."""
    return {corner["name"]: signed(corner_run(folder, corner["name"]) / "post.log", ("track_settle_ns",))
            ["track_settle_ns"] for corner in corners}


def spectrum_plot(record, cycles, corner):
    """The held record's spectrum in dBc, one stem a bin, DC left out."""
    power = np.abs(np.fft.rfft(record)) ** 2
    levels = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[cycles])
    bins = np.arange(1, len(power))
    chart = Figure(figsize=(6.4, 3.2), layout="constrained")
    FigureCanvasAgg(chart)
    axes = chart.subplots()
    floor = min(-140.0, math.floor(levels.min() / 10) * 10)
    axes.vlines(bins, floor, levels, color="#1f5fa8", linewidth=1.2)
    for order in (2, 3):
        place = post.harmonic_bin(order, cycles, len(record))
        axes.annotate(f"HD{order}", (place, levels[place - 1]), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize="small")
    axes.set_ylim(floor, 10)
    axes.set_xlim(0, len(power))
    axes.set_xlabel("bin (fs / %d)" % len(record))
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"held record at {corner}, no window")
    axes.grid(True, alpha=0.3)
    return chart


def energy_plot(energy, bits):
    """The energy of each conversion against its code, one line a corner."""
    chart = Figure(figsize=(6.4, 3.2), layout="constrained")
    FigureCanvasAgg(chart)
    axes = chart.subplots()
    codes = benches.energy_codes(bits)
    for corner, figures in energy.items():
        axes.plot(codes, figures["codes"], marker="o", markersize=3, label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("energy of the conversion (pJ)")
    axes.set_xlim(0, 2 ** bits)
    axes.set_title("switching energy, conventional conversions")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncols=2)
    return chart


def side_figures(spec, rows, corners, letters):
    covered = {bench: {corner for row in rows if row.bench == bench and not row.samples for corner in row.corners}
               for bench in ("noise", "settling")}
    table = {}
    for corner in (corner_["name"] for corner_ in corners):
        if corner in covered["noise"] | covered["settling"]:
            table[corner] = {}
            if corner in covered["noise"]:
                table[corner].update(noise_sides(Path(spec) / "noise", corner, letters))
            if corner in covered["settling"]:
                table[corner].update(settling_sides(Path(spec) / "settling", corner, letters))
    return table


def settling_wave(folder, corner, bits, letters):
    run = corner_run(folder, corner)
    path = run / "settling.txt"
    try:
        names = post.settling_vectors(bits, len(letters))
        time, vectors = post.read_wrdata(shown(path), read_text(path, "the settling waveform"), names)
    except post.PostError as error:
        raise DatasheetError(str(error)) from None
    vref = vectors["vrefp"][-1] - vectors["vrefn"][-1]
    if not vref > 0:
        raise DatasheetError(f"{shown(path)}: vrefp must end above vrefn, they end {vref:.4g} V apart")
    lsb = vref / 2 ** bits
    try:
        # the up gate of side P, and for two sides the down gate of side N, as the settling post reads them
        up = f"upp{bits - 1}"
        edges = [post.gate_crossing(time, vectors[up], up, falls=True)]
        if len(letters) == 2:
            edges.append(post.gate_crossing(time, vectors[f"dnn{bits - 1}"], f"dnn{bits - 1}", falls=False))
        start = max(edges)
        settle = {letter.lower(): post.settling_time(time, vectors[f"top{letter.lower()}"], f"top{letter.lower()}",
                                                     start, SETTLING_BAND * lsb) for letter in letters}
    except post.PostError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None

    # the plot must show the settling times that signoff measured
    figures = settling_sides(folder, corner, letters)
    for side, seconds in settle.items():
        name = f"settle_{side}_ns"
        if not math.isclose(seconds * 1e9, figures[name], rel_tol=SAME_PRINTED):
            raise DatasheetError(f"the waveform of {shown(path)} gives {name} = {seconds * 1e9:.7g}, "
                                 f"but {shown(run / 'post.log')} has {figures[name]:.7g}")
    return dict(time=time, plates={f"TOP{letter}": vectors[f"top{letter.lower()}"] for letter in letters},
                start=start, lsb=lsb, settle=max(settle.values()))


# schematic

def port_table(bits, letters=("P", "N"), boosted=False):
    top = bits - 1
    both = len(letters) == 2

    def label(pattern):
        return ", ".join(f"`{pattern.format(letter)}`" for letter in letters)

    def names(pattern):
        return [pattern.format(letter) for letter in letters]

    def bus(pattern):
        return [f"{pattern.format(letter)}<{bit}>" for letter in letters for bit in range(bits)]

    return [
        (label("TOP{}"), names("TOP{}"), "inout", "top plates of the P and N arrays" if both else "top plate of the array"),
        (label("VIN{}"), names("VIN{}"), "input",
         "differential input, sampled on the bottom plates" if both else "input, sampled on the bottom plates"),
        ("`VREFP`, `VREFN`", ["VREFP", "VREFN"], "input", "high and low references"),
        ("`VCM`", ["VCM"], "input", "voltage of the top plates during sampling"),
        ("`SAMPLE`, `SAMPLE_B`", ["SAMPLE", "SAMPLE_B"], "input",
         "input switches of every bottom plate, on while SAMPLE is high and SAMPLE_B low"),
        *([("`TOPSAMPLE`, `TOPSAMPLE_B`", ["TOPSAMPLE", "TOPSAMPLE_B"], "input",
             "top-plate switches to VCM, on while TOPSAMPLE is high and TOPSAMPLE_B low")]
          if boosted else [("`TOPSAMPLE`", ["TOPSAMPLE"], "input", "top-plate switches to VCM, on while high")]),
        *([(label("G{}"), names("G{}"), "output",
            "boosted gate of the input NMOS of each side, a test pin that only the noise testbench holds"),
           (label("GT{}"), names("GT{}"), "output",
            "boosted gate of the top-plate switch of each side, a test pin that only the noise testbench holds")]
          if boosted else []),
        (label(f"UP{{}}<{top}:0>"), bus("UP{}"), "input",
         "bit k of side P or N to VREFP while low (PMOS gate)" if both else "bit k to VREFP while low (PMOS gate)"),
        (label(f"DN{{}}<{top}:0>"), bus("DN{}"), "input",
         "bit k of side P or N to VREFN while high (NMOS gate)" if both else "bit k to VREFN while high (NMOS gate)"),
        (label("UP{}T"), names("UP{}T"), "input", "termination unit to VREFP while low"),
        (label("DN{}T"), names("DN{}T"), "input", "termination unit to VREFN while high"),
        ("`VDD`", ["VDD"], "supply", "bulk of the PMOS switches"
         + (", and the NWell rings and nBuLay of the isolated p-wells" if boosted else "")),
        ("`VSS`", ["VSS"], "supply", "bulk of the NMOS switches"
         + (" that no boosted gate reaches" if boosted else "") + " and both plates of the dummy units"),
    ]


def microns(text, device, where):
    match = MICRONS.fullmatch(text or "")
    if not match:
        raise DatasheetError(f"{where}: {device} has {text!r}, not a size in um")
    return float(text[:-1])


def read_schematic(path, cell):
    path = Path(path)
    try:
        lines = logical_lines(read_text(path, "the schematic"))
    except ExtractedError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    ports, devices, inside = None, {}, False
    for line_number, line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            if inside:
                ports = tokens[2:]
            continue
        if head == ".ends":
            inside = False
            continue
        match = DEVICE.fullmatch(tokens[0])
        if not inside or not match:
            continue
        where = f"{shown(path)} line {line_number}"
        settings = dict(re.findall(r"(\w+)=(\S+)", " ".join(tokens[6:])))
        fingers = settings.get("ng", "")
        if len(tokens) < 6 or not fingers.isdigit() or int(fingers) < 1:
            raise DatasheetError(f"{where}: {tokens[0]} needs four nets, a model, w, l and ng")
        role, side, bit = (match[1].upper(), match[2].upper(), match[3].upper()) if match[1] else ("TOP", match[4].upper(), "")
        switch = Switch(tokens[5], microns(settings.get("w"), tokens[0], where),
                        microns(settings.get("l"), tokens[0], where), int(fingers))
        if side in devices.setdefault((role, bit), {}):
            raise DatasheetError(f"{where}: {tokens[0]} is there twice")
        devices[role, bit][side] = switch
    if ports is None:
        raise DatasheetError(f"{shown(path)} has no subcircuit {cell}")
    return ports, devices


def drawn_switch(devices, role, bit, kind, length, path, letters=("P", "N")):
    name = f"XM{role}P{bit}"
    sides = devices.get((role, bit), {})
    if lacking := [f"XM{role}{side}{bit}" for side in letters if side not in sides]:
        raise DatasheetError(f"{shown(path)} has no {' or '.join(lacking)}")
    if extra := [f"XM{role}{side}{bit}" for side in sides if side not in letters]:
        raise DatasheetError(f"{shown(path)} has {' and '.join(extra)}, and the block has side P alone")
    switch = sides["P"]
    if any(sides[side] != switch for side in letters):
        raise DatasheetError(f"{shown(path)}: {name} and its side N twin differ")
    if switch.model != f"sg13_lv_{kind}":
        raise DatasheetError(f"{shown(path)}: {name} is {switch.model}, not sg13_lv_{kind}")
    if not math.isclose(switch.length, length, abs_tol=1e-6):
        raise DatasheetError(f"{shown(path)}: {name} has l={switch.length:g}u, and the plan {length:g} um")
    return switch


def switches(plan, path):
    letters = LETTERS[plan.differential]
    ports, devices = read_schematic(path, plan.name)
    described = [port for _, names, _, _ in port_table(plan.bits, letters, plan.booster) for port in names]
    if sorted(ports) != sorted(described):
        extra = sorted(set(ports) - set(described))
        lacking = sorted(set(described) - set(ports))
        raise DatasheetError(f"the ports of {plan.name} in {shown(path)} differ from the datasheet's "
                             f"(extra: {', '.join(extra) or 'none'}, lacking: {', '.join(lacking) or 'none'})")

    length = plan.switches["l_um"]
    table = []
    for entry in plan.switches["bits"]:
        bit = str(entry["bit"])
        table.append((bit, [(entry[key], drawn_switch(devices, role, bit, kind, length, path, letters))
                            for role, key, kind in ROLES]))
    top = (plan.switches["top_w_um"], drawn_switch(devices, "TOP", "", "nmos", length, path, letters))
    return table, top


# rendering

def booster_area(plan, path):
    """The bounding box of the block's booster cell in its GDS, in um^2."""
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise DatasheetError(f"{shown(path)} can't be read: {error}") from None
    cells = [cell for cell in library.cells if cell.name == f"{plan.name}_booster"]
    if len(cells) != 1 or cells[0].bounding_box() is None:
        raise DatasheetError(f"{shown(path)} holds no cell {plan.name}_booster")
    (x0, y0), (x1, y1) = cells[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def stress_table(sfdr):
    """The largest of each voltage and its device at every corner."""
    return markdown_table(["corner", *(f"{quantity[0].upper()}{quantity[1:]} (V)" for quantity in stress.QUANTITIES)],
                          [(corner, *(f"{volts:.3f} in `{device}`" for volts, device in
                                      (values["stress"][quantity] for quantity in stress.QUANTITIES)))
                           for corner, values in sfdr.items()])


def junction_table(sfdr):
    """The largest reverse and forward voltage of any well junction and the junction at every corner."""
    return markdown_table(["corner", "largest reverse (V)", "largest forward (V)"],
                          [(corner, *(f"{volts:.3f} in `{junction}`" for volts, junction in
                                      (values["junctions"][direction] for direction in ("reverse", "forward"))))
                           for corner, values in sfdr.items()])


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def drawn(switch):
    return f"{switch.width:g} ({switch.fingers})"


def figure(value, unit):
    return f"{value:.{PLACES.get(unit, 4)}f}"


def hertz(value):
    scale, prefix = next(((scale, prefix) for scale, prefix in ((1e12, "T"), (1e9, "G"), (1e6, "M"), (1e3, "k"))
                          if value >= scale), (1.0, ""))
    return f"{value / scale:g} {prefix}Hz"


def row_table(rows, corners):
    names = [name for name in (corner["name"] for corner in corners) if any(name in row.corners for row in rows)]
    return markdown_table(
        ["row", "quantity", *names, "worst", "limit", "result"],
        [(f"`{row.name}`", f"{row.about} ({row.unit})",
          *[figure(row.values[name], row.unit) if name in row.values else "not run" for name in names],
          f"{figure(row.worst, row.unit)} at {row.where}", f"{row.limit:g}", "pass" if row.met else "fail")
         for row in rows])


def run_folder(data, bench):
    return f"`{shown(data['report']['path'].parent / 'spec' / bench)}/`"


def render(data):
    plan, report, rows, corners = data["plan"], data["report"], data["rows"], data["corners"]
    bits, corner, benches = plan.bits, data["typical"], data["benches"]
    letters = LETTERS[plan.differential]
    both = len(letters) == 2
    nominal = [row for row in rows if row.bench == "linearity" and not row.samples]
    sampled = [row for row in rows if row.bench == "linearity" and row.samples]
    out = []

    out.append(f"# {plan.name} datasheet\n")
    if data.get("note"):
        out.append(data["note"] + "\n")
    out.append(f"This file is generated by `python -m cacmatch.datasheet` and must not be edited by hand. "
               f"It was made at commit {data['commit']}, from the run `signoff run {shown(data['config'])}` "
               f"(signoff {report['version']}, ngspice {data['ngspice']}) that wrote `{shown(report['path'])}`.\n")

    kind, holder = ("differential", "Each side holds") if both else ("single-ended", "The block holds")
    out.append(f"`{plan.name}` is the {bits}-bit {kind} capacitor DAC of a SAR ADC on the {plan.kit.name} kit, "
               f"built from the plan `{shown(plan.source)}`. {holder} a binary array of `{plan.unit_device}` "
               f"units of {plan.unit_w:g} µm by {plan.unit_l:g} µm at {plan.pitch:g} µm pitch, 2^k units for bit k "
               f"and one termination unit, placed in {PLACEMENT.get(plan.centroid, plan.centroid)} inside "
               f"{plan.dummy_rings} dummy rings. Every bottom plate has its own switches, an `sg13_lv_pmos` to VREFP, "
               f"an `sg13_lv_nmos` to VREFN and "
               + ("an input NMOS with a boosted gate beside an input PMOS" if plan.booster else "a transmission gate")
               + f" to the input{' of its side' if both else ''}. An `sg13_lv_nmos`"
               + (" with a boosted gate" if plan.booster else "")
               + f" on {'each top plate connects it' if both else 'the top plate connects it'} to VCM.\n")
    out.append(f"While SAMPLE is high, the bottom plates {'of each side track its' if both else 'track the'} input, "
               f"and while TOPSAMPLE is high the top plate{'s are' if both else ' is'} held at VCM. During conversion "
               f"bit k {'of side P ' if both else ''}is driven to VREFP (UPP<k> low) or to VREFN (DNP<k> high)"
               f"{', and side N likewise,' if both else ','} so the top plate moves by the bit's share of "
               f"VREFP − VREFN = {plan.vref:g} V. The up and down switches of one plate must not be on together, "
               f"because they would short VREFP to VREFN. In conventional switching the termination unit stays "
               f"at VREFN.\n")
    if data.get("use"):
        out.append(data["use"].strip() + "\n")

    out.append("## Ports\n")
    out.append(markdown_table(["port", "direction", "function"],
                              [(label, direction, words)
                               for label, _, direction, words in port_table(bits, letters, plan.booster)])
               + "\n")

    out.append("## Switches\n")
    table, (top_plan, top_switch) = data["switches"]
    out.append(f"Widths are in µm, and every switch has a length of {plan.switches['l_um']:g} µm. The plan width "
               f"is the one in `{shown(plan.source)}`. The drawn width is the total over all fingers in "
               f"`{shown(data['schematic'])}`, with the number of fingers in parentheses, and it is slightly wider "
               f"because the layout rounds every finger up to a multiple of 10 nm. The up switch is the PMOS to "
               f"VREFP and the down switch the NMOS to VREFN. The input NMOS and PMOS form the transmission gate. "
               f"{'Both sides are alike, and bit' if both else 'Bit'} T is the termination unit.\n")
    header = ["bit"] + [f"{role}, {kind}" for role in ("up", "down", "input NMOS", "input PMOS") for kind in ("plan", "drawn")]
    out.append(markdown_table(header, [[bit] + [cell for width, switch in sizes for cell in (f"{width:g}", drawn(switch))]
                                       for bit, sizes in table]) + "\n")
    out.append(f"The top-plate switch{' of each side' if both else ''} is an `sg13_lv_nmos` of {top_plan:g} µm in the "
               f"plan, drawn {top_switch.width:g} µm wide in {top_switch.fingers} fingers.\n")

    if plan.booster:
        out.append("## Booster\n")
        out.append(f"The input NMOS of each side have their gates on G{letters[0]}" + (" or GN" if both else "")
                   + ", which a booster of the side drives. While SAMPLE is low the boost capacitor charges to VDD. "
                   "SAMPLE_B falls first and the bottom plates pre-track through the PMOS, and when SAMPLE rises the "
                   "capacitor is placed between the input and the gate, which then sits close to VDD above the input "
                   "over the whole range. A second booster of the same circuit drives the gate of the top-plate "
                   f"switch, GT{letters[0]}" + (" or GTN" if both else "") + ", from VCM, TOPSAMPLE and TOPSAMPLE_B, so "
                   "that switch sees VDD from gate to source at every corner, where its gate on TOPSAMPLE would have "
                   "only VDD/2. A boosted gate rises to about VIN + VDD, so every NMOS whose gate or drain it "
                   "reaches sits in an isolated p-well (nBuLay under an NWell ring on VDD) with its bulk on a node "
                   "that keeps every junction within the kit's rating. The input NMOS, XMINPUT and XMFOLLOW have "
                   "their bulk on CAPBOT, which follows the input while the block tracks and sits at VSS in the "
                   "hold, XMCASCODE and XMHOLD theirs on MID, and the top-plate switch its bulk on TCAPBOT. The "
                   "devices below are those of `cacmatch/booster.py`, drawn in the cell "
                   f"`{plan.name}_booster` of {data['booster_area']:.0f} µm², twice a side (XMBP..., and XMBTP... "
                   "with inner nets that begin with T for the top-plate switch), and the energy that the boosters "
                   "draw from VDD is given with the SFDR.\n")
        name, top, bottom, width, length = booster.CAPACITOR
        parts = [(name, "`cap_cmim`", f"{width:g} by {length:g}", "", f"{top} to {bottom}")]
        parts += [(item.instance, f"`sg13_lv_{item.kind}`", f"{item.width:g}", f"{item.length:g} ({item.fingers})",
                   f"{item.drain}, {item.gate}, {item.source}, {item.bulk}") for item in booster.TRANSISTORS]
        out.append(markdown_table(["device", "kind", "W (µm)", "L (µm) and fingers", "drain, gate, source, bulk"],
                                  parts) + "\n")

    out.append("## Corners\n")
    out.append(markdown_table(["corner", "process", "resistors", "capacitors", "VDD (V)", "temperature (°C)"],
                              [(corner_["name"], corner_["process"], corner_.get("res", "typ"), corner_.get("cap", "typ"),
                                f"{corner_['vdd']:g}", f"{corner_['temp']:g}") for corner_ in corners]) + "\n")

    out.append("## Linearity\n")
    out.append(f"The linearity testbench (`{benches['linearity']['deck']}`) measures the weight of every bit on the "
               f"extracted block, and `{benches['linearity']['post']}` finds max |DNL| and max |INL| from the weights "
               f"with the ideal-comparator SAR of `cacmatch/model.py` and an endpoint fit. Signoff ran the testbench "
               f"and then the post command for every corner and sample, each in its own folder under "
               f"{run_folder(data, 'linearity')}, and each value is the one in the post.log of that folder. "
               f"A row is met when its worst value is at most its limit, which comes from `{shown(data['limits'])}`.\n")
    out.append(row_table(nominal, corners) + "\n")

    if sampled:
        counts = sorted({row.samples for row in sampled})
        places = sorted({row.corners[0] for row in sampled})
        out.append(f"The mismatch rows take {' and '.join(map(str, counts))} samples at {' and '.join(places)}, each "
                   f"with its own fixed seed. Their statistic is the mean plus three times the sample standard deviation, "
                   f"with n − 1 in the denominator as signoff forms it.\n")
        out.append(markdown_table(
            ["row", "quantity", "samples", "mean", "sigma", "mean + 3 sigma", "limit", "result"],
            [(f"`{row.name}`", f"{row.about} ({row.unit})", row.samples, f"{row.mean:.4f}", f"{row.sigma:.4f}",
              f"{row.worst:.4f}", f"{row.limit:g}", "pass" if row.met else "fail") for row in sampled]) + "\n")

    out.append(f"## Bit weights at {corner}\n")
    out.append(f"Each weight of the {corner} run is {'the mean of the two sides' if both else 'the side'}' shares "
               f"of {'their' if both else 'its'} whole step, scaled to {2 ** bits} LSB, and the curves below follow "
               f"from these weights.\n")
    out.append(markdown_table(["bit", "weight (LSB)", "2^k", "error (LSB)"],
                              [(bit, f"{weight:.4f}", 2 ** bit, f"{round(weight - 2 ** bit, 4) + 0.0:+.4f}")
                               for bit, weight in enumerate(data["weights"])]) + "\n")

    dnl_peak, dnl_code = post.worst(data["dnl"])
    inl_peak, inl_code = post.worst(data["inl"])
    out.append(f"![DNL and INL against code at {corner}]({data['plot'].name})\n")
    out.append(f"DNL is shown for codes 1 to {2 ** bits - 2} and INL for codes 1 to {2 ** bits - 1}. At {corner} "
               f"the largest |DNL| is {dnl_peak:.4f} LSB at code {dnl_code} and the largest |INL| is "
               f"{inl_peak:.4f} LSB at code {inl_code}.\n")

    out.append("## Noise and settling\n")
    start, stop = data["noise_sweep"]
    out.append(f"The noise testbench (`{benches['noise']['deck']}`) runs `.noise` in the sampling phase on the "
               f"charge-referred voltage of {'each side' if both else 'the side'}, which is the top plate less every "
               f"bottom plate weighted by its share C_k/C_total. Noiseless B sources form this voltage from the shares, "
               f"which a transient measures before the noise analysis. The noise is integrated from {hertz(start)} to "
               f"{hertz(stop)}, and `{benches['noise']['post']}` requires the {'differential ' if both else ''}result "
               f"to move by less than {post.NOISE_RANGE * 100:g} % when the upper frequency doubles.\n")
    if both:
        out.append(f"The settling testbench (`{benches['settling']['deck']}`) lets both sides sample mid-range, after "
                   f"which side P holds bit {bits - 2} up and the rest down and side N the complement. At t0 the P-side "
                   f"MSB switches up and the N-side MSB down, where t0 is the later of the times at which "
                   f"UPP<{bits - 1}> falls and DNN<{bits - 1}> rises through half their swing. "
                   f"`{benches['settling']['post']}` finds for each top plate the time after t0 from which it stays "
                   f"within {SETTLING_BAND:g} LSB of its final value, with LSB = VREF/{2 ** bits}, and the row takes "
                   f"the later of the two plates.\n")
    else:
        out.append(f"The settling testbench (`{benches['settling']['deck']}`) lets the side sample mid-range, after "
                   f"which it holds bit {bits - 2} up and the rest down. At t0, the time at which UPP<{bits - 1}> falls "
                   f"through half its swing, the MSB switches up. `{benches['settling']['post']}` finds the time after "
                   f"t0 from which the top plate stays within {SETTLING_BAND:g} LSB of its final value, with "
                   f"LSB = VREF/{2 ** bits}.\n")
    out.append(f"Signoff ran each testbench and then its post command for every corner, each in its own folder "
               f"under {run_folder(data, 'noise')} or {run_folder(data, 'settling')}, and each value is the one in "
               f"the post.log of that folder.\n")
    out.append(row_table([row for row in rows if row.bench in ("noise", "settling") and not row.samples], corners) + "\n")
    out.append(f"The noise of each side and the {'differential ' if both else ''}noise integrated to "
               f"{hertz(2 * stop)} come from the run.log of each noise run, and the settling time of each side from "
               f"the post.log of each settling run.\n")
    noises = [f"vn_{letter.lower()}_mv" for letter in letters] + ["vn_wide_mv"]
    settles = [f"settle_{letter.lower()}_ns" for letter in letters]
    out.append(markdown_table(
        ["corner", *[f"noise {letter} (mV)" for letter in letters], f"noise to {hertz(2 * stop)} (mV)",
         *[f"settling {letter} (ns)" for letter in letters]],
        [(name, *[figure(sides[quantity], "mV") if quantity in sides else "not run" for quantity in noises],
          *[figure(sides[quantity], "ns") if quantity in sides else "not run" for quantity in settles])
         for name, sides in data["sides"].items()]) + "\n")

    wave, place = data["wave"], data["slow"]
    out.append(f"![Settling of the MSB at {place}]({data['settling_plot'].name})\n")
    plates = "both top plates" if both else "the top plate"
    out.append(f"The upper panel shows {plates} at {place} from {BEFORE_EDGE * 1e9:g} ns before to "
               f"{wave_window(wave)[1] * 1e9:g} ns after t0, and the lower panel the distance of "
               f"{'each plate' if both else 'the plate'} from its final value, clipped to ±{CLIP_LSB:g} LSB. The dashed lines mark ±{SETTLING_BAND:g} LSB, and the "
               f"vertical line marks the settling time of {figure(wave['settle'] * 1e9, 'ns')} ns.\n")

    if data.get("energy"):
        out.append("## Switching energy\n")
        out.append(f"The energy testbench (`{benches['energy']['deck']}`) runs complete conventional conversions of "
                   f"{decks.CODES} input codes spread evenly over the range on the extracted block "
                   f"({', '.join(map(str, decks.energy_codes(bits)))}), each from its sampling phase to its "
                   f"last bit, and integrates the charge drawn from VREFP. `{benches['energy']['post']}` prints the "
                   f"mean over the codes, which is the `switching_energy` row, and the share that the same conversions "
                   f"draw into the units alone, from the capacitances summed from the netlist. The rest charges the "
                   f"wiring of the bottom plates and the switches. The row is a stretch row with no limit, so it is "
                   f"measured and not judged.\n")
        out.append(markdown_table(["corner", "mean (pJ)", "least (pJ)", "most (pJ)", "units alone (pJ)", "rest (pJ)"],
                                  [(corner, *(f"{values[name]:.3f}" for name in ENERGY_FIGURES))
                                   for corner, values in data["energy"].items()]) + "\n")
        out.append(f"The plot gives the energy of each of the {decks.CODES} conversions at every corner.\n")
        out.append(f"![Energy of each conversion]({data['energy_plot'].name})\n")

    if data.get("sfdr"):
        sfdr, worst = data["sfdr"], data["sfdr_worst"]
        out.append("## SFDR\n")
        out.append(f"The SFDR testbench (`{benches['sfdr']['deck']}`) drives the input with a sine of "
                   f"{data['cycles']} cycles in {data['samples']} samples at 1 MS/s and −1 dBFS, and samples it with "
                   f"the block's own phases once a period. The held charge is read in the first conversion state. "
                   f"Each period ends with every bottom plate on VREFN for {decks.RESET * 1e9:g} ns, the "
                   f"down switches turning on over {decks.SLOW_EDGE * 1e9:g} ns, while TOPSAMPLE holds the "
                   f"top plates at VCM from {decks.TOP_LEADS * 1e9:g} ns before. SAMPLE_B falls "
                   f"{decks.GAP * 1e9:g} ns into the next period and SAMPLE {decks.PRETRACK * 1e9:g} "
                   f"ns later, so the plates pre-track through the input PMOS before the gates boost. "
                   f"`{benches['sfdr']['post']}` takes the FFT of the held record with no window and prints the SFDR, "
                   f"the level of the fundamental and of the second and third harmonic, and the largest voltage "
                   f"between two terminals of any device of the input network. It holds the gate-source, gate-drain, "
                   f"drain-source, gate-bulk, drain-bulk and source-bulk voltage of every device to the kit's rating "
                   f"of 1.6 V for the low-voltage devices (the safe-operating-area parameters VGS_MAX, VGD_MAX, "
                   f"VDS_MAX, VGB_MAX, VDB_MAX and VSB_MAX of the kit's model file sg13g2_moslv_parm.lib). The "
                   f"`sfdr` row is a stretch row of at least {data['sfdr_limit']:g} dB at every corner.\n")
        out.append(markdown_table(["corner", "SFDR (dB)", "fundamental (dBFS)", "HD2 (dBc)", "HD3 (dBc)",
                                   "largest device voltage (V)", "from VDD (pJ a sample)", "row"],
                                  [(corner, f"{values['sfdr_db']:.2f}", f"{values['signal_dbfs']:.2f}",
                                    f"{values['hd2_dbc']:.1f}", f"{values['hd3_dbc']:.1f}",
                                    f"{values['stress_max_v']:.3f}", f"{values['vdd_energy_pj']:.3f}",
                                    "met" if values["sfdr_db"] >= data["sfdr_limit"] else "missed")
                                   for corner, values in sfdr.items()]) + "\n")
        out.append("The magnitude of each voltage is the largest over the whole run, and the device named beside it "
                   "is the one that reaches it.\n")
        out.append(stress_table(sfdr) + "\n")
        out.append(f"The devices also form well junctions, which the deck lists from their bulks. Each isolated "
                   f"p-well, the bulk of an NMOS that is not on VSS, meets its NWell ring and nBuLay on VDD, and each "
                   f"NWell meets the substrate. The command holds the largest reverse voltage of each junction to "
                   f"{data['breakdown']:g} V and the largest forward voltage to {stress.FORWARD_LIMIT:g} V. The "
                   f"reverse limit is the breakdown voltage of the kit's junction diode models (bv of darea and "
                   f"dparea in diodes.lib), not a rating with margin, because the kit rates no well junction. A "
                   f"negative forward voltage means that no junction was forward biased at that corner.\n")
        out.append(junction_table(sfdr) + "\n")
        out.append(f"The spectrum below is that of {worst}, the corner with the least SFDR.\n")
        out.append(f"![Spectrum of the held record at {worst}]({data['sfdr_plot'].name})\n")
        if data.get("attempts"):
            out.append("### Attempts\n")
            out.append(data["attempts"].strip() + "\n")

    if data.get("track"):
        out.append("## Track phase\n")
        hold = "a hold that charges the boosters" if plan.booster else "a hold with every plate floating"
        out.append(f"The track testbench (`{benches['track']['deck']}`) steps the input across the whole range in "
                   f"0.5 ns while the block tracks, after {hold}. It forms the charge that "
                   f"{'each side' if plan.differential else 'the block'} would hold from its top plate and bottom "
                   "plates, weighted by their units and referred "
                   f"to the input, and `{benches['track']['post']}` prints the time from the middle of the input's "
                   "edge after which that sampled value stays within 0.25 LSB of its final value. No row limits it.\n")
        out.append(markdown_table(["corner", "settling to 0.25 LSB (ns)"],
                                  [(corner, f"{value:.2f}") for corner, value in data["track"].items()]) + "\n")

    out.append("## Area\n")
    out.append(f"The bounding box of the `{plan.name}` layout covers {data['area']:.0f} µm².\n")

    out.append("## Sign-off\n")
    out.append(f"The verdict of the sign-off run is {report['verdict']}.\n")
    checks = [(name, result) for name, result in report["checks"].items() if isinstance(result, dict)]
    out.append(markdown_table(["check", "status", "items passed"],
                              [(name, result.get("status", "unknown"),
                                f"{sum(item.get('status') == 'pass' for item in result.get('items', []))} of "
                                f"{len(result.get('items', []))}") for name, result in checks]) + "\n")
    missed = [(name, item) for name, result in checks for item in result.get("items", [])
              if isinstance(item, dict) and item.get("status") != "pass"]
    if missed:
        out.append("These items did not pass. An open item is listed in `signoff/pending` with its reason.\n")
        out.append(markdown_table(["check", "item", "status", "text"],
                                  [(name, item.get("name", ""), "open" if "pending" in item else item.get("status", ""),
                                    item.get("text", "")) for name, item in missed]) + "\n")
    if data.get("earlier"):
        out += earlier_section(data)
    return "\n".join(out)


def earlier_section(data):
    """The worst figure of every row against that of an earlier run of the same block."""
    earlier, label, rows = data["earlier"], data["earlier_run"], data["rows"]
    out = ["## Against an earlier run\n",
           f"The same rows in the earlier run, {label}, which wrote `{shown(earlier['path'])}`, against this run.\n"]
    table = []
    for row in rows:
        name = f"spec.{row.name}"
        before = report_figure(earlier, name)
        now = report_figure(data["report"], name)
        table.append((f"`{row.name}`", f"{before:.6g} {row.unit}", f"{now:.6g} {row.unit}",
                      f"{(now - before) / before * 100:+.3g} %" if before else "-"))
    out.append(markdown_table(["row", "earlier run", "this run", "change"], table) + "\n")
    return out


def nice_span(peak):
    if peak <= 0:
        return 1.0
    power = 10.0 ** math.floor(math.log10(peak))
    return next(step * power for step in (1, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10) if step * power >= peak * (1 - 1e-12))


def svg(chart):
    # a fixed salt and no date, so the same data writes the same file; text stays text
    buffer = io.BytesIO()
    with matplotlib.rc_context({"svg.hashsalt": "cacmatch", "svg.fonttype": "none"}):
        chart.savefig(buffer, format="svg", metadata={"Date": None})
    return buffer.getvalue().decode()


def plot(curves, codes, corner):
    """Stacked panels, one for each curve, whose values[i] belongs to code i + 1."""
    chart = Figure(figsize=(6.4, 2.6 * len(curves)), layout="constrained")
    FigureCanvasAgg(chart)
    panels = chart.subplots(len(curves), 1, sharex=True, squeeze=False)[:, 0]
    for axes, (name, values) in zip(panels, curves):
        span = nice_span(max(abs(value) for value in values))
        axes.axhline(0, color="#888888", linewidth=0.8)
        axes.plot(np.arange(1, len(values) + 1), values, color="#1f5fa8", linewidth=0.8)
        axes.set_ylim(-span, span)
        axes.set_ylabel(f"{name} (LSB)")
        axes.set_title(f"{name} at {corner}")
        axes.grid(color="#dddddd", linewidth=0.6)
    panels[-1].set_xlim(0, codes)
    panels[-1].set_xticks([codes * step // 4 for step in range(5)])
    panels[-1].set_xlabel("code")
    return chart


def wave_window(wave):
    # a slow run still shows its settling time, with room after it
    after = max(AFTER_EDGE, math.ceil((wave["settle"] + 10e-9) / 10e-9) * 10e-9)
    return -BEFORE_EDGE, after


def settling_plot(wave, corner):
    colours = {"TOPP": "#1f5fa8", "TOPN": "#c8501e"}
    low, high = wave_window(wave)
    elapsed = wave["time"] - wave["start"]
    kept = (elapsed >= low) & (elapsed <= high)
    nanoseconds = elapsed[kept] * 1e9
    settled = wave["settle"] * 1e9

    chart = Figure(figsize=(6.4, 5.6), layout="constrained")
    FigureCanvasAgg(chart)
    upper, lower = chart.subplots(2, 1, sharex=True)
    for label, plate in wave["plates"].items():
        distance = np.clip((plate[kept] - plate[-1]) / wave["lsb"], -CLIP_LSB, CLIP_LSB)
        upper.plot(nanoseconds, plate[kept], color=colours[label], linewidth=1, label=label)
        lower.plot(nanoseconds, distance, color=colours[label], linewidth=1, label=label)
    for sign in (1, -1):
        lower.axhline(sign * SETTLING_BAND, color="#555555", linewidth=1, linestyle="--",
                      label=f"±{SETTLING_BAND:g} LSB" if sign > 0 else None)
    for axes, place in ((upper, "center right"), (lower, "upper right")):
        axes.axvline(settled, color="#2a8a3a", linewidth=1, label=f"settling time {figure(settled, 'ns')} ns")
        axes.grid(color="#dddddd", linewidth=0.6)
        axes.legend(loc=place, fontsize="small")

    upper.set_title(f"top plates at {corner}")
    upper.set_ylabel("top plate (V)")
    lower.set_title(f"distance from the final value at {corner}")
    lower.set_ylabel(f"distance (LSB, clipped to ±{CLIP_LSB:g})")
    lower.set_ylim(-1.1 * CLIP_LSB, 1.1 * CLIP_LSB)
    lower.set_xlim(low * 1e9, high * 1e9)
    lower.set_xticks(np.arange(round(low * 1e9), round(high * 1e9) + 1, 10))
    lower.set_xlabel("time after t0 (ns)")
    return chart


# command

def gather(arguments):
    report = read_report(arguments.report)
    configuration = read_toml(arguments.config, "the sign-off configuration")
    corners, rows = read_limits(arguments.limits, configuration.get("corner", []))
    plan = plans.load(arguments.plan)
    plans.binary_only(plan, "the datasheet")
    if not plan.switches:
        raise DatasheetError(f"plan {shown(plan.source)} lists no switches, so it has no block")
    letters = LETTERS[plan.differential]

    spec = report["path"].parent / "spec"
    measure(rows, spec)
    for row in rows:
        check_against_report(report, row)
    corner, place = typical(corners), slow(corners)
    weights, dnl, inl = tt_curves(spec / "linearity", corner, plan.bits)
    benches = read_benches(arguments.config)
    energy = energy_figures(spec / "energy", corners) if "energy" in benches else {}
    cycles, samples, sfdr, attempts, breakdown, use = 0, 0, {}, "", None, ""
    if "sfdr" in benches:
        deck = read_text(ROOT / benches["sfdr"]["deck"], "the SFDR testbench")
        match = re.search(r"^\S+ sfdr: a sine of (\d+) cycles in (\d+) samples", deck)
        if not match:
            raise DatasheetError(f"{benches['sfdr']['deck']} does not say its cycles and samples on its first line")
        cycles, samples = int(match[1]), int(match[2])
        sfdr = sfdr_figures(spec / "sfdr", corners, samples)
        try:
            breakdown = stress.breakdown()
        except stress.StressError as error:
            raise DatasheetError(str(error)) from None
        written = ROOT / "doc" / f"{plan.name}_sfdr_attempts.md"
        attempts = written.read_text() if written.is_file() else ""
        use = conditions_of_use(plan.name)

    earlier = None
    if arguments.earlier:
        if not arguments.earlier_run:
            raise DatasheetError("--earlier needs --earlier-run, the words that name that run")
        earlier = read_report(arguments.earlier)
        if earlier["name"] != report["name"]:
            raise DatasheetError(f"{shown(earlier['path'])} is a run of {earlier['name']}, not of {report['name']}")

    limit = next((entry.get("min") for entry in read_toml(arguments.limits, "the limits file").get("spec", [])
                  if entry.get("name") == "sfdr"), None)
    if sfdr and not number(limit):
        raise DatasheetError(f"{shown(arguments.limits)} has no sfdr row with a min")
    track = track_figures(Path(arguments.track), corners) if "track" in benches else {}
    return dict(note=arguments.note, config=Path(arguments.config), energy=energy, sfdr=sfdr, track=track, cycles=cycles,
                samples=samples, attempts=attempts, use=use, sfdr_limit=limit, breakdown=breakdown,
                sfdr_worst=min(sfdr, key=lambda name: sfdr[name]["sfdr_db"]) if sfdr else None, earlier=earlier, earlier_run=arguments.earlier_run,
                report=report, corners=corners, rows=rows, plan=plan, typical=corner, weights=weights,
                dnl=dnl, inl=inl, switches=switches(plan, arguments.schematic), schematic=Path(arguments.schematic),
                limits=Path(arguments.limits), area=report_figure(report, f"{plan.name}.area_um2"),
                booster_area=booster_area(plan, Path(arguments.schematic).with_suffix(".gds")) if plan.booster else 0,
                benches=benches, noise_sweep=noise_sweep(ROOT / benches["noise"]["deck"]),
                sides=side_figures(spec, rows, corners, letters), slow=place,
                wave=settling_wave(spec / "settling", place, plan.bits, letters), commit=commit(), ngspice=spice.version())


def write(arguments):
    data = gather(arguments)
    target = Path(arguments.out)
    data["plot"] = target.with_name(f"{target.stem}_linearity.svg")
    data["settling_plot"] = target.with_name(f"{target.stem}_settling.svg")
    data["energy_plot"] = target.with_name(f"{target.stem}_energy.svg")
    data["sfdr_plot"] = target.with_name(f"{target.stem}_sfdr.svg")
    corner = data["typical"]
    text = render(data)
    picture = svg(plot([("DNL", data["dnl"]), ("INL", data["inl"])], 2 ** data["plan"].bits, corner))
    settling_picture = svg(settling_plot(data["wave"], data["slow"]))

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    data["plot"].write_text(picture)
    data["settling_plot"].write_text(settling_picture)
    if data["energy"]:
        data["energy_plot"].write_text(svg(energy_plot(data["energy"], data["plan"].bits)))
    if data["sfdr"]:
        worst = data["sfdr_worst"]
        data["sfdr_plot"].write_text(svg(spectrum_plot(data["sfdr"][worst]["record"], data["cycles"], worst)))
    plots = [data["plot"], data["settling_plot"]] + ([data["energy_plot"]] if data["energy"] else []) \
        + ([data["sfdr_plot"]] if data["sfdr"] else [])
    print(f"wrote {shown(target)} and {', '.join(shown(path) for path in plots)}")
    for row in data["rows"]:
        print(f"{row.name}: {row.worst:.4f} {row.unit} at {row.where}, at most {row.limit:g}, "
              f"{'pass' if row.met else 'fail'}")
    print(f"verdict {data['report']['verdict']}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cacmatch.datasheet",
                                     description="write the datasheet of a block from a finished sign-off run")
    parser.add_argument("--design", default="cdac10", help="the block, which names the defaults below")
    parser.add_argument("--report", help="default build/signoff/DESIGN/report.json")
    parser.add_argument("--out", help="default doc/DESIGN.md")
    parser.add_argument("--plan", help="default designs/DESIGN.yaml")
    parser.add_argument("--schematic", help="default build/DESIGN.spice")
    parser.add_argument("--limits", help="default signoff/DESIGN.limits.toml")
    parser.add_argument("--config", help="the sign-off configuration of the run, default signoff/DESIGN.toml")
    parser.add_argument("--track", help="the runs of make track, default build/track/DESIGN/spec/track")
    parser.add_argument("--note", help="a paragraph put under the title, such as what the run is not")
    parser.add_argument("--earlier", help="report.json of an earlier run of the block, to compare the rows with")
    parser.add_argument("--earlier-run", help="what made the earlier run, for the datasheet's words")
    arguments = parser.parse_args(argv)
    design = arguments.design
    defaults = {"report": ROOT / "build" / "signoff" / design / "report.json", "out": ROOT / "doc" / f"{design}.md",
                "plan": ROOT / "designs" / f"{design}.yaml", "schematic": ROOT / "build" / f"{design}.spice",
                "limits": ROOT / "signoff" / f"{design}.limits.toml", "config": ROOT / "signoff" / f"{design}.toml",
                "track": ROOT / "build" / "track" / design / "spec" / "track"}
    for key, path in defaults.items():
        if getattr(arguments, key) is None:
            setattr(arguments, key, str(path))
    try:
        return write(arguments)
    except (DatasheetError, plans.PlanError, KitError, model.ModelError, spice.SpiceError) as error:
        print("cacmatch datasheet: " + " ".join(str(error).split()), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
