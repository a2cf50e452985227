import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError, kit_path

PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
QUANTITIES = ("vgs", "vgd", "vds")

# device names become parts of ngspice vector names
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
MODEL = re.compile(r"sg13_\w+")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PRINTED = re.compile(r"\s*(vgs|vgd|vds)_(\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)
GROUND = "0"
# how a deck lists the devices it measures, in comment lines after its .control section
DEVICE_LINE = "* stress device"


class StressError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StressError(message)


@dataclass
class Stress:
    values: dict
    margin: float
    worst: tuple
    largest: dict

    @property
    def most(self):
        return max(volts for volts, _ in self.largest.values())


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None


# ratings

def model_statements(text):
    """Name and joined text of every .model statement, continuation lines included."""
    statements = []
    parts = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and parts is not None:
            parts.append(stripped[1:])
            continue
        if not stripped or stripped.startswith("*"):
            continue
        parts = None
        fields = stripped.split()
        if fields[0].lower() == ".model" and len(fields) > 1:
            parts = [" ".join(fields[2:])]
            statements.append((fields[1].lower(), parts))
    return [(name, " ".join(parts)) for name, parts in statements]


def section_limits(body, section, path):
    given = {}
    for key, value in ASSIGNMENT.findall(body):
        key = key.lower()
        if key.endswith("_max"):
            if key in given:
                raise StressError(f"{path}: {section} gives {key.upper()} twice")
            given[key] = value

    limits = {}
    for quantity in QUANTITIES:
        key = f"{quantity}_max"
        if key not in given:
            raise StressError(f"{path}: {section} gives no {key.upper()}")
        text = given[key].strip("'{}").strip()
        if not NUMBER.fullmatch(text) or float(text) <= 0:
            raise StressError(f"{path}: {key.upper()} of {section} is {given[key]!r}, not a positive number of volts")
        limits[quantity] = float(text)
    return limits


def ratings(path, model):
    """VGS_MAX, VGD_MAX and VDS_MAX of a kit MOS model, which every section of the model must share."""
    if not MODEL.fullmatch(model):
        raise StressError(f"{model!r} is not a kit MOS model such as sg13_lv_nmos")
    if path is None:
        try:
            path = kit_path("ihp-sg13g2") / PARAMETERS
        except KitError as error:
            raise StressError(str(error)) from None
    text = read(path)

    # sg13_lv_nmos is drawn from the sections sg13g2_lv_nmos_psp and sg13g2_lv_nmos_psp_rf
    base = "sg13g2_" + model[len("sg13_"):].lower() + "_psp"
    sections = [(name, section_limits(body, name, path)) for name, body in model_statements(text)
                if name == base or name.startswith(base + "_")]
    if not sections:
        raise StressError(f"{path} has no section of {model} (.model {base})")
    first, limits = sections[0]
    for name, other in sections[1:]:
        for quantity in QUANTITIES:
            if other[quantity] != limits[quantity]:
                raise StressError(f"{path}: {quantity.upper()}_MAX of {model} is {limits[quantity]:g} V in {first} "
                                  f"but {other[quantity]:g} V in {name}")
    return limits


def device_ratings(devices, path=None):
    """The ratings of every model that the devices use, {model: {quantity: volts}}."""
    return {model: ratings(path, model) for model in sorted({device[1] for device in devices})}


# devices

def checked(devices):
    devices = [tuple(device) for device in devices]
    if not devices:
        raise StressError("no devices are given")
    seen = set()
    for device in devices:
        if len(device) != 5:
            raise StressError(f"{' '.join(map(str, device))!r} is not name, model, drain, gate and source")
        name, model, *nodes = device
        if not NAME.fullmatch(name):
            raise StressError(f"device name {name!r} must be letters, digits and underscores, not starting with a "
                              "digit, because ngspice takes it into vector names")
        if name.lower() in seen:
            raise StressError(f"device {name} is listed twice")
        seen.add(name.lower())
        if not MODEL.fullmatch(model):
            raise StressError(f"{name} has model {model!r}, not a kit MOS model such as sg13_lv_nmos")
        for node in nodes:
            if not node or any(character.isspace() or character == '"' for character in node):
                raise StressError(f"{name} has node {node!r}, which cannot be quoted for ngspice")
    return devices


def deck_devices(text, where):
    """The devices that a deck lists in its '* stress device' lines."""
    devices = [tuple(line[len(DEVICE_LINE):].split()) for line in text.splitlines() if line.startswith(DEVICE_LINE)]
    if not devices:
        raise StressError(f"{where} lists no '{DEVICE_LINE}' lines")
    return checked(devices)


def read_devices(path):
    """The device list of the deck generator, one device a line: name model drain gate source."""
    devices = []
    for number, line in enumerate(read(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 5:
            raise StressError(f"{path} line {number} has {len(fields)} fields, not name model drain gate source")
        devices.append(tuple(fields))
    if not devices:
        raise StressError(f"{path} lists no devices")
    return checked(devices)


def voltage(node):
    # the .control parser takes v(xdut.bp[9]) as element 9 of a vector xdut.bp and an unquoted < or > as a
    # redirection, so every node is quoted; ground has no vector
    return GROUND if node == GROUND else f'v("{node}")'


def control_lines(devices):
    """Lines for after 'run' that print the largest |Vgs|, |Vgd| and |Vds| of each device."""
    lines = []
    for name, _, drain, gate, source in checked(devices):
        name = name.lower()
        pairs = {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source)}
        for quantity in QUANTITIES:
            plus, minus = pairs[quantity]
            lines.append(f"let {quantity}_{name} = vecmax(abs({voltage(plus)} - {voltage(minus)}))")
        lines.append("print " + " ".join(f"{quantity}_{name}" for quantity in QUANTITIES))
    return lines


# check

def printed_values(log_text, names):
    if not log_text.strip():
        raise StressError("the log is empty")
    if not log_text.endswith("\n"):
        raise StressError("the log is truncated: its last line is incomplete")
    found = {}
    for line in log_text.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise StressError(f"ngspice failed: {line.strip()}")
        match = PRINTED.match(line)
        if not match:
            continue
        quantity, name, value = match.group(1).lower(), match.group(2).lower(), match.group(3)
        label = f"{quantity}_{name}"
        if name not in names:
            raise StressError(f"the log holds {label}, but {name} is not in the device list")
        if (name, quantity) in found:
            raise StressError(f"{label} is printed twice")
        if not NUMBER.fullmatch(value):
            raise StressError(f"{label} is not a number: {value!r}")
        found[(name, quantity)] = float(value)
        if found[(name, quantity)] < 0:
            raise StressError(f"{label} is negative ({value}), but it is a magnitude")

    missing = [f"{quantity}_{name}" for name in names for quantity in QUANTITIES if (name, quantity) not in found]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise StressError(f"the log lacks {', '.join(missing[:3])}{more}")
    return found


def check(log_text, devices, ratings):
    """The printed stress of every device held to the ratings of its model, {model: {quantity: volts}}."""
    devices = checked(devices)
    models = {name.lower(): model for name, model, *_ in devices}
    for name, model in models.items():
        if model not in ratings or any(quantity not in ratings[model] for quantity in QUANTITIES):
            raise StressError(f"no rating of {model} is given, which {name} needs")
    values = printed_values(log_text, list(models))

    # margins, worst first
    margins = sorted((ratings[models[name]][quantity] - volts, name, quantity)
                     for (name, quantity), volts in values.items())
    over = [(name, quantity) for margin, name, quantity in margins if margin < 0]
    if over:
        name, quantity = over[0]
        more = f", and {len(over) - 1} more values exceed theirs" if len(over) > 1 else ""
        raise StressError(f"{name} {quantity} = {values[(name, quantity)]:.7g} V exceeds the rating of "
                          f"{ratings[models[name]][quantity]:g} V of {models[name]}{more}")

    # largest of each kind, the first device in the list on a tie
    largest = {}
    for quantity in QUANTITIES:
        for name in models:
            volts = values[(name, quantity)]
            if quantity not in largest or volts > largest[quantity][0]:
                largest[quantity] = (volts, name)
    margin, name, quantity = margins[0]
    return Stress(values=values, margin=margin, worst=(name, quantity), largest=largest)


def main(argv=None):
    parser = Parser(prog="python3 -m cacmatch.stress",
                    description="largest |Vgs|, |Vgd| and |Vds| of the block's MOS devices against the kit's ratings")
    parser.add_argument("--log", required=True, help="ngspice output of the testbench run")
    parser.add_argument("--devices", required=True, help="device list, one a line: name model drain gate source")
    parser.add_argument("--parameters", help=f"MOS parameter file instead of $PDK_ROOT/ihp-sg13g2/{PARAMETERS}")
    try:
        arguments = parser.parse_args(argv)
        devices = read_devices(arguments.devices)
        result = check(read(arguments.log), devices, device_ratings(devices, arguments.parameters))
    except StressError as error:
        print(f"cacmatch stress: {error}", file=sys.stderr)
        return 2
    print(f"stress_max_v = {result.most:.6e}")
    print(f"stress_margin_v = {result.margin:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
