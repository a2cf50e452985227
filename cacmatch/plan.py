import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import model
from .kit import Kit, KitError


class PlanError(Exception):
    pass


@dataclass
class Plan:
    name: str
    cell: str
    kit: Kit
    bits: int
    differential: bool
    vref: float
    unit_device: str
    unit_w: float
    unit_l: float
    pitch: float
    dummy_rings: int
    centroid: str
    source: Path
    mismatch: dict = field(default_factory=dict)
    switches: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    split: dict = field(default_factory=dict)

    @property
    def is_split(self):
        return bool(self.split)

    @property
    def lower_bits(self):
        return self.split["lower_bits"] if self.split else 0

    @property
    def decisions(self):
        """Names of the decisions, least significant first: the bits, with R after the lower bits of a split."""
        if not self.split:
            return [str(bit) for bit in range(self.bits)]
        return split_names(self.bits, self.split["lower_bits"])

    @property
    def scheme(self):
        if not self.split:
            return model.binary(self.bits)
        lower = self.split["lower_bits"]
        return model.Scheme(digital=tuple(reversed(self.split["digital_weights"])), codes=2 ** self.bits,
                            held=(lower - 1,), release=lower)

    @property
    def columns(self):
        return 2 ** ((self.bits + 1) // 2)

    @property
    def rows(self):
        return 2 ** (self.bits // 2)

    @property
    def booster(self):
        return bool(self.switches.get("booster", False))

    @property
    def positions(self):
        """Columns and rows of a side with its dummy rings."""
        return self.columns + 2 * self.dummy_rings, self.rows + 2 * self.dummy_rings


REQUIRED = {
    "name": str,
    "cell": str,
    "kit": str,
    "bits": int,
    "differential": bool,
    "vref": (int, float),
    "unit": dict,
    "pitch_um": (int, float),
    "dummy_rings": int,
    "centroid": str,
}

LEAST_BITS = 4
MOST_BITS = 12

# written by cacmatch size, absent from a plan written by hand
OPTIONAL = {"mismatch": dict, "switches": dict, "predicted": dict, "split": dict}
WIDTHS = ("up_w_um", "down_w_um", "input_nmos_w_um", "input_pmos_w_um")


def split_names(bits, lower):
    return [str(bit) for bit in range(lower)] + ["R"] + [str(bit) for bit in range(lower, bits)]


def binary_only(plan, what):
    """Stops a command that knows only the binary arrays when it is given a split plan."""
    if plan.is_split:
        raise PlanError(f"plan {plan.source} is a split array, and {what} does not build split arrays yet "
                        f"(signoff/pending: unbuilt:cell:cdac12)")


def min_pitch(kit, side):
    """MIM side plus the Metal5 enclosure on both plates and the wide Metal5 space."""
    return side + 2 * kit.rule("Mim_c") + kit.rule("Mn_e")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"plan {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise PlanError(f"plan {path} is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise PlanError(f"plan {path} does not hold a mapping of keys")

    for key, kind in REQUIRED.items():
        if key not in data:
            raise PlanError(f"plan {path} has no '{key}'")
        if not isinstance(data[key], kind) or (kind is int and isinstance(data[key], bool)):
            raise PlanError(f"plan {path}: '{key}' has the wrong type ({data[key]!r})")
    for key, kind in OPTIONAL.items():
        if key in data and not isinstance(data[key], kind):
            raise PlanError(f"plan {path}: '{key}' has the wrong type ({data[key]!r})")
    unknown = set(data) - set(REQUIRED) - set(OPTIONAL)
    if unknown:
        raise PlanError(f"plan {path} has unknown keys: {', '.join(sorted(unknown))}")

    unit = data["unit"]
    for key in ("device", "w_um", "l_um"):
        if key not in unit:
            raise PlanError(f"plan {path}: unit has no '{key}'")
    if unit["device"] != "cap_cmim":
        raise PlanError(f"plan {path}: unit device '{unit['device']}' is not cap_cmim")

    try:
        kit = Kit(data["kit"])
    except KitError as error:
        raise PlanError(f"plan {path}: {error}") from None

    bits = data["bits"]
    if not LEAST_BITS <= bits <= MOST_BITS:
        raise PlanError(f"plan {path}: bits must be from {LEAST_BITS} to {MOST_BITS} (got {bits})")
    if data["centroid"] not in ("2d", "1d"):
        raise PlanError(f"plan {path}: centroid must be 2d or 1d (got {data['centroid']})")
    if data["dummy_rings"] < 0:
        raise PlanError(f"plan {path}: dummy_rings must not be negative")

    w = float(unit["w_um"])
    l = float(unit["l_um"])
    if w != l:
        raise PlanError(f"plan {path}: the unit must be square (w {w}, l {l})")
    least = min_pitch(kit, w)
    if data["pitch_um"] < least - 1e-9:
        raise PlanError(f"plan {path}: pitch {data['pitch_um']} um is below the rule minimum {least:.3f} um")
    if w < kit.rule("Mim_a"):
        raise PlanError(f"plan {path}: unit side {w} um is below the MIM width rule {kit.rule('Mim_a')} um")

    mismatch = data.get("mismatch", {})
    if mismatch:
        ac = mismatch.get("ac_pct_um")
        if not isinstance(ac, (int, float)) or isinstance(ac, bool) or ac <= 0:
            raise PlanError(f"plan {path}: mismatch needs a positive ac_pct_um (got {ac!r})")
        if mismatch.get("source") not in ("kit", "stated"):
            raise PlanError(f"plan {path}: mismatch source must be kit or stated (got {mismatch.get('source')!r})")
    split = data.get("split", {})
    if split:
        check_split(path, split, kit, bits)
    names = ([*range(split["lower_bits"]), "R", *range(split["lower_bits"], bits)] if split
             else [*range(bits), "T"])
    switches = data.get("switches", {})
    if switches:
        check_switches(path, switches, kit, names)

    return Plan(
        name=data["name"],
        cell=data["cell"],
        kit=kit,
        bits=bits,
        differential=data["differential"],
        vref=float(data["vref"]),
        unit_device=unit["device"],
        unit_w=w,
        unit_l=l,
        pitch=float(data["pitch_um"]),
        dummy_rings=data["dummy_rings"],
        centroid=data["centroid"],
        source=path,
        mismatch=mismatch,
        switches=switches,
        predicted=data.get("predicted", {}),
        split=split,
    )


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


SPLIT = ("lower_bits", "lower_unit", "lower_pitch_um", "bridge", "capacitance_ff", "parasitic_source",
         "residual_lsb", "decisions", "digital_weights", "level_shift")
CAPACITORS = ("upper_unit", "lower_unit", "bridge", "parasitic")


def check_split(path, split, kit, bits):
    """The split array's own keys; its weights must keep the redundancy rule, and its lower unit
    must be more than the upper unit over 2^lower_bits at every corner."""
    missing = [key for key in SPLIT if key not in split]
    if missing:
        raise PlanError(f"plan {path}: split has no {', '.join(missing)}")
    unknown = sorted(set(split) - set(SPLIT))
    if unknown:
        raise PlanError(f"plan {path}: split has unknown keys: {', '.join(unknown)}")
    lower = split["lower_bits"]
    if not isinstance(lower, int) or isinstance(lower, bool) or not 2 <= lower < bits:
        raise PlanError(f"plan {path}: split lower_bits must be a whole number from 2 to {bits - 1} "
                        f"(got {lower!r})")
    for key in ("lower_unit", "bridge"):
        device = split[key]
        if not isinstance(device, dict) or not number(device.get("w_um")) or not number(device.get("l_um")):
            raise PlanError(f"plan {path}: split {key} needs w_um and l_um")
        if min(device["w_um"], device["l_um"]) < kit.rule("Mim_a") - 1e-9:
            raise PlanError(f"plan {path}: split {key} is below the MIM width rule {kit.rule('Mim_a')} um")
        if device["w_um"] * device["l_um"] > kit.rule("Mim_g") + 1e-9:
            raise PlanError(f"plan {path}: split {key} of {device['w_um'] * device['l_um']:.0f} um2 is above "
                            f"the kit's largest MIM device, {kit.rule('Mim_g'):g} um2")
    if split["lower_unit"]["w_um"] != split["lower_unit"]["l_um"]:
        raise PlanError(f"plan {path}: the lower unit must be square")
    if not number(split["lower_pitch_um"]) or \
            split["lower_pitch_um"] < min_pitch(kit, split["lower_unit"]["w_um"]) - 1e-9:
        raise PlanError(f"plan {path}: split lower_pitch_um {split['lower_pitch_um']!r} is below the rule minimum "
                        f"{min_pitch(kit, split['lower_unit']['w_um']):.3f} um")

    names = split_names(bits, lower)
    if split["decisions"] != list(reversed(names)):
        raise PlanError(f"plan {path}: split decisions must be {', '.join(reversed(names))}, in that order")
    weights = split["digital_weights"]
    if not isinstance(weights, list) or len(weights) != bits + 1 or not all(
            isinstance(weight, int) and not isinstance(weight, bool) and weight > 0 for weight in weights):
        raise PlanError(f"plan {path}: split digital_weights must be {bits + 1} positive whole numbers, "
                        f"one a decision in the order decided")
    # the first decision that breaks the rule, in the order decided
    slacks = model.redundancy(list(reversed(weights)))
    for index in range(bits, -1, -1):
        if slacks[index] < 0:
            raise PlanError(f"plan {path}: digital weight {weights[bits - index]} of decision {names[index]} breaks "
                            f"the redundancy rule, since it is more than the sum of the later weights plus one "
                            f"({slacks[index] + weights[bits - index]}), so some codes can never be reached")
    if sum(weights) < 2 ** bits - 1:
        raise PlanError(f"plan {path}: the digital weights add to {sum(weights)}, short of {2 ** bits - 1}")
    shift = split["level_shift"]
    wanted = {"held": str(lower - 1), "released_before": "R", "lsb": 2 ** (lower - 1)}
    if shift != wanted:
        raise PlanError(f"plan {path}: split level_shift must be {wanted} (got {shift!r})")

    corners = split["capacitance_ff"]
    if not isinstance(corners, dict) or not corners:
        raise PlanError(f"plan {path}: split capacitance_ff needs one entry a corner")
    for corner, values in corners.items():
        if not isinstance(values, dict) or sorted(values) != sorted(CAPACITORS) or not all(
                number(values[key]) and values[key] > 0 for key in CAPACITORS[:3]) or \
                not (number(values["parasitic"]) and values["parasitic"] >= 0):
            raise PlanError(f"plan {path}: split capacitance_ff at {corner} needs positive "
                            f"{', '.join(CAPACITORS[:3])} and a parasitic of at least 0 fF")
        if values["lower_unit"] <= values["upper_unit"] / 2 ** lower:
            raise PlanError(f"plan {path}: at {corner} the lower unit of {values['lower_unit']:g} fF is at most the "
                            f"upper unit of {values['upper_unit']:g} fF over {2 ** lower}, so no bridge can make "
                            f"the lower sub-array span one upper unit")
    residual = split["residual_lsb"]
    if not isinstance(residual, dict) or sorted(residual) != sorted(corners) or \
            not all(number(value) for value in residual.values()):
        raise PlanError(f"plan {path}: split residual_lsb needs a number for each corner of capacitance_ff")
    if not isinstance(split["parasitic_source"], str) or not split["parasitic_source"]:
        raise PlanError(f"plan {path}: split parasitic_source must say where the parasitic comes from")


def check_switches(path, switches, kit, names):
    length = switches.get("l_um")
    if not number(length) or length < kit.rule("Gat_a") - 1e-9:
        raise PlanError(f"plan {path}: switch length {length!r} is below the gate length rule {kit.rule('Gat_a')} um")
    rows = switches.get("bits")
    if not isinstance(rows, list) or [row.get("bit") if isinstance(row, dict) else None for row in rows] \
            != names:
        wanted = (f"each bit from 0 to {len(names) - 2}, then T" if names[-1] == "T"
                  else f"each of {', '.join(map(str, names))}, in that order")
        raise PlanError(f"plan {path}: switches need one row for {wanted}")
    least = kit.rule("Act_a")
    for row in rows:
        for key in WIDTHS:
            if not number(row.get(key)) or row[key] < least - 1e-9:
                raise PlanError(f"plan {path}: bit {row['bit']} {key} {row.get(key)!r} is below the "
                                f"active width rule {least} um")
    top = switches.get("top_w_um")
    if not number(top) or top < least - 1e-9:
        raise PlanError(f"plan {path}: top_w_um {top!r} is below the active width rule {least} um")
    if "tlp_w_um" in switches and (not number(switches["tlp_w_um"]) or switches["tlp_w_um"] < least - 1e-9):
        raise PlanError(f"plan {path}: tlp_w_um {switches['tlp_w_um']!r} is below the active width rule {least} um")
    if not isinstance(switches.get("booster", False), bool):
        raise PlanError(f"plan {path}: switches booster must be true or false (got {switches['booster']!r})")
