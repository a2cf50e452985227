import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import KitError, kit_path


class ExtractedError(Exception):
    pass


MODEL_DIR = "libs.tech/ngspice/models"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def value(text):
    """A SPICE number such as 2u, 6.5023e-16 or 1meg."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def product(text, params):
    """A value or a product of values and parameter names, as in 0.9*1.5E-15."""
    result = 1.0
    for factor in text.split("*"):
        factor = factor.strip().strip("{}'")
        if factor.lower() in params:
            result *= params[factor.lower()]
        else:
            result *= value(factor)
    return result


@dataclass
class UnitModel:
    cj: float
    cjsw: float
    scale: float
    corner: str
    sources: tuple

    def capacitance(self, w, l):
        """cmim_core with w and l in metres, as cap_cmim passes them (w/sf, scale=1)."""
        w = w / self.scale
        l = l / self.scale
        return self.cj * w * l + self.cjsw * 2 * (w + l)


def section(text, name):
    match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if not match:
        raise ExtractedError(f"no section .LIB {name}")
    return match.group(1)


def params(text):
    found = {}
    for match in re.finditer(r"^\.param\s+(.+)$", text, re.I | re.M):
        for name, raw in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)):
            found[name.lower()] = product(raw, found)
    return found


def unit_model(kit="ihp-sg13g2", corner="cap_typ", folder=None):
    """CJ and CJSW of cmim_core at a corner of the kit's cornerCAP.lib."""
    try:
        folder = Path(folder) if folder else kit_path(kit) / MODEL_DIR
    except KitError as error:
        raise ExtractedError(str(error)) from None
    corners = folder / "cornerCAP.lib"
    models = folder / "capacitors_mod.lib"
    for path in (corners, models):
        if not path.is_file():
            raise ExtractedError(f"model file missing: {path}")
    try:
        corner_params = params(section(corners.read_text(), corner))
        text = models.read_text()
        card = re.search(r"^\.model\s+cmim_core\s+c\s*\((.*?)\)", text, re.I | re.M | re.S)
        if not card:
            raise ExtractedError(f"no .model cmim_core in {models}")
        entries = {name.lower(): raw for name, raw in re.findall(r"(\w+)\s*=\s*(\S+)", card.group(1))}
        for unhandled in ("narrow", "short", "del"):
            if unhandled in entries and product(entries[unhandled], corner_params) != 0:
                raise ExtractedError(f"cmim_core sets {unhandled.upper()}, which this reader does not handle")
        for needed in ("cj", "cjsw"):
            if needed not in entries:
                raise ExtractedError(f"cmim_core in {models} has no {needed.upper()}")
        cj = product(entries["cj"], corner_params)
        cjsw = product(entries["cjsw"], corner_params)
        subckt = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, re.I | re.M | re.S)
        if not subckt:
            raise ExtractedError(f"no .subckt cap_cmim in {models}")
        scale = params(subckt.group(1)).get("sf")
        if scale is None:
            raise ExtractedError(f"cap_cmim in {models} has no sf parameter")
    except ValueError as error:
        raise ExtractedError(f"model files under {folder}: {error}") from None
    return UnitModel(cj=cj, cjsw=cjsw, scale=scale, corner=corner, sources=(corners, models))


@dataclass
class Unit:
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    units: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)   # (name, net, net, farad)
    resistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)      # other subcircuit instances, (name, nodes, model)

    def nets(self):
        found = set(self.ports)
        for unit in self.units:
            found.update((unit.top, unit.bottom))
        for _, a, b, _ in self.capacitors:
            found.update((a, b))
        return found


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        # Magic marks floating nets with an inline comment
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractedError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"extracted netlist {path} does not exist")
    netlist = None
    ended = False
    for number, line in logical_lines(path.read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        where = f"{path}:{number}"
        if netlist is None or ended:
            if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell and netlist is None:
                netlist = Netlist(path=path, cell=cell, ports=tokens[2:])
            continue
        if head == ".ends":
            ended = True
        elif head == ".subckt":
            raise ExtractedError(f"{where}: subcircuit inside {cell}; the netlist must be flat")
        elif head[0] == "x":
            parse_instance(netlist, tokens, where)
        elif head[0] == "c":
            name, a, b, farad = two_terminal(tokens, where)
            netlist.capacitors.append((name, a, b, farad))
        elif head[0] == "r":
            netlist.resistors.append(two_terminal(tokens, where))
        else:
            raise ExtractedError(f"{where}: unparsed line '{line}'")
    if netlist is None:
        raise ExtractedError(f"{path} has no subcircuit {cell}")
    if not ended:
        raise ExtractedError(f"{path}: subcircuit {cell} has no .ends")
    return netlist


def two_terminal(tokens, where):
    # Magic marks a capacitor to an untied substrate with a trailing **FLOATING
    if len(tokens) == 5 and tokens[4] == "**FLOATING":
        tokens = tokens[:4]
    if len(tokens) != 4:
        raise ExtractedError(f"{where}: unparsed line '{' '.join(tokens)}'")
    try:
        return tokens[0], tokens[1], tokens[2], value(tokens[3])
    except ValueError as error:
        raise ExtractedError(f"{where}: {error}") from None


def parse_instance(netlist, tokens, where):
    settings = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, raw = token.partition("=")
            settings[key.lower()] = raw
        elif settings:
            raise ExtractedError(f"{where}: unparsed line '{' '.join(tokens)}'")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise ExtractedError(f"{where}: unparsed line '{' '.join(tokens)}'")
    model = positional[-1]
    nodes = positional[:-1]
    if model != "cap_cmim":
        netlist.devices.append((tokens[0], nodes, model))
        return
    if len(nodes) != 2 or "w" not in settings or "l" not in settings:
        raise ExtractedError(f"{where}: cap_cmim needs two nodes, w and l: '{' '.join(tokens)}'")
    try:
        w = value(settings["w"])
        l = value(settings["l"])
    except ValueError as error:
        raise ExtractedError(f"{where}: {error}") from None
    if w <= 0 or l <= 0:
        raise ExtractedError(f"{where}: cap_cmim with a size that is not positive")
    netlist.units.append(Unit(tokens[0], nodes[0], nodes[1], w, l))


@dataclass
class Bit:
    net: str
    units: int
    unit_capacitance: float   # mean over the bit's units
    unit_total: float
    coupling: float           # wiring capacitance between the bit net and the top plate

    @property
    def total(self):
        return self.unit_total + self.coupling


@dataclass
class Side:
    letter: str
    top: str
    bits: list
    termination: Bit
    top_units: float          # every unit with a plate on the top net
    wiring: dict              # net -> wiring capacitance from the top net

    @property
    def top_wiring(self):
        return sum(self.wiring.values())

    @property
    def top_total(self):
        return self.top_units + self.top_wiring

    @property
    def array_total(self):
        return sum(bit.total for bit in self.bits) + self.termination.total

    @property
    def lsb(self):
        return self.array_total / 2 ** len(self.bits)

    def weights(self):
        return [bit.total for bit in self.bits]

    def errors(self):
        """Each bit's departure from its binary share of the array, in LSB."""
        return [(bit.total - 2 ** k * self.lsb) / self.lsb for k, bit in enumerate(self.bits)]


def bit_nets(letter, bits):
    return [f"B{letter}<{k}>" for k in range(bits)], f"B{letter}T"


def inner_name(net):
    """The name Magic gives a net that is no port of the cell: BP<3> becomes bp[3]."""
    return net.lower().replace("<", "[").replace(">", "]")


def named(netlist, present, net):
    found = [name for name in dict.fromkeys([net, inner_name(net)]) if name in present]
    if not found:
        raise ExtractedError(f"{netlist.path}: {netlist.cell} has no net {net}")
    if len(found) > 1:
        raise ExtractedError(f"{netlist.path}: {netlist.cell} has both {found[0]} and {found[1]}")
    return found[0]


def side_of(netlist, model, letter, bits):
    present = netlist.nets()
    top = named(netlist, present, f"TOP{letter}")
    nets, termination = bit_nets(letter, bits)
    nets = [named(netlist, present, net) for net in nets]
    termination = named(netlist, present, termination)

    def bit(net):
        units = [u for u in netlist.units if {u.top, u.bottom} == {top, net}]
        if not units:
            raise ExtractedError(f"{netlist.path}: no cap_cmim unit joins {net} to {top}")
        total = sum(model.capacitance(u.w, u.l) for u in units)
        coupling = sum(c for _, a, b, c in netlist.capacitors if {a, b} == {top, net})
        return Bit(net, len(units), total / len(units), total, coupling)

    top_units = sum(model.capacitance(u.w, u.l) for u in netlist.units
                    if (u.top == top) != (u.bottom == top))
    wiring = {}
    for _, a, b, farad in netlist.capacitors:
        if (a == top) != (b == top):
            other = b if a == top else a
            wiring[other] = wiring.get(other, 0.0) + farad
    return Side(letter, top, [bit(net) for net in nets], bit(termination), top_units, wiring)


def read(path, cell, bits, letters=("P", "N"), model=None):
    if bits < 1:
        raise ExtractedError(f"bits must be at least 1, got {bits}")
    model = model or unit_model()
    netlist = read_netlist(path, cell)
    return {letter: side_of(netlist, model, letter, bits) for letter in letters}


def bottom_wiring(path, cell, bits, letters=("P", "N")):
    """Wiring capacitance on each bottom-plate net, the larger side's, in farad; termination last.

    Every plain capacitor with the net on one side counts, so coupling to the other bottom
    plates counts in full: those are held by their own switches while this one settles."""
    if bits < 1:
        raise ExtractedError(f"bits must be at least 1, got {bits}")
    netlist = read_netlist(path, cell)
    present = netlist.nets()
    wiring = [0.0] * (bits + 1)
    for letter in letters:
        nets, termination = bit_nets(letter, bits)
        for index, net in enumerate(nets + [termination]):
            name = named(netlist, present, net)
            if not any(name in (u.top, u.bottom) for u in netlist.units):
                raise ExtractedError(f"{netlist.path}: no cap_cmim unit has a plate on {net}")
            total = sum(farad for _, a, b, farad in netlist.capacitors if (a == name) != (b == name))
            wiring[index] = max(wiring[index], total)
    return wiring
