import math
import re
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

from . import extracted, spice
from .kit import KitError, kit_path, pdk_root

KIT = "ihp-sg13g2"
MODELS = Path("libs.tech") / "ngspice" / "models"
LIBRARY = "capacitors_mod_mismatch.lib"
CORNERS = "cornerCAP.lib"
FREQUENCY = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SWITCH = re.compile(r"^\(?mm_ok!=1\?0:1\)?$", re.I)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(.*)$", re.I)
SCALE = re.compile(r"\bscale\s*=\s*('[^']*'|\{[^}]*\}|\S+)", re.I)


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class KitCoefficient:
    ac_pct_um: float
    library: str
    parameter: str
    parameter_line: int
    applied_lines: tuple


@dataclass(frozen=True)
class Measurement:
    ac_pct_um: float
    mean: float
    relative_sigma: float
    count: int
    deck: Path


def bare(expression):
    expression = re.sub(r"\s+", "", expression)
    if len(expression) > 1 and (expression[0], expression[-1]) in (("'", "'"), ("{", "}"), ('"', '"')):
        expression = expression[1:-1]
    return expression


def arguments(text):
    parts, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    parts.append(text[start:])
    return parts


def value_of(text):
    if not re.fullmatch(NUMBER, text, re.I):
        return None
    return float(text)


def deviation(expression, where):
    """The 1-sigma relative deviation of agauss(1, variation, sigma)."""
    match = re.fullmatch(r"agauss\((.*)\)", bare(expression), re.I)
    parts = arguments(match.group(1)) if match else []
    if len(parts) != 3:
        raise MismatchError(f"{where}: agauss line not parsed: {expression}")
    nominal, variation, sigma = value_of(parts[0]), value_of(parts[1]), value_of(parts[2])

    # mm_ok switches the kit's mismatch off, and with it on sigma is 1
    if sigma is None and SWITCH.match(parts[2]):
        sigma = 1.0
    if nominal is None or variation is None or sigma is None:
        raise MismatchError(f"{where}: agauss line not parsed: {expression}")
    if nominal != 1:
        raise MismatchError(f"{where}: agauss nominal is {parts[0]}, not 1, so it is no relative deviation")
    if variation <= 0 or sigma <= 0:
        raise MismatchError(f"{where}: agauss deviation must be positive: {expression}")
    return variation / sigma


def area_scaled(expression, name):
    """True for exactly (1+(name-1)/sqrt(l*w*1e12)), factors in any order."""
    match = re.fullmatch(r"\(?1\+\(" + re.escape(name) + r"-1\)/sqrt\(([^()]*)\)\)?", bare(expression), re.I)
    if not match:
        return False
    factors = match.group(1).lower().split("*")
    scales = [value_of(factor) for factor in factors if factor not in ("l", "w")]
    return sorted(factor for factor in factors if factor in ("l", "w")) == ["l", "w"] and scales == [1e12]


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(pdk_root().resolve()))
    except (KitError, ValueError):
        return str(path)


def kit_ac(kit_name=KIT, models=None):
    """A_C in %·um as the kit's cap_cmim mismatch model states it; models may be a folder or the library itself."""
    if models is None:
        try:
            models = kit_path(kit_name) / MODELS
        except KitError as error:
            raise MismatchError(str(error)) from None
    path = Path(models)
    if path.is_dir() or not path.suffix:
        path = path / LIBRARY
    if not path.is_file():
        raise MismatchError(f"mismatch library missing: {path}")
    try:
        lines = extracted.logical_lines(path.read_text())
    except extracted.ExtractedError as error:
        raise MismatchError(f"{path}: {error}") from None

    # cap_cmim body
    start = next((index for index, (_, line) in enumerate(lines)
                  if re.match(r"^\.subckt\s+cap_cmim(\s|$)", line, re.I)), None)
    if start is None:
        raise MismatchError(f"{path}: no cap_cmim subcircuit")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"^\.ends\b", lines[index][1], re.I)), None)
    if end is None:
        raise MismatchError(f"{path}:{lines[start][0]}: cap_cmim has no .ends")
    body = lines[start + 1:end]

    # agauss parameter
    found = []
    for number, line in body:
        match = PARAMETER.match(line)
        if match and "agauss" in match.group(2).lower():
            found.append((number, match.group(1), match.group(2)))
    if not found:
        raise MismatchError(f"{path}: no agauss parameter in cap_cmim")
    if len(found) > 1:
        names = ", ".join(name for _, name, _ in found)
        raise MismatchError(f"{path}: more than one agauss parameter in cap_cmim ({names})")
    parameter_line, name, expression = found[0]
    relative = deviation(expression, f"{path}:{parameter_line}")

    # where it is applied
    applied = []
    for number, line in body:
        if number == parameter_line or not re.search(r"\b" + re.escape(name) + r"\b", line, re.I):
            continue
        scale = SCALE.search(line)
        if not scale or not area_scaled(scale.group(1), name):
            raise MismatchError(f"{path}:{number}: {name} is applied with a scaling other than "
                                f"1/sqrt(l*w*1e12), unparsed: {line}")
        applied.append(number)
    if not applied:
        raise MismatchError(f"{path}:{parameter_line}: {name} is never applied in cap_cmim")

    return KitCoefficient(ac_pct_um=round(relative * 100, 12), library=shown(path), parameter=name,
                          parameter_line=parameter_line, applied_lines=tuple(applied))


def deck_text(w_um, l_um, samples, seed, ac, nominal, library):
    lines = ["cap_cmim mismatch monte carlo"]
    if ac is None:
        lines.append(f".lib '{library}' cap_typ_mismatch")
        unit = f"cap_cmim w={w_um:g}u l={l_um:g}u"
    else:
        # the ideal mismatch capacitors belong in this deck only, never in a signed-off netlist
        sigma = ac / 100 / math.sqrt(w_um * l_um)
        lines += [f".lib '{library}' cap_typ",
                  ".subckt stated_unit plus minus",
                  f"xkit plus minus cap_cmim w={w_um:g}u l={l_um:g}u",
                  f"cmismatch plus minus c={{{nominal:.12g}*agauss(0, {sigma:.12g}, 1)}}",
                  ".ends stated_unit"]
        unit = "stated_unit"
    lines.append(f".options seed={seed}")

    for index in range(1, samples + 1):
        lines += [f"xunit{index} node{index} 0 {unit}", f"vdrive{index} node{index} 0 dc 0 ac 1"]

    lines += [".control", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let capacitance = vector({samples})"]
    for index in range(1, samples + 1):
        lines.append(f"let capacitance[{index - 1}] = -imag(i(vdrive{index})) / (2 * pi * {FREQUENCY:g})")
    lines += ["let count = length(capacitance)", "let average = mean(capacitance)",
              "let spread = stddev(capacitance)", "print count average spread", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def monte_carlo(folder, w_um, l_um, samples=200, seed=1, ac=None):
    """Measured A_C of cap_cmim at w by l; with ac given, the kit's mismatch is replaced by that A_C."""
    if w_um <= 0 or l_um <= 0:
        raise MismatchError(f"unit must have a positive size, not {w_um} by {l_um} um")
    if int(samples) != samples or samples < 3:
        raise MismatchError(f"at least 3 samples are needed, not {samples}")
    if int(seed) != seed or seed < 1:
        raise MismatchError(f"seed must be a positive integer, not {seed}")
    if ac is not None and not ac > 0:
        raise MismatchError(f"stated A_C must be positive, not {ac}")
    try:
        library = kit_path(KIT) / MODELS / CORNERS
    except KitError as error:
        raise MismatchError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    nominal = None if ac is None else spice.unit_ac(folder / "nominal", w_um, l_um)
    deck = folder / ("kit_mismatch.sp" if ac is None else "stated_mismatch.sp")
    deck.write_text(deck_text(w_um, l_um, int(samples), int(seed), ac, nominal, library))
    log, _ = spice.run(deck, folder)

    values = spice.printed(log, ["count", "average", "spread"])
    if values["count"] != samples:
        raise MismatchError(f"ngspice counted {values['count']:g} samples, not {samples}")
    if not all(math.isfinite(value) for value in values.values()) or values["average"] <= 0 or values["spread"] <= 0:
        raise MismatchError(f"ngspice printed unusable statistics: {values}")
    relative = values["spread"] / values["average"]
    return Measurement(ac_pct_um=relative * 100 * math.sqrt(w_um * l_um), mean=values["average"],
                       relative_sigma=relative, count=int(values["count"]), deck=deck)


def chi_square(probability, freedom):
    """Wilson-Hilferty quantile of the chi-square distribution."""
    z = NormalDist().inv_cdf(probability)
    term = 2 / (9 * freedom)
    return freedom * (1 - term + z * math.sqrt(term)) ** 3


def interval(measured_ac, samples, confidence=0.95):
    """Two-sided interval for the true A_C from a sample sigma with samples - 1 degrees of freedom."""
    if int(samples) != samples or samples < 3:
        raise MismatchError(f"at least 3 samples are needed, not {samples}")
    if not measured_ac > 0:
        raise MismatchError(f"measured A_C must be positive, not {measured_ac}")
    if not 0 < confidence < 1:
        raise MismatchError(f"confidence must lie between 0 and 1, not {confidence}")
    freedom = samples - 1
    tail = (1 - confidence) / 2
    high, low = chi_square(1 - tail, freedom), chi_square(tail, freedom)
    if low <= 0:
        raise MismatchError(f"too few samples ({samples}) for a {confidence:g} interval")
    return measured_ac * math.sqrt(freedom / high), measured_ac * math.sqrt(freedom / low)


def agrees(ac_read, measured_ac, samples, confidence=0.95):
    if not ac_read > 0:
        raise MismatchError(f"A_C must be positive, not {ac_read}")
    low, high = interval(measured_ac, samples, confidence)
    return low <= ac_read <= high
