import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from . import extracted, layout, mismatch, model, pattern, spice, theory
from . import plan as plans
from .kit import Kit

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
GROUP = 40
PERCENTILE = 95
PROBE = 0.005
LENGTH = 0.13
REFERENCE_WIDTH = 1.0
LARGEST_WIDTH = 1000.0
BISECTIONS = 40
GROUPS = ("down", "up", "input", "top")
LARGEST_SIDE = 20.0
DUMMY_RINGS = 2
# with boosters the top-plate switch takes a sixteenth of its time-constant target, its gate boosted
# to VDD above VCM: with its target alone the top plate follows the input closely enough at ss to
# bend the sampled sine (doc/cdac10_sfdr_attempts.md)
BOOSTED_TOP = 16.0


class SizeError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    cap: str
    vdd: float
    temp: float


@dataclass
class Spec:
    path: Path
    corners: list
    limits: dict


def read_spec(path):
    """Corners and row limits of a locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"specification {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"specification {path} is not valid TOML: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(name=entry["name"], process=entry["process"], cap=entry.get("cap", "typ"),
                                  vdd=float(entry["vdd"]), temp=float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SizeError(f"specification {path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not corners:
        raise SizeError(f"specification {path} has no corner")
    limits = {row["name"]: row for row in data.get("spec", []) if "name" in row}
    return Spec(path=path, corners=corners, limits=limits)


def limit(spec, row, key="max"):
    if row not in spec.limits or key not in spec.limits[row]:
        raise SizeError(f"specification {spec.path} has no {key} for the row {row}")
    return float(spec.limits[row][key])


def worst(values):
    """The key of the largest value; the first such key in a tie."""
    if not values:
        raise SizeError("no values to pick a worst from")
    return max(values, key=lambda key: values[key])


# noise

def ktc_bound(temp_c, vn_rms, differential):
    """Least capacitance of one side for a sampled noise of vn_rms at temp_c."""
    if vn_rms <= 0:
        raise SizeError("the noise limit must be positive")
    return (2 if differential else 1) * BOLTZMANN * (temp_c + ZERO_CELSIUS) / vn_rms ** 2


def sampled_noise(temp_c, side_capacitance, differential):
    return math.sqrt((2 if differential else 1) * BOLTZMANN * (temp_c + ZERO_CELSIUS) / side_capacitance)


# matching

class Draws:
    """Fixed-seed unit errors of every bit of every side, in unit sigmas.

    The units of a bit are independent, so the error of a bit of 2^k units is
    drawn as one normal of variance 2^k. The termination unit is last.
    """

    def __init__(self, bits, differential, sets, seed):
        if sets < 2:
            raise SizeError("the Monte Carlo model needs at least two sets of samples")
        self.counts = np.append(2.0 ** np.arange(bits), 1.0)
        generator = np.random.default_rng(seed)
        shape = (2 if differential else 1, sets * GROUP, bits + 1)
        self.errors = generator.standard_normal(shape) * np.sqrt(self.counts)

    def per_set(self, sigma):
        """Mean + 3 sigma of max |DNL| and of max |INL| over each set of samples."""
        capacitance = self.counts + sigma * self.errors
        weights = capacitance[..., :-1] / capacitance.sum(axis=-1, keepdims=True)
        dnl, inl = model.batch_worst(weights.mean(axis=0))
        return three_sigma(dnl.reshape(-1, GROUP)), three_sigma(inl.reshape(-1, GROUP))

    def statistic(self, sigma):
        """95th percentile over the sets of mean + 3 sigma of max |DNL| and of max |INL|."""
        return tuple(float(np.percentile(figure, PERCENTILE)) for figure in self.per_set(sigma))


def three_sigma(groups):
    return groups.mean(axis=1) + 3 * groups.std(axis=1, ddof=1)


def first_meeting(candidates, meets):
    """Index of the first candidate that meets, for a test that once met stays met."""
    low, high = 0, len(candidates)
    while low < high:
        middle = (low + high) // 2
        if meets(candidates[middle]):
            high = middle
        else:
            low = middle + 1
    return low if low < len(candidates) else None


def candidates(least, largest, step):
    first = math.ceil(least / step - 1e-9)
    last = math.floor(largest / step + 1e-9)
    return [round(index * step, 6) for index in range(first, last + 1)]


def least_matching_side(draws, ac, dnl_limit, inl_limit, allowance, grid):
    """The least side of grid whose statistic and allowance meet both limits."""
    def meets(side):
        dnl, inl = draws.statistic(ac / 100 / side)
        return dnl + allowance <= dnl_limit and inl + allowance <= inl_limit

    index = first_meeting(grid, meets)
    if index is None:
        raise SizeError(f"no unit up to {grid[-1]} um meets {dnl_limit} LSB of DNL and {inl_limit} LSB "
                        f"of INL at A_C {ac} %·um")
    return grid[index]


@functools.cache
def trunk_tracks(bits, centroid):
    return max(layout.TRACKS, pattern.tracks_needed(pattern.make(bits, centroid), bits))


def routable(kit, side, bits, centroid):
    """Whether the placer can route a unit of this side at its least pitch, with the tracks its pattern needs."""
    plan = plans.Plan(name="probe", cell="probe", kit=kit, bits=bits, differential=True, vref=1.0,
                      unit_device="cap_cmim", unit_w=side, unit_l=side, pitch=plans.min_pitch(kit, side),
                      dummy_rings=2, centroid=centroid, source=Path("probe"))
    try:
        layout.Rules(plan, trunk_tracks(bits, centroid))
    except layout.LayoutError:
        return False
    return True


def least_sides(grid, matching_side, quiet, routes, unit, ktc_max):
    """The least side that each limit allows: the model's, the first of the grid quiet enough, the first
    the router takes."""
    noise_side = next((side for side in grid if quiet(side)), None)
    if noise_side is None:
        raise SizeError(f"no {unit} up to {grid[-1]} um meets the kT/C bound of {ktc_max} V rms")
    route_side = next((side for side in grid if routes(side)), None)
    if route_side is None:
        raise SizeError(f"the placer can route no {unit} up to {grid[-1]} um")
    return {"the DNL and INL model": matching_side, "the kT/C bound": noise_side,
            "the trunk routing under the plate": route_side}


# switches

SWITCH_DECK = """switch on-resistance at {name}
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
vdd vdd 0 {vdd}
vmid mid 0 {mid}

* reference switches, each near the end of its settling
vdown down 0 {probe}
xdown down vdd 0 0 sg13_lv_nmos w={down}u l={length}u
vup up 0 {near_vdd}
xup up 0 vdd vdd sg13_lv_pmos w={up}u l={length}u

* the two halves of the input gate at mid-range
vinn inn 0 {near_mid}
xinn inn vdd mid 0 sg13_lv_nmos w={input_nmos}u l={length}u
vinp inp 0 {near_mid}
xinp inp 0 mid vdd sg13_lv_pmos w={input_pmos}u l={length}u

* top-plate switch at the common mode, its gate at VDD or boosted to VDD above the common mode
vtopgate topgate 0 {top_gate}
vtop top 0 {near_mid}
xtop top topgate mid 0 sg13_lv_nmos w={top}u l={length}u

.control
op
let r_down = {probe} / abs(i(vdown))
let r_up = {probe} / abs(i(vup))
let r_inn = {probe} / abs(i(vinn))
let r_inp = {probe} / abs(i(vinp))
let r_top = {probe} / abs(i(vtop))
print r_down r_up r_inn r_inp r_top
.endc
.end
"""

DEVICES = ("down", "up", "input_nmos", "input_pmos", "top")
PRINTS = ("r_down", "r_up", "r_inn", "r_inp", "r_top")


def on_resistance(folder, kit, corner, widths, boosted_top=False):
    """Small-signal on-resistance of each switch at a corner, in ohms."""
    models = kit.path / "libs.tech" / "ngspice" / "models"
    deck = Path(folder) / f"switches_{corner.name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(SWITCH_DECK.format(
        name=corner.name, models=models, process=corner.process, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", mid=f"{corner.vdd / 2:g}", probe=f"{PROBE:g}",
        near_vdd=f"{corner.vdd - PROBE:g}", near_mid=f"{corner.vdd / 2 + PROBE:g}", length=f"{LENGTH:g}",
        top_gate=f"{corner.vdd * (1.5 if boosted_top else 1.0):g}",
        **{name: f"{widths[name]:g}" for name in DEVICES}))
    try:
        log, _ = spice.run(deck, deck.parent / corner.name, transistors=True)
        values = spice.printed(log, PRINTS)
    except spice.SpiceError as error:
        raise SizeError(str(error)) from None
    resistance = dict(zip(DEVICES, (values[name] for name in PRINTS)))
    for name, value in resistance.items():
        if not math.isfinite(value) or value <= 0:
            raise SizeError(f"ngspice gave an on-resistance of {value} ohm for the {name} switch at {corner.name}")
    return resistance


@dataclass
class Switches:
    msb: dict           # widths of the MSB's switches and of the top-plate switch, um
    ratio: float        # input gate PMOS width over NMOS width
    resistance: dict    # corner -> switch -> ohm, at the chosen widths
    per_bit: list       # one dict of widths a bit, LSB first, then the termination


def factors(resistance, load, targets):
    """Each switch's RC at one corner over its target; at most 1 where it is met."""
    gate = 1 / (1 / resistance["input_nmos"] + 1 / resistance["input_pmos"])
    return {"down": resistance["down"] * load["conversion"] / targets["conversion"],
            "up": resistance["up"] * load["conversion"] / targets["conversion"],
            "input": gate * load["msb"] / targets["input"],
            "top": resistance["top"] * load["side"] / targets["top"]}


def size_switches(folder, kit, corners, loads, targets, bits, least_width, shares, booster=False):
    def measure(widths, where):
        resistance = {c.name: on_resistance(folder / where, kit, c, widths, booster) for c in corners}
        needs = [factors(resistance[c.name], loads[c.name], targets) for c in corners]
        return resistance, {group: max(need[group] for need in needs) for group in GROUPS}

    def widths_of(chosen):
        widths = {name: chosen["input" if name.startswith("input") else name] for name in DEVICES}
        widths["input_pmos"] = layout.snap_up(max(chosen["input"] * ratio, least_width), kit.grid)
        return widths

    # equal conductance of the two gate halves at mid-range, at the corner where the PMOS is weakest
    reference = {c.name: on_resistance(folder / "reference", kit, c, {name: REFERENCE_WIDTH for name in DEVICES},
                                       booster) for c in corners}
    ratios = {name: r["input_pmos"] / r["input_nmos"] for name, r in reference.items()}
    ratio = round(ratios[worst(ratios)], 3)

    # near threshold the resistance is far from inverse in width, so each width is found by
    # bisection on a log scale, every step measured in ngspice at every corner
    low = {group: least_width for group in GROUPS}
    high = {group: LARGEST_WIDTH for group in GROUPS}
    _, needs = measure(widths_of(high), "largest")
    missed = [group for group, factor in needs.items() if factor > 1]
    if missed:
        raise SizeError(f"even {LARGEST_WIDTH} um misses the time constant of the {', '.join(missed)} switch")
    _, needs = measure(widths_of(low), "least")
    settled = {group for group, factor in needs.items() if factor <= 1}
    for group in settled:
        high[group] = low[group]
    for _ in range(BISECTIONS):
        open_groups = [g for g in GROUPS if g not in settled and high[g] - low[g] > kit.grid + 1e-9]
        if not open_groups:
            break
        trial = dict(high)
        for group in open_groups:
            trial[group] = min(max(layout.snap_up(math.sqrt(low[group] * high[group]), kit.grid), low[group] + kit.grid),
                               high[group])
        _, needs = measure(widths_of(trial), "bisection")
        for group in open_groups:
            if needs[group] <= 1:
                high[group] = trial[group]
            else:
                low[group] = trial[group]
    else:
        raise SizeError(f"the switch widths were not found within {BISECTIONS} ngspice steps")

    widths = widths_of(high)
    resistance, needs = measure(widths, "chosen")
    if any(factor > 1 for factor in needs.values()):
        raise SizeError(f"the chosen switches miss their time constants ({needs})")

    # the up and down switches scale with each bottom plate's whole load, the input gate with its units;
    # with a booster both halves of the input gate scale with the whole load too, so that every plate
    # tracks, and pre-tracks through its PMOS, with the MSB's time constant, and no bit bends the
    # sampled sine more than the MSB does
    per_bit = []
    for bit, share in enumerate(shares):
        weight = 2.0 ** (bit if bit < bits else 0) / 2.0 ** (bits - 1)
        scale = {"up": share, "down": share, "input_nmos": share if booster else weight,
                 "input_pmos": share if booster else weight}
        per_bit.append({name: layout.snap_up(max(widths[name] * scale[name], least_width), kit.grid)
                        for name in scale})
    return Switches(msb=widths, ratio=ratio, resistance=resistance, per_bit=per_bit)


def read_loads(path, bits):
    """Wiring capacitance on each bottom plate in farad, termination last, from a file of cacmatch loads."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise SizeError(f"cannot read {path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise SizeError(f"{path} is not YAML: {error}") from None
    entries = data.get("bottom_wiring_ff") if isinstance(data, dict) else None
    expected = [*range(bits), "T"]
    if not isinstance(entries, dict) or list(entries) != expected:
        raise SizeError(f"{path} needs bottom_wiring_ff for bits 0 to {bits - 1} and T, in that order")
    values = list(entries.values())
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v >= 0
               for v in values):
        raise SizeError(f"{path}: every wiring capacitance must be a number of at least 0 fF")
    return [v * 1e-15 for v in values]


def write_loads(path, netlist, cell, bits, command_line):
    wiring = extracted.bottom_wiring(netlist, cell, bits)
    entries = {**{bit: round(wiring[bit] * 1e15, 1) for bit in range(bits)}, "T": round(wiring[bits] * 1e15, 1)}
    header = (f"# generated by cacmatch loads {command_line}; run it again after the layout changes, "
              f"then cacmatch size\n")
    body = yaml.safe_dump({"netlist": str(netlist), "cell": cell, "bits": bits, "bottom_wiring_ff": entries},
                          sort_keys=False, default_flow_style=None)
    Path(path).write_text(header + body)
    return entries


# the command

def plan_head(options, kit, side, pitch, dummy_rings, ac):
    """The keys that every plan starts with."""
    name = options.name or f"cdac{options.bits}"
    return {"name": name, "cell": f"{name}_array", "kit": kit.name, "bits": options.bits,
            "differential": options.differential, "vref": options.vref,
            "unit": {"device": "cap_cmim", "w_um": side, "l_um": side}, "pitch_um": round(pitch, 6),
            "dummy_rings": dummy_rings, "centroid": options.centroid,
            "mismatch": {"ac_pct_um": round(ac, 6), "source": "kit" if options.ac is None else "stated"}}


@dataclass
class Result:
    lines: list
    plan: str


def settle_constants(bits):
    """Time constants for 0.25 LSB of the MSB's step, and of a full-scale input step."""
    return math.log(2 ** (bits + 1)), math.log(2 ** (bits + 2))


def spec_path(options):
    """The limits named by --spec, else those of the plan's own name, else those of cdac10."""
    if options.spec:
        return Path(options.spec)
    own = Path("signoff") / f"{options.name or f'cdac{options.bits}'}.limits.toml"
    return own if own.is_file() else Path("signoff/cdac10.limits.toml")


def size(options):
    lines = []
    say = lines.append
    spec = read_spec(spec_path(options))
    kit = Kit(options.kit)
    bits = options.bits
    if not plans.LEAST_BITS <= bits <= plans.MOST_BITS:
        raise SizeError(f"bits must be from {plans.LEAST_BITS} to {plans.MOST_BITS} (got {bits})")
    dnl_limit = options.dnl3s
    inl_limit = options.inl3s if options.inl3s is not None else limit(spec, "inl_3sigma")
    settle_limit = options.settle_ns if options.settle_ns is not None else limit(spec, "msb_settling")
    for name, value in (("--dnl3s", dnl_limit), ("--inl3s", inl_limit)):
        if value <= options.systematic:
            raise SizeError(f"{name} {value} LSB leaves nothing beyond the systematic allowance "
                            f"of {options.systematic} LSB")

    split = getattr(options, "split", None)
    if split is not None and (not isinstance(split, int) or not 2 <= split < bits - 1):
        raise SizeError(f"--split must leave from 2 lower bits to {bits - 2}, so that the upper sub-array has "
                        f"at least two bits (got {split})")
    try:
        results = theory.checks() + ([] if split is None else theory.split_checks(bits, split))
    except theory.TheoryError as error:
        raise SizeError(f"a symbolic check failed, so nothing was sized: {error}") from None
    say(f"limits from {spec.path}")
    say("symbolic checks")
    for result in results:
        say(f"  {result.name}: {result.statement}")

    if options.ac is None:
        read = mismatch.kit_ac(kit.name)
        ac = read.ac_pct_um
        say(f"A_C from the kit: {ac:.3f} %·um ({read.library})")
    else:
        ac = options.ac
        if ac <= 0:
            raise SizeError("--ac must be positive")
        say(f"A_C stated: {ac:.3f} %·um (mismatch sources in the project's own decks only)")

    if split is not None:
        return size_split(options, spec, kit, ac, read if options.ac is None else None, lines)

    # unit side from the model, the noise and the router
    draws = Draws(bits, options.differential, options.sets, options.seed)
    allowance = options.systematic
    least = max(kit.rule("Mim_a"), options.step)
    largest = options.largest if options.largest is not None else LARGEST_SIDE
    dummy_rings = options.dummy_rings if options.dummy_rings is not None else DUMMY_RINGS
    grid = candidates(least, largest, options.step)
    matching_side = least_matching_side(draws, ac, dnl_limit, inl_limit, allowance, grid)

    units = {c.name: extracted.unit_model(kit.name, f"cap_{c.cap}") for c in spec.corners}

    def side_capacitance(corner, side):
        return 2 ** bits * units[corner.name].capacitance(side * 1e-6, side * 1e-6)

    bounds = {c.name: ktc_bound(c.temp, options.ktc_max, options.differential) for c in spec.corners}
    sides = least_sides(grid, matching_side, lambda s: all(side_capacitance(c, s) >= bounds[c.name]
                                                           for c in spec.corners),
                        lambda s: routable(kit, s, bits, options.centroid), "unit", options.ktc_max)
    noise_side, route_side = sides["the kT/C bound"], sides["the trunk routing under the plate"]
    binding = worst(sides)
    side = sides[binding]
    pitch = plans.min_pitch(kit, side)

    sigma = ac / 100 / side
    dnl, inl = draws.statistic(sigma)
    rule = theory.rule_sigma(bits)
    carry = theory.carry_unit_limit(bits, dnl_limit, allowance, options.differential)
    say("unit")
    say(f"  the rule 1/(2^(N/2)*3) allows sigma_u {rule * 100:.3f} %, a {theory.pelgrom_side(ac, rule * 100):.2f} um "
        f"unit; printed beside the tool's own figures and not used")
    say(f"  the major carry alone allows sigma_u {carry * 100:.3f} %, a {theory.pelgrom_side(ac, carry * 100):.2f} um unit")
    say(f"  the model needs {matching_side:.2f} um, the kT/C bound {noise_side:.2f} um, the router {route_side:.2f} um")
    say(f"  cap_cmim {side:.2f} um by {side:.2f} um, set by {binding}, sigma_u {sigma * 100:.3f} %, "
        f"pitch {pitch:.2f} um")

    columns, rows = 2 ** ((bits + 1) // 2), 2 ** (bits // 2)
    positions = (columns + 2 * dummy_rings, rows + 2 * dummy_rings)
    say(f"  array: {2 ** bits} units a side, bit k with 2^k and one termination unit, {columns} by {rows} "
        f"active positions inside {dummy_rings} dummy rings, {positions[0]} by {positions[1]} at "
        f"{pitch:.2f} um, {options.centroid} common centroid" + (", two mirrored sides" if options.differential else ""))

    check = mismatch.monte_carlo(Path(options.build) / "size" / "unit_mc", side, side, samples=options.mc_samples,
                                 seed=options.seed, ac=options.ac)
    if not mismatch.agrees(ac, check.ac_pct_um, check.count):
        low, high = mismatch.interval(check.ac_pct_um, check.count)
        raise SizeError(f"a {check.count}-sample ngspice Monte Carlo of one unit gives A_C {check.ac_pct_um:.3f} "
                        f"%·um (95 % interval {low:.3f} to {high:.3f}), which does not hold {ac} %·um")
    low, high = mismatch.interval(check.ac_pct_um, check.count)
    say(f"  {check.count}-sample ngspice Monte Carlo of one unit: A_C {check.ac_pct_um:.3f} %·um, "
        f"95 % interval {low:.3f} to {high:.3f}, which holds {ac:.3f}")

    # switches
    conversion_tau_count, track_tau_count = settle_constants(bits)
    track_tau = options.track_ns * 1e-9 / (track_tau_count * options.margin)
    targets = {"conversion": settle_limit * 1e-9 / (conversion_tau_count * options.margin),
               "input": track_tau / 2, "top": track_tau / 2 / (BOOSTED_TOP if options.booster else 1.0)}
    wiring = read_loads(options.loads, bits) if options.loads else [0.0] * (bits + 1)

    def unit_c(corner):
        return units[corner.name].capacitance(side * 1e-6, side * 1e-6)

    def bottom_load(corner, bit):
        return (2 ** bit if bit < bits else 1) * unit_c(corner) + wiring[bit]

    shares = [max(bottom_load(c, bit) / bottom_load(c, bits - 1) for c in spec.corners) for bit in range(bits + 1)]
    loads = {c.name: {"msb": 2 ** (bits - 1) * unit_c(c), "conversion": bottom_load(c, bits - 1),
                      "side": side_capacitance(c, side)} for c in spec.corners}
    switches = size_switches(Path(options.build) / "size", kit, spec.corners, loads, targets, bits,
                             kit.rule("Act_a"), shares, options.booster)
    taus = {}
    for c in spec.corners:
        r = switches.resistance[c.name]
        gate = 1 / (1 / r["input_nmos"] + 1 / r["input_pmos"])
        taus[c.name] = {"msb": max(r["down"], r["up"]) * loads[c.name]["conversion"],
                        "track": gate * loads[c.name]["msb"] + r["top"] * loads[c.name]["side"]}
    slow = worst({name: t["msb"] for name, t in taus.items()})
    slow_track = worst({name: t["track"] for name, t in taus.items()})
    say("switches (sg13_lv_nmos, sg13_lv_pmos, L 0.13 um)")
    say(f"  time constants: conversion {targets['conversion'] * 1e9:.2f} ns, input gate and top switch "
        f"{targets['input'] * 1e9:.2f} ns each, margin {options.margin:g}")
    say("  bit  up pmos  down nmos  input nmos  input pmos   (um)")
    for bit, row in enumerate(switches.per_bit):
        name = "T" if bit == bits else str(bit)
        say(f"  {name:>3}  {row['up']:7.3f}  {row['down']:9.3f}  {row['input_nmos']:10.3f}  {row['input_pmos']:10.3f}")
    say(f"  top-plate nmos {switches.msb['top']:.3f} um, input gate PMOS {switches.ratio:g} times its NMOS")

    # predictions
    typical = next((c for c in spec.corners if c.process == "tt"), None)
    if typical is None:
        raise SizeError(f"specification {spec.path} has no tt corner for the energy figure")
    noise = {c.name: sampled_noise(c.temp, side_capacitance(c, side), options.differential) for c in spec.corners}
    area = (2 if options.differential else 1) * positions[0] * positions[1] * pitch ** 2
    energy = model.conventional_energy(bits, options.differential) * units[typical.name].capacitance(
        side * 1e-6, side * 1e-6) * options.vref ** 2
    say("predicted")
    for c in spec.corners:
        say(f"  {c.name}: {side_capacitance(c, side) * 1e12:.3f} pF a side against a kT/C bound of "
            f"{bounds[c.name] * 1e15:.1f} fF at {c.temp:g} C, sampled noise {noise[c.name] * 1e6:.1f} uV rms")
    say(f"  mean + 3 sigma of max |DNL| over {GROUP} samples {dnl + allowance:.3f} LSB and of max |INL| "
        f"{inl + allowance:.3f} LSB ({PERCENTILE}th percentile over {options.sets} sets, {allowance} LSB systematic)")
    say(f"  MSB settling time constant {taus[slow]['msb'] * 1e9:.3f} ns at {slow}, "
        f"{conversion_tau_count:.2f} of them {taus[slow]['msb'] * conversion_tau_count * 1e9:.1f} ns "
        f"against {settle_limit:g} ns")
    say(f"  sampling time constant {taus[slow_track]['track'] * 1e9:.3f} ns at {slow_track}")
    say(f"  array area {area:.0f} um2 with the dummy rings, switches and routing not counted")
    say(f"  switching energy {energy * 1e12:.3f} pJ a conversion at {typical.name}, conventional switching")

    plan = {
        **plan_head(options, kit, side, pitch, dummy_rings, ac),
        "switches": {
            "l_um": LENGTH,
            "bits": [{"bit": "T" if k == bits else k, **{f"{name}_w_um": row[name] for name in
                                                          ("up", "down", "input_nmos", "input_pmos")}}
                     for k, row in enumerate(switches.per_bit)],
            "top_w_um": round(switches.msb["top"], 6),
            **({"booster": True} if options.booster else {}),
        },
        "predicted": {
            "noise_uv_rms": {c.name: round(noise[c.name] * 1e6, 2) for c in spec.corners},
            "dnl_3sigma_lsb": round(dnl + allowance, 3),
            "inl_3sigma_lsb": round(inl + allowance, 3),
            "msb_tau_ns": round(taus[slow]["msb"] * 1e9, 3),
            "area_um2": round(area),
            "energy_pj": round(energy * 1e12, 3),
        },
    }
    if options.ac is None:
        plan["mismatch"]["library"] = read.library
    header = f"# generated by cacmatch size {options.command_line}; run it again rather than edit this file\n"
    return Result(lines=lines, plan=header + yaml.safe_dump(plan, sort_keys=False, default_flow_style=None))


# the split array

# a split array's sides, with one dummy ring round each sub-array (design review R18)
SPLIT_LARGEST_SIDE = 40.0
SPLIT_DUMMY_RINGS = 1
PARASITIC = 20e-15


class SplitDraws:
    """Fixed-seed unit errors of a split array, in unit sigmas, one row a sample and one column a capacitor.

    The columns are the lower capacitors (bit 0 first), the upper ones (R, then the lowest upper bit
    first) and the bridge. The units of a capacitor are independent, so a capacitor of n units is
    drawn as one normal of variance n; the bridge is one device.
    """

    def __init__(self, bits, lower, differential, sets, seed):
        if sets < 2:
            raise SizeError("the Monte Carlo model needs at least two sets of samples")
        self.bits, self.lower = bits, lower
        self.lower_counts = 2.0 ** np.arange(lower)
        self.upper_counts = np.append(1.0, 2.0 ** np.arange(bits - lower))
        counts = np.concatenate([self.lower_counts, self.upper_counts, [1.0]])
        generator = np.random.default_rng(seed)
        shape = (2 if differential else 1, sets * GROUP, counts.size)
        self.errors = generator.standard_normal(shape) * np.sqrt(counts)

    def weights(self, design, sigmas):
        """Analog weights of every sample over their sum, the sides averaged, for the relative unit sigmas
        of the upper unit, the lower unit and the bridge."""
        upper_sigma, lower_sigma, bridge_sigma = sigmas
        lower = design.lower_unit * (self.lower_counts + lower_sigma * self.errors[..., :self.lower])
        upper = design.upper_unit * (self.upper_counts + upper_sigma * self.errors[..., self.lower:-1])
        bridge = design.bridge * (1 + bridge_sigma * self.errors[..., -1])
        weights = model.split_weights(upper, lower, bridge, design.parasitic)
        return (weights / weights.sum(axis=-1, keepdims=True)).mean(axis=0)

    def per_set(self, design, sigmas):
        dnl, inl = model.batch_worst(self.weights(design, sigmas), model.split(self.bits, self.lower))
        return three_sigma(dnl.reshape(-1, GROUP)), three_sigma(inl.reshape(-1, GROUP))

    def statistic(self, design, sigmas):
        return tuple(float(np.percentile(figure, PERCENTILE)) for figure in self.per_set(design, sigmas))


@dataclass
class SplitDesign:
    """Sides in um and capacitances in farad of one side of a split array at one corner."""
    upper_side: float
    lower_side: float
    bridge_w: float
    bridge_l: float
    upper_unit: float
    lower_unit: float
    bridge: float
    parasitic: float


def side_for(unit, capacitance, grid):
    """The square side on the grid whose capacitance is nearest the given one."""
    area, perimeter = unit.cj / unit.scale ** 2 * 1e-12, unit.cjsw / unit.scale * 1e-6 * 4
    # cj*s^2 + 4*cjsw*s = C with s in um
    exact = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    below = math.floor(exact / grid + 1e-9) * grid
    return min((round(float(below), 6), round(float(below + grid), 6)),
               key=lambda side: abs(unit.capacitance(side * 1e-6, side * 1e-6) - capacitance))


def bridge_sides(unit, capacitance, grid, least):
    """A rectangle on the grid, as near square as it can be, whose capacitance is nearest the given one."""
    width = max(side_for(unit, capacitance, grid), least)
    lengths = [round(float(width + step * grid), 6) for step in range(0, 41)]
    length = min(lengths, key=lambda l: abs(unit.capacitance(width * 1e-6, l * 1e-6) - capacitance))
    return width, length


def split_design(kit, unit, upper_side, lower, parasitic, least_lower):
    """The lower unit near the upper unit over 2^(lower - 1), or the least the router takes, and the bridge
    from the charge balance of the lower top plate, at the corner of unit."""
    upper_unit = unit.capacitance(upper_side * 1e-6, upper_side * 1e-6)
    lower_side = max(side_for(unit, upper_unit / 2 ** (lower - 1), kit.grid), least_lower)
    lower_unit = unit.capacitance(lower_side * 1e-6, lower_side * 1e-6)
    try:
        ideal = model.bridge_for(upper_unit, lower_unit, 2 ** lower - 1, parasitic)
    except model.ModelError as error:
        raise SizeError(str(error)) from None
    width, length = bridge_sides(unit, ideal, kit.grid, kit.rule("Mim_a"))
    return SplitDesign(upper_side, lower_side, width, length, upper_unit, lower_unit,
                       unit.capacitance(width * 1e-6, length * 1e-6), parasitic)


def at_corner(design, unit, parasitic):
    """The same sides at another corner of the capacitor."""
    return SplitDesign(design.upper_side, design.lower_side, design.bridge_w, design.bridge_l,
                       unit.capacitance(design.upper_side * 1e-6, design.upper_side * 1e-6),
                       unit.capacitance(design.lower_side * 1e-6, design.lower_side * 1e-6),
                       unit.capacitance(design.bridge_w * 1e-6, design.bridge_l * 1e-6), parasitic)


def design_weights(design, bits, lower):
    """Nominal analog weights of one side, lower capacitors first, then R and the upper bits."""
    upper = design.upper_unit * np.append(1.0, 2.0 ** np.arange(bits - lower))
    return model.split_weights(upper, design.lower_unit * 2.0 ** np.arange(lower), design.bridge,
                               design.parasitic)


def lower_span_error(design, bits, lower):
    """The span of the lower sub-array less 2^lower - 1 LSB, the LSB being the upper unit over 2^lower."""
    weights = design_weights(design, bits, lower)
    lsb = weights[lower] / 2 ** lower
    return float(weights[:lower].sum() / lsb - (2 ** lower - 1))


def split_noise(temp_c, upper_node, lower_node, bridge, differential):
    """Sampled noise on the upper top plate, in V rms, with both top plates let go from VCM.

    The upper plate's switch leaves kT over its capacitance with the lower plate held; the lower
    plate's switch then leaves kT over the lower plate's capacitance with the upper one floating,
    which reaches the upper plate through the bridge divided by bridge + upper.
    """
    kt = BOLTZMANN * (temp_c + ZERO_CELSIUS)
    upper = kt / (upper_node + bridge)
    floating = lower_node + bridge * upper_node / (bridge + upper_node)
    lower = kt / floating * (bridge / (bridge + upper_node)) ** 2
    return math.sqrt((2 if differential else 1) * (upper + lower))


def split_energy(design, bits, lower, differential):
    """Mean energy from VREFP of one conversion over the middle of every code, in joule per volt squared."""
    weights = design_weights(design, bits, lower)
    scheme = model.split(bits, lower)
    total = weights.sum()
    inputs = (np.arange(2 ** bits) + 0.5) / sum(scheme.digital) * total
    upper = design.upper_unit * np.append(1.0, 2.0 ** np.arange(bits - lower))
    lowers = design.lower_unit * 2.0 ** np.arange(lower)
    states, fraction = model.split_states(weights, scheme, inputs), inputs / total
    energy = model.network_energy(upper, lowers, design.bridge, design.parasitic, states, fraction)
    if differential:
        energy = energy + model.network_energy(upper, lowers, design.bridge, design.parasitic, ~states,
                                               1 - fraction)
    return float(energy.mean())


def tlp_width(folder, kit, corners, loads, target, least):
    """The least width on the grid of the plain NMOS that resets the lower top plate to VCM in time."""
    def meets(width):
        widths = {name: width for name in DEVICES}
        return all(on_resistance(folder, kit, c, widths)["top"] * loads[c.name] <= target for c in corners)

    if not meets(LARGEST_WIDTH):
        raise SizeError(f"even {LARGEST_WIDTH} um misses the time constant of the lower top-plate switch")
    low, high = least, LARGEST_WIDTH
    if meets(low):
        return low
    for _ in range(BISECTIONS):
        if high - low <= kit.grid + 1e-9:
            return high
        trial = min(max(layout.snap_up(math.sqrt(low * high), kit.grid), low + kit.grid), high)
        if meets(trial):
            high = trial
        else:
            low = trial
    raise SizeError(f"the lower top-plate switch was not found within {BISECTIONS} ngspice steps")


def size_split(options, spec, kit, ac, read, lines):
    say = lines.append
    bits, lower = options.bits, options.split
    if options.loads:
        raise SizeError("--loads holds the wiring of a binary array's bottom plates and does not apply to a split "
                        "array yet")
    try:
        scheme = model.check_scheme(model.split(bits, lower), bits + 1)
    except model.ModelError as error:
        raise SizeError(str(error)) from None
    parasitic = options.cp if options.cp is not None else PARASITIC
    if not parasitic >= 0:
        raise SizeError("--cp must not be negative")
    dnl_limit = options.dnl3s
    inl_limit = options.inl3s if options.inl3s is not None else limit(spec, "inl_3sigma")
    settle_limit = options.settle_ns if options.settle_ns is not None else limit(spec, "msb_settling")
    allowance = options.systematic
    largest = options.largest if options.largest is not None else SPLIT_LARGEST_SIDE
    dummy_rings = options.dummy_rings if options.dummy_rings is not None else SPLIT_DUMMY_RINGS
    upper_bits = bits - lower
    names = plans.split_names(bits, lower)
    say("split array")
    say(f"  the digital weights, in the order decided: {', '.join(str(w) for w in reversed(scheme.digital))}, "
        f"adding to {sum(scheme.digital)}, each at most the sum of the later ones plus one")
    say(f"  redundancy of each decision: "
        f"{', '.join(f'{name} {r}' for name, r in zip(reversed(names), reversed(model.redundancy(scheme.digital))))}")

    units = {c.name: extracted.unit_model(kit.name, f"cap_{c.cap}") for c in spec.corners}
    typical = next((c for c in spec.corners if c.process == "tt"), None)
    if typical is None:
        raise SizeError(f"specification {spec.path} has no tt corner for the bridge")

    # the upper unit from the model, the noise and the router
    draws = SplitDraws(bits, lower, options.differential, options.sets, options.seed)

    least = max(kit.rule("Mim_a"), options.step)
    grid = candidates(least, largest, options.step)
    least_lower = next((s for s in grid if routable(kit, s, lower, options.centroid)), None)
    if least_lower is None:
        raise SizeError(f"the placer can route no lower unit up to {largest} um")

    def design_of(side):
        return split_design(kit, units[typical.name], side, lower, parasitic, least_lower)

    def sigmas(design):
        return (ac / 100 / design.upper_side, ac / 100 / design.lower_side,
                ac / 100 / math.sqrt(design.bridge_w * design.bridge_l))

    def meets(side):
        design = design_of(side)
        dnl, inl = draws.statistic(design, sigmas(design))
        return dnl + allowance <= dnl_limit and inl + allowance <= inl_limit

    index = first_meeting(grid, meets)
    if index is None:
        raise SizeError(f"no upper unit up to {largest} um meets {dnl_limit} LSB of DNL and {inl_limit} LSB of "
                        f"INL at A_C {ac} %·um")
    matching_side = grid[index]

    def side_nodes(design):
        upper = design.upper_unit * 2 ** upper_bits
        return upper, design.lower_unit * (2 ** lower - 1) + design.parasitic

    bounds = {c.name: ktc_bound(c.temp, options.ktc_max, options.differential) for c in spec.corners}

    def quiet(side):
        design = design_of(side)
        for c in spec.corners:
            here = at_corner(design, units[c.name], parasitic)
            upper, lower_node = side_nodes(here)
            if split_noise(c.temp, upper, lower_node, here.bridge, options.differential) > options.ktc_max:
                return False
        return True

    sides = least_sides(grid, matching_side, quiet, lambda s: routable(kit, s, upper_bits, options.centroid),
                        "upper unit", options.ktc_max)
    noise_side, route_side = sides["the kT/C bound"], sides["the trunk routing under the plate"]
    binding = worst(sides)
    side = sides[binding]
    design = design_of(side)
    pitch = plans.min_pitch(kit, side)
    lower_pitch = plans.min_pitch(kit, design.lower_side)
    upper_sigma, lower_sigma, bridge_sigma = sigmas(design)
    dnl, inl = draws.statistic(design, sigmas(design))

    say(f"  the model needs an upper unit of {matching_side:.2f} um, the kT/C bound {noise_side:.2f} um, "
        f"the router {route_side:.2f} um")
    say(f"  upper unit cap_cmim {side:.2f} um by {side:.2f} um, set by {binding}, "
        f"{design.upper_unit * 1e15:.1f} fF, sigma {upper_sigma * 100:.4f} %, pitch {pitch:.2f} um")
    say(f"  lower unit cap_cmim {design.lower_side:.3f} um by {design.lower_side:.3f} um, "
        f"{design.lower_unit * 1e15:.2f} fF (the upper unit over {2 ** (lower - 1)} is "
        f"{design.upper_unit / 2 ** (lower - 1) * 1e15:.2f} fF, and the router takes {least_lower:.2f} um or more), "
        f"sigma {lower_sigma * 100:.3f} %, pitch {lower_pitch:.2f} um")
    say(f"  bridge cap_cmim {design.bridge_w:.3f} um by {design.bridge_l:.3f} um, {design.bridge * 1e15:.1f} fF "
        f"at {typical.name}, from C_B = C_H ({2 ** lower - 1} C_L + C_p) / ({2 ** lower} C_L - C_H) with C_p "
        f"{parasitic * 1e15:g} fF, the parasitic of the lower top plate "
        f"{'given by --cp' if options.cp is not None else 'estimated'} until the layout gives it")
    columns_u, rows_u = 2 ** ((upper_bits + 1) // 2), 2 ** (upper_bits // 2)
    columns_l, rows_l = 2 ** ((lower + 1) // 2), 2 ** (lower // 2)
    upper_positions = (columns_u + 2 * dummy_rings) * (rows_u + 2 * dummy_rings)
    lower_positions = (columns_l + 2 * dummy_rings) * (rows_l + 2 * dummy_rings)
    say(f"  upper sub-array: bits {bits - 1} to {lower} and R, {2 ** upper_bits} units in {columns_u} by {rows_u} "
        f"inside {dummy_rings} dummy ring{'s' if dummy_rings != 1 else ''}; lower sub-array: bits {lower - 1} to 0, "
        f"{2 ** lower - 1} units and one dummy in {columns_l} by {rows_l} inside its own "
        f"{dummy_rings} ring{'s' if dummy_rings != 1 else ''}")

    sides_count = 2 if options.differential else 1
    mim = sides_count * (upper_positions * side ** 2 + lower_positions * design.lower_side ** 2
                         + design.bridge_w * design.bridge_l)
    if mim > kit.rule("Mim_gR"):
        raise SizeError(f"the MIM area of {mim:.0f} um2 with the dummy rings is above the kit's recommended total "
                        f"of {kit.rule('Mim_gR'):g} um2 (MIM.gR)")
    if max(side ** 2, design.bridge_w * design.bridge_l) > kit.rule("Mim_g"):
        raise SizeError(f"a MIM device of {max(side ** 2, design.bridge_w * design.bridge_l):.0f} um2 is above the "
                        f"kit's largest of {kit.rule('Mim_g'):g} um2 (MIM.g)")

    check = mismatch.monte_carlo(Path(options.build) / "size" / "unit_mc", side, side, samples=options.mc_samples,
                                 seed=options.seed, ac=options.ac)
    low, high = mismatch.interval(check.ac_pct_um, check.count)
    if not mismatch.agrees(ac, check.ac_pct_um, check.count):
        raise SizeError(f"a {check.count}-sample ngspice Monte Carlo of one upper unit gives A_C "
                        f"{check.ac_pct_um:.3f} %·um (95 % interval {low:.3f} to {high:.3f}), which does not hold "
                        f"{ac} %·um")
    say(f"  {check.count}-sample ngspice Monte Carlo of one upper unit: A_C {check.ac_pct_um:.3f} %·um, "
        f"95 % interval {low:.3f} to {high:.3f}, which holds {ac:.3f}")

    corners = {c.name: at_corner(design, units[c.name], parasitic) for c in spec.corners}
    residual = {name: lower_span_error(here, bits, lower) for name, here in corners.items()}
    for c in spec.corners:
        here = corners[c.name]
        say(f"  {c.name}: C_H {here.upper_unit * 1e15:.1f} fF, C_L {here.lower_unit * 1e15:.3f} fF, C_B "
            f"{here.bridge * 1e15:.1f} fF, C_p {here.parasitic * 1e15:g} fF, span of the lower sub-array "
            f"{residual[c.name]:+.4f} LSB from {2 ** lower - 1}")

    # switches: every bottom plate, least significant decision first; the upper plate's switch charges the
    # upper units and the bridge, the lower plate held
    conversion_tau_count, track_tau_count = settle_constants(bits)
    track_tau = options.track_ns * 1e-9 / (track_tau_count * options.margin)
    targets = {"conversion": settle_limit * 1e-9 / (conversion_tau_count * options.margin),
               "input": track_tau / 2, "top": track_tau / 2 / BOOSTED_TOP}

    def plate_loads(here):
        return (list(here.lower_unit * 2.0 ** np.arange(lower))
                + list(here.upper_unit * np.append(1.0, 2.0 ** np.arange(upper_bits))))

    plates = {c.name: plate_loads(corners[c.name]) for c in spec.corners}
    msb = len(names) - 1
    shares = [float(max(plates[c.name][index] / plates[c.name][msb] for c in spec.corners))
              for index in range(len(names))]
    loads = {c.name: {"msb": plates[c.name][msb], "conversion": plates[c.name][msb],
                      "side": corners[c.name].upper_unit * 2 ** upper_bits + corners[c.name].bridge}
             for c in spec.corners}
    switches = size_switches(Path(options.build) / "size", kit, spec.corners, loads, targets, len(names),
                             kit.rule("Act_a"), shares, True)
    lower_loads = {c.name: corners[c.name].lower_unit * (2 ** lower - 1) + parasitic + corners[c.name].bridge
                   for c in spec.corners}
    tlp = tlp_width(Path(options.build) / "size" / "tlp", kit, spec.corners, lower_loads, targets["input"],
                    kit.rule("Act_a"))
    taus = {c.name: max(switches.resistance[c.name]["down"], switches.resistance[c.name]["up"])
            * loads[c.name]["conversion"] for c in spec.corners}
    slow = worst(taus)
    say("switches (sg13_lv_nmos, sg13_lv_pmos, L 0.13 um), every input NMOS and the upper top-plate switch boosted")
    say(f"  time constants: conversion {targets['conversion'] * 1e9:.2f} ns, input gate "
        f"{targets['input'] * 1e9:.2f} ns, upper top-plate switch {targets['top'] * 1e9:.3f} ns, lower top-plate "
        f"switch {targets['input'] * 1e9:.2f} ns, margin {options.margin:g}")
    say("  plate  up pmos  down nmos  input nmos  input pmos   (um)")
    for name, row in zip(names, switches.per_bit):
        say(f"  {name:>5}  {row['up']:7.3f}  {row['down']:9.3f}  {row['input_nmos']:10.3f}  {row['input_pmos']:10.3f}")
    say(f"  upper top-plate nmos {switches.msb['top']:.3f} um, lower top-plate nmos {tlp:.3f} um (gate at VDD), "
        f"input gate PMOS {switches.ratio:g} times its NMOS")

    # predictions
    noise = {}
    for c in spec.corners:
        upper, lower_node = side_nodes(corners[c.name])
        noise[c.name] = split_noise(c.temp, upper, lower_node, corners[c.name].bridge, options.differential)
    area = sides_count * (upper_positions * pitch ** 2 + lower_positions * lower_pitch ** 2
                          + (design.bridge_w + 2 * kit.rule("Mim_c") + kit.rule("Mn_e"))
                          * (design.bridge_l + 2 * kit.rule("Mim_c") + kit.rule("Mn_e")))
    energy = split_energy(corners[typical.name], bits, lower, options.differential) * options.vref ** 2
    say("predicted")
    for c in spec.corners:
        upper, lower_node = side_nodes(corners[c.name])
        say(f"  {c.name}: {upper * 1e12:.2f} pF of upper units a side against a kT/C bound of "
            f"{bounds[c.name] * 1e15:.1f} fF at {c.temp:g} C, sampled noise {noise[c.name] * 1e6:.1f} uV rms")
    say(f"  mean + 3 sigma of max |DNL| over {GROUP} samples {dnl + allowance:.3f} LSB and of max |INL| "
        f"{inl + allowance:.3f} LSB ({PERCENTILE}th percentile over {options.sets} sets, {allowance} LSB systematic), "
        f"the LSB VREF / {sum(scheme.digital)}")
    say(f"  MSB settling time constant {taus[slow] * 1e9:.3f} ns at {slow}, {conversion_tau_count:.2f} of them "
        f"{taus[slow] * conversion_tau_count * 1e9:.1f} ns against {settle_limit:g} ns")
    say(f"  array area {area:.0f} um2 with the dummy rings and the bridge, switches and routing not counted")
    say(f"  MIM area {mim:.0f} um2 with the dummy rings, against the kit's recommended total of "
        f"{kit.rule('Mim_gR'):g} um2 (MIM.gR); the largest device {max(side ** 2, design.bridge_w * design.bridge_l):.0f} "
        f"um2 against {kit.rule('Mim_g'):g} um2 (MIM.g)")
    say(f"  switching energy {energy * 1e12:.3f} pJ a conversion at {typical.name}, conventional switching with the "
        f"level shift, the mean over the middle of every code")

    plan = {
        **plan_head(options, kit, side, pitch, dummy_rings, ac),
        "split": {
            "lower_bits": lower,
            "lower_unit": {"w_um": design.lower_side, "l_um": design.lower_side},
            "lower_pitch_um": round(lower_pitch, 6),
            "bridge": {"w_um": design.bridge_w, "l_um": design.bridge_l},
            "capacitance_ff": {c.name: {"upper_unit": round(corners[c.name].upper_unit * 1e15, 4),
                                        "lower_unit": round(corners[c.name].lower_unit * 1e15, 4),
                                        "bridge": round(corners[c.name].bridge * 1e15, 4),
                                        "parasitic": round(parasitic * 1e15, 4)} for c in spec.corners},
            "parasitic_source": ("given by --cp" if options.cp is not None else
                                 f"estimated at {PARASITIC * 1e15:g} fF") + ", until the extracted layout gives it",
            "residual_lsb": {corner: round(value, 5) for corner, value in residual.items()},
            "decisions": list(reversed(names)),
            "digital_weights": [int(weight) for weight in reversed(scheme.digital)],
            "level_shift": {"held": str(lower - 1), "released_before": "R", "lsb": 2 ** (lower - 1)},
        },
        "switches": {
            "l_um": LENGTH,
            "bits": [{"bit": int(n) if n.isdigit() else n, **{f"{key}_w_um": float(row[key]) for key in
                                                             ("up", "down", "input_nmos", "input_pmos")}}
                     for n, row in zip(names, switches.per_bit)],
            "top_w_um": round(switches.msb["top"], 6),
            "tlp_w_um": round(tlp, 6),
            "booster": True,
        },
        "predicted": {
            "noise_uv_rms": {c.name: round(noise[c.name] * 1e6, 2) for c in spec.corners},
            "dnl_3sigma_lsb": round(dnl + allowance, 3),
            "inl_3sigma_lsb": round(inl + allowance, 3),
            "msb_tau_ns": round(taus[slow] * 1e9, 3),
            "area_um2": round(area),
            "mim_area_um2": round(mim),
            "energy_pj": round(energy * 1e12, 3),
        },
    }
    if read is not None:
        plan["mismatch"]["library"] = read.library
    header = f"# generated by cacmatch size {options.command_line}; run it again rather than edit this file\n"
    return Result(lines=lines, plan=header + yaml.safe_dump(plain(plan), sort_keys=False, default_flow_style=None))


def plain(value):
    """The plan with numpy's numbers as Python's, which YAML can write."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, list):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value
