from dataclasses import dataclass, field
from pathlib import Path

import yaml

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
OPTIONAL = {"mismatch": dict, "switches": dict, "predicted": dict}
WIDTHS = ("up_w_um", "down_w_um", "input_nmos_w_um", "input_pmos_w_um")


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
    switches = data.get("switches", {})
    if switches:
        check_switches(path, switches, kit, bits)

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
    )


def check_switches(path, switches, kit, bits):
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool)

    length = switches.get("l_um")
    if not number(length) or length < kit.rule("Gat_a") - 1e-9:
        raise PlanError(f"plan {path}: switch length {length!r} is below the gate length rule {kit.rule('Gat_a')} um")
    rows = switches.get("bits")
    if not isinstance(rows, list) or [row.get("bit") if isinstance(row, dict) else None for row in rows] \
            != list(range(bits)) + ["T"]:
        raise PlanError(f"plan {path}: switches need one row for each bit from 0 to {bits - 1}, then T")
    least = kit.rule("Act_a")
    for row in rows:
        for key in WIDTHS:
            if not number(row.get(key)) or row[key] < least - 1e-9:
                raise PlanError(f"plan {path}: bit {row['bit']} {key} {row.get(key)!r} is below the "
                                f"active width rule {least} um")
    top = switches.get("top_w_um")
    if not number(top) or top < least - 1e-9:
        raise PlanError(f"plan {path}: top_w_um {top!r} is below the active width rule {least} um")
    if not isinstance(switches.get("booster", False), bool):
        raise PlanError(f"plan {path}: switches booster must be true or false (got {switches['booster']!r})")
