import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extracted, spice
from .kit import kit_path
from .model import linearity
from .post import worst


class WeightsError(Exception):
    pass


# process, cap and res sections of the kit's corner libraries, vdd and temperature
CORNERS = {"tt": ("mos_tt", "cap_typ", "res_typ", 1.2, 27),
           "ss": ("mos_ss", "cap_wcs", "res_wcs", 1.08, 0),
           "ff": ("mos_ff", "cap_bcs", "res_bcs", 1.32, 85)}

# project ports that hold a switch off at vdd, or rest at VCM; every other port is tied to 0 V
HIGH = re.compile(r"^(vdd|vrefp|sample_b|up[pn](<\d+>|\[\d+\]|t))$", re.I)
MIDDLE = re.compile(r"^(vcm|top[pn])$", re.I)
LOW = re.compile(r"^(vss|vrefn|vin[pn]|sample|topsample|dn[pn](<\d+>|\[\d+\]|t))$", re.I)

# ideal sources drive the bottom plates, so a state need not last long. Against 40 ns
# states no weight of cdac10 moved by more than 0.0002 LSB at tt and ss, and 0.0007 LSB
# at ff, where the off top-plate switch leaks most.
STATE = 10e-9
RISE = 0.5e-9

# grid points a state and the point each state is read at
POINTS = 100
SAMPLE = 90

# rshunt gives a net with no DC path, such as a bottom plate left out of the measurement,
# an operating point at 0 V; on a top plate of 30 fF it is a time constant of 0.3 s
OPTIONS = "reltol=1e-6 abstol=1e-12 vntol=1e-9 rshunt=1e13"

FLAT = "weights_flat"

UNIT = "cap_cmim"


@dataclass
class Cell:
    path: Path
    cell: str
    ports: list
    settings: list = field(default_factory=list)   # parameters on the .subckt line
    elements: list = field(default_factory=list)   # (line number, tokens, nodes, model)

    def nets(self):
        found = set(self.ports)
        for _, _, nodes, _ in self.elements:
            found.update(nodes)
        return found


@dataclass
class Side:
    top: str
    bits: list
    termination: str = None
    steps: np.ndarray = None   # bits first, then the termination

    def nets(self):
        return [self.top, *self.bits] + ([self.termination] if self.termination else [])


@dataclass
class Result:
    path: Path
    cell: str
    corner: str
    sides: list
    weights: np.ndarray
    deck: Path
    wall: float

    def terminated(self):
        return self.sides[0].termination is not None


def number(text, where, line):
    """A SPICE number, or None for an expression in braces or quotes."""
    if re.fullmatch(r"\{.+\}|'.+'", text):
        return None
    try:
        return extracted.value(text)
    except ValueError:
        raise WeightsError(f"{where}: '{text}' is no value in '{line}'") from None


def element(tokens, where):
    """The tokens, nodes and model of an X, C or R line, after checking every word of it.

    The kit's KLayout LVS deck writes a unit as a C line with A, P and m. The kit's models
    have cap_cmim as a subcircuit of w and l alone, so such a line comes back as an X line
    without A and P.
    """
    line = " ".join(tokens)
    words = tokens[:-1] if tokens[-1] == "**FLOATING" else tokens
    positional = []
    settings = {}
    for token in words[1:]:
        if "=" in token:
            key, _, raw = token.partition("=")
            if not key or not raw:
                raise WeightsError(f"{where}: garbled setting '{token}' in '{line}'")
            settings[key.lower()] = number(raw, where, line)
        elif settings:
            raise WeightsError(f"{where}: unparsed line '{line}'")
        else:
            positional.append(token)
    if settings.get("m") is not None and not settings["m"] > 0:
        raise WeightsError(f"{where}: m must be positive in '{line}'")

    kind = tokens[0][0].lower()
    if kind == "x":
        if len(positional) < 2:
            raise WeightsError(f"{where}: unparsed line '{line}'")
        nodes, model = positional[:-1], positional[-1]
        if model.lower() == UNIT and (len(nodes) != 2 or "w" not in settings or "l" not in settings):
            raise WeightsError(f"{where}: cap_cmim needs two nodes, w and l: '{line}'")
        return tokens, nodes, model
    if len(positional) != 3:
        raise WeightsError(f"{where}: unparsed line '{line}'")
    if kind == "c" and positional[2].lower() == UNIT:
        if "w" not in settings or "l" not in settings:
            raise WeightsError(f"{where}: cap_cmim needs two nodes, w and l: '{line}'")
        kept = [token for token in words[4:] if token.partition("=")[0].lower() in ("w", "l", "m")]
        return [f"X{tokens[0]}", *positional, *kept], positional[:2], positional[2]
    number(positional[2], where, line)
    return tokens, positional[:2], None


def read(path):
    """The top cell of a netlist, which no other cell places, and every cell by name."""
    path = Path(path)
    if not path.is_file():
        raise WeightsError(f"netlist {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WeightsError(f"cannot read {path}: {error}") from None
    try:
        lines = extracted.logical_lines(text)
    except extracted.ExtractedError as error:
        raise WeightsError(f"{path}: {error}") from None

    cells = {}
    loose = Cell(path, "the top level", [])
    current = None
    for line_number, line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        where = f"{path}:{line_number}"
        if head == ".subckt":
            if current is not None:
                raise WeightsError(f"{where}: .subckt inside {current.cell}")
            if len(tokens) < 2:
                raise WeightsError(f"{where}: unparsed line '{line}'")
            if tokens[1].lower() in cells:
                raise WeightsError(f"{where}: a second subcircuit {tokens[1]}")
            current = Cell(path, tokens[1], [token for token in tokens[2:] if "=" not in token],
                           [token for token in tokens[2:] if "=" in token])
            cells[tokens[1].lower()] = current
        elif head == ".ends":
            if current is None:
                raise WeightsError(f"{where}: .ends with no .subckt")
            current = None
        elif head == ".end":
            break
        elif head[0] in "xcr":
            tokens, nodes, model = element(tokens, where)
            (current or loose).elements.append((line_number, tokens, nodes, model))
        else:
            raise WeightsError(f"{where}: unparsed line '{line}'")
    if current is not None:
        raise WeightsError(f"{path}: {current.cell} has no .ends")

    # a flat netlist has no ports, so the nets named as the project's ports stand in for them
    if loose.elements:
        loose.ports = sorted(net for net in loose.nets() if HIGH.match(net) or MIDDLE.match(net) or LOW.match(net))
        return loose, cells
    placed = {model.lower() for cell in cells.values() for *_, model in cell.elements if model}
    tops = [cell for name, cell in cells.items() if name not in placed]
    if not tops:
        raise WeightsError(f"{path} holds no devices")
    if len(tops) > 1:
        raise WeightsError(f"{path} has more than one top cell: {', '.join(cell.cell for cell in tops)}")
    return tops[0], cells


def project_sides(bits):
    sides = []
    for letter in "PN":
        nets, termination = extracted.bit_nets(letter, bits)
        sides.append(Side(f"TOP{letter}", nets, termination))
    return sides


def plain(net):
    return re.sub(r"\\(.)", r"\1", net)


def named(top, present, net):
    try:
        return extracted.named(top, present, net)
    except extracted.ExtractedError as error:
        # KLayout writes the net $3 as \$3, and either spelling names it
        escaped = [name for name in present if name != net and plain(name) == net]
        if len(escaped) == 1:
            return escaped[0]
        raise WeightsError(str(error)) from None


def resolve(top, sides):
    """The sides with every net under the name it has in the top cell."""
    present = top.nets()
    seen = {}
    resolved = []
    for side in sides:
        names = side.nets()
        found = []
        for net in names:
            name = named(top, present, net)
            if name.lower() in seen:
                raise WeightsError(f"{seen[name.lower()]} and {net} are both the net {name}")
            seen[name.lower()] = net
            found.append(name)
        resolved.append(Side(found[0], found[1:1 + len(side.bits)],
                             found[-1] if side.termination else None))
    return resolved


def copy(top, cells, sides, folder):
    """The netlist again, its top cell with every measured net among its ports.

    A unit of the top cell with no plate on a measured net, such as a dummy, is left out.
    """
    ports = list(top.ports)
    known = {port.lower() for port in ports}
    measured = {net.lower() for side in sides for net in side.nets()}
    for side in sides:
        for net in side.nets():
            if net.lower() not in known:
                ports.append(net)
                known.add(net.lower())

    lines = [f"* {top.path.name} for cacmatch weights"]
    flat = all(cell is not top for cell in cells.values())
    for cell in [*cells.values(), *([top] if flat else [])]:
        name = FLAT if cell is top and flat else cell.cell
        header = ports if cell is top else cell.ports
        lines.append(f".subckt {name} {' '.join([*header, *cell.settings])}")
        lines += [" ".join(tokens) for _, tokens, nodes, model in cell.elements
                  if cell is not top or (model or "").lower() != UNIT
                  or any(node.lower() in measured for node in nodes)]
        lines.append(f".ends {name}")
    path = Path(folder) / f"{top.path.stem}_weights.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, ports, FLAT if flat else top.cell


def node_of(port, nodes):
    if port.lower() in nodes:
        return nodes[port.lower()]
    if HIGH.match(port):
        return "vdd"
    if MIDDLE.match(port):
        return "vcm"
    return "0"


def plan(sides):
    """Deck node of every measured net, and the state in which each bottom net goes up."""
    nodes = {}
    order = []
    for index, side in enumerate(sides):
        nodes[side.top.lower()] = f"top{index}"
        for bit, net in enumerate(side.bits):
            nodes[net.lower()] = f"bottom{index}_{bit}"
            order.append((index, str(bit), net))
        if side.termination:
            nodes[side.termination.lower()] = f"bottom{index}_t"
            order.append((index, "t", side.termination))
    return nodes, order


def deck(netlist, cell, ports, sides, corner, folder):
    mos, cap, res, vdd, temperature = CORNERS[corner]
    models = kit_path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
    nodes, order = plan(sides)
    stop = (2 * len(order) + 1) * STATE

    lines = [f"cacmatch weights: {netlist.name} at {corner}",
             f".lib {models}/cornerMOSlv.lib {mos}",
             f".lib {models}/cornerCAP.lib {cap}",
             f".lib {models}/cornerRES.lib {res}",
             f".temp {temperature}",
             f".param vdd={vdd}",
             f".include {netlist.resolve()}",
             "",
             f"xdut {' '.join(node_of(port, nodes) for port in ports)} {cell}",
             "vvdd vdd 0 {vdd}",
             "vvcm vcm 0 {vdd/2}"]

    # each bottom net goes up at the start of one state and back down at the start of the next
    for position, (index, bit, _) in enumerate(order):
        up = (2 * position + 1) * STATE
        down = up + STATE
        lines.append(f"vbottom{index}_{bit} bottom{index}_{bit} 0 "
                     f"pwl(0 0 {up:.4g} 0 {up + RISE:.4g} {{vdd}} {down:.4g} {{vdd}} {down + RISE:.4g} 0)")

    # the top plates float from a rest at VCM, as after sampling
    for index in range(len(sides)):
        lines.append(f".ic v(top{index})={{vdd/2}}")
    tops = " ".join(f"top{index}" for index in range(len(sides)))
    lines += [f".options {OPTIONS}", f".tran {STATE / POINTS:.4g} {stop:.4g} 0 {STATE / 20:.4g}", "",
              ".control", "set numdgt=10", f"save {tops}", "run",
              "* meas would round every level to seven digits, so the levels are read off a fixed grid",
              f"linearize {tops}"]

    names = []
    measured = set()
    for position, (index, bit, _) in enumerate(order):
        for state in range(2 * position, 2 * position + 3):
            if (index, state) not in measured:
                lines.append(f"let level{index}_{state} = top{index}[{state * POINTS + SAMPLE}]")
                measured.add((index, state))
        before, up, after = (f"level{index}_{state}" for state in range(2 * position, 2 * position + 3))
        name = f"step{index}_{bit}"
        lines.append(f"let {name} = (2*{up} - {before} - {after}) / 2")
        names.append(name)
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]

    path = Path(folder) / "weights.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, names


def bit_weights(steps, terminated):
    """Weights in LSB from the steps of each side, one row a side, the termination last.

    With a termination an LSB is a 2^N-th of the whole step, and without one the sum of
    the bits' steps over 2^N - 1.
    """
    steps = np.asarray(steps, dtype=float)
    bits = steps.shape[1] - (1 if terminated else 0)
    if bits < 2:
        raise WeightsError("at least two bits are needed for DNL and INL")
    if not np.all(np.isfinite(steps)):
        raise WeightsError("a step is not a finite number")
    full = 2 ** bits if terminated else 2 ** bits - 1
    weights = full * np.mean(steps[:, :bits] / steps.sum(axis=1, keepdims=True), axis=0)
    for bit, weight in enumerate(weights):
        if not weight > 0:
            raise WeightsError(f"bit {bit} weighs {weight:.6g} LSB, and every weight must be positive")
    return weights


def measure(path, sides, corner="tt", build="build/weights"):
    if corner not in CORNERS:
        raise WeightsError(f"unknown corner '{corner}'; known corners: {', '.join(CORNERS)}")
    if len(sides[0].bits) < 2:
        raise WeightsError("at least two bits are needed for DNL and INL")
    top, cells = read(path)
    sides = resolve(top, sides)

    folder = Path(build)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, ports, cell = copy(top, cells, sides, folder)
    path_of_deck, names = deck(netlist, cell, ports, sides, corner, folder)
    log, wall = spice.run(path_of_deck, folder, transistors=True)

    # a step missing from the log is never read as zero
    try:
        found = spice.printed(log, names)
    except spice.SpiceError as error:
        raise WeightsError(f"no measurement in {folder / 'ngspice.log'}: {error}") from None
    _, order = plan(sides)
    for index, side in enumerate(sides):
        entries = [(bit, net) for position, bit, net in order if position == index]
        side.steps = np.array([found[f"step{index}_{bit}"] for bit, _ in entries])
        for (_, net), step in zip(entries, side.steps):
            if not step > 0:
                raise WeightsError(f"{net} moves {side.top} by {step:.6g} V, so its weight is not positive")

    weights = bit_weights([side.steps for side in sides], sides[0].termination is not None)
    return Result(Path(path), top.cell, corner, sides, weights, path_of_deck, wall)


def worst_codes(weights):
    """Max |DNL| and max |INL|, each with its code."""
    dnl, inl = linearity(weights)
    return worst(dnl), worst(inl)


def figure(weight):
    # a weight just above zero must not print as zero
    return f"{weight:.6f}" if abs(weight) >= 1e-3 else f"{weight:.3e}"


def table(result):
    sides = result.sides
    bits = len(result.weights)
    full = 2 ** bits if result.terminated() else 2 ** bits - 1
    shares = [full * side.steps / side.steps.sum() for side in sides]
    _, _, _, vdd, temperature = CORNERS[result.corner]

    lines = [f"{result.cell} in {result.path} at {result.corner} ({vdd} V, {temperature} C), "
             f"top {' and '.join(side.top for side in sides)}, ngspice {result.wall:.1f} s"]
    header = ["bit"] + [f"{side.top} net" for side in sides]
    if len(sides) > 1:
        header += [f"{side.top} LSB" for side in sides]
    header += ["weight LSB", "error LSB"]
    rows = []
    for bit in range(bits):
        row = [str(bit)] + [side.bits[bit] for side in sides]
        if len(sides) > 1:
            row += [figure(share[bit]) for share in shares]
        row += [figure(result.weights[bit]), f"{result.weights[bit] - 2 ** bit:+.6f}"]
        rows.append(row)
    if result.terminated():
        weight = np.mean([share[-1] for share in shares])
        row = ["t"] + [side.termination for side in sides]
        if len(sides) > 1:
            row += [figure(share[-1]) for share in shares]
        row += [figure(weight), f"{weight - 1:+.6f}"]
        rows.append(row)

    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    for row in [header, *rows]:
        lines.append("  ".join(text.rjust(width) if column else text.ljust(width)
                               for column, (text, width) in enumerate(zip(row, widths))))
    (dnl, dnl_code), (inl, inl_code) = worst_codes(result.weights)
    lines.append(f"max |DNL| = {dnl:.6f} LSB at code {dnl_code}")
    lines.append(f"max |INL| = {inl:.6f} LSB at code {inl_code}")
    return "\n".join(lines)
