import copy
import csv
import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, pattern, size
from . import plan as plans

BISECTIONS = 40
STEP = 0.05
SPAN = 1.0
FARTHEST = 4.0
CAP = 1e6
SCAN = np.logspace(-1, 6, 57)
CHUNK = 256
PATTERNS = ("2d", "1d")
GRADIENTS = {"x": "ppm/um", "y": "ppm/um", "bowl": "ppm/um2"}
NAMES = {"x": "linear in x", "y": "linear in y", "bowl": "bowl"}
COLUMNS = ("sweep", "pattern", "bit", "setting", "unit", "dnl_max_lsb", "inl_max_lsb", "sfdr_db")
TYPICAL = "tt"
FEMTO = 1e-15
BRIDGE_SWEEP = 0.0025 * np.arange(-20, 21)
BRIDGE_SCAN = 0.0025 * np.arange(1, 201)
PARASITIC_STEP = 1.0
PARASITIC_SWEEP = 100.0


class SensError(Exception):
    pass


def counts(bits):
    return np.append(2.0 ** np.arange(bits), 1.0)


def normalized(capacitance):
    """C_k / C_total of each side, termination last, averaged over the sides on the first axis."""
    capacitance = np.asarray(capacitance, dtype=float)
    return (capacitance[..., :-1] / capacitance.sum(axis=-1, keepdims=True)).mean(axis=0)


def worst_figures(weights, scheme=None):
    """Max |DNL| and max |INL| of each row, infinite where a weight is not positive, so no limit passes it."""
    weights = np.asarray(weights, dtype=float)
    dnl = np.full(weights.shape[0], np.inf)
    inl = np.full(weights.shape[0], np.inf)
    valid = np.all(weights > 0, axis=1)
    if valid.any():
        dnl[valid], inl[valid] = model.batch_worst(weights[valid], scheme)
    return dnl, inl


def sfdr_of(weights, inputs, cycles, scheme=None):
    return np.concatenate([model.batch_sfdr(model.batch_convert(weights[start:start + CHUNK], inputs, scheme), cycles)
                           for start in range(0, len(weights), CHUNK)])


def spectrum(record, cycles):
    """Power of bins 1 to M/2 in dB against the signal bin."""
    record = np.asarray(record, dtype=float)
    power = np.abs(np.fft.rfft(record)[1:record.size // 2 + 1]) ** 2
    return 10 * np.log10(np.maximum(power, 1e-300) / power[cycles - 1])


def tolerance(evaluate, limit, scan, steps=BISECTIONS):
    """Largest magnitude whose figure stays within the limit, or None when the whole scan does.

    The bisection runs between the first failing point of the scan and the one before it.
    """
    if not evaluate(np.zeros(1))[0] <= limit:
        raise SensError(f"the figure exceeds {limit} with no error at all")
    failing = np.flatnonzero(~(evaluate(scan) <= limit))
    if failing.size == 0:
        return None
    low = float(scan[failing[0] - 1]) if failing[0] else 0.0
    high = float(scan[failing[0]])
    for _ in range(steps):
        middle = (low + high) / 2
        if evaluate(np.array([middle]))[0] <= limit:
            low = middle
        else:
            high = middle
    if not np.isfinite(evaluate(np.array([high]))[0]):
        raise SensError(f"a weight vanishes before the figure reaches {limit}")
    return low


def lesser(values):
    """Key of the least value, the first in a tie. None stands for beyond the scan and loses to any number."""
    if not values:
        raise SensError("no values to pick the least from")
    return min(values, key=lambda key: math.inf if values[key] is None else values[key])


def worst_sample(values):
    """Index of the largest value, the first in a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SensError("no finite values to pick the worst sample from")
    return int(np.argmax(values))


def worst_code(values):
    """Code of the largest magnitude of a DNL or INL array that starts at code 1, the first in a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SensError("no finite values to pick the worst code from")
    return int(np.argmax(np.abs(values))) + 1


# one weight at a time

def bit_weights(bits, bit, errors):
    """One row of weights for each error of the bit in LSB, which scales its capacitance by 1 + error / 2^bit."""
    errors = np.asarray(errors, dtype=float)
    capacitance = np.tile(counts(bits), (errors.size, 1))
    capacitance[:, bit] *= 1 + errors / 2 ** bit
    return normalized(capacitance[None])


def bit_sweep(bits, bit):
    """Errors of the sweep in LSB, above the one that removes the bit."""
    errors = STEP * np.arange(-round(SPAN / STEP), round(SPAN / STEP) + 1)
    return errors[errors > -2 ** bit + 1e-9]


@dataclass
class Allowed:
    bit: int
    errors: dict
    signs: dict
    binding: str


def allowed_of(weigh, scheme, limits, scans):
    """Error that keeps each figure within its limit, the lesser sign, and that sign; scans holds the
    magnitudes searched for each sign."""
    errors, signs = {}, {}
    for index, (name, limit) in enumerate(limits.items()):
        found = {}
        for sign, scan in scans.items():
            found[sign] = tolerance(lambda magnitudes: worst_figures(weigh(sign * magnitudes), scheme)[index],
                                    limit, scan)
        signs[name] = lesser(found)
        errors[name] = found[signs[name]]
    return errors, signs


def error_scan():
    scan = STEP * np.arange(1, round(FARTHEST / STEP) + 1)
    return {-1: scan, 1: scan}


def allowed_error(bits, bit, limits):
    """Error of one bit in LSB that keeps each figure within its limit, the lesser sign."""
    errors, signs = allowed_of(lambda errors: bit_weights(bits, bit, errors), None, limits, error_scan())
    return Allowed(bit=bit, errors=errors, signs=signs, binding=lesser(errors))


# mismatch

@dataclass
class Mismatch:
    weights: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    sfdr: np.ndarray
    shares: np.ndarray
    worst: int

    def three_sigma(self, figure):
        return float(np.percentile(size.three_sigma(figure.reshape(-1, size.GROUP)), size.PERCENTILE))


def mismatch(bits, differential, sigma, samples, seed, inputs, cycles):
    draws = size.Draws(bits, differential, samples // size.GROUP, seed)
    weights = normalized(draws.counts + sigma * draws.errors)
    dnl, inl = model.batch_worst(weights)

    # each bit drawn alone, from the same normals
    spread = np.zeros(bits)
    for bit in range(bits):
        errors = np.zeros_like(draws.errors)
        errors[..., bit] = draws.errors[..., bit]
        spread[bit] = np.var(model.batch_worst(normalized(draws.counts + sigma * errors))[0])
    if not spread.sum() > 0:
        raise SensError("the bits drawn alone give no spread of max |DNL|, so no share can be taken")

    return Mismatch(weights=weights, dnl=dnl, inl=inl, sfdr=sfdr_of(weights, inputs, cycles),
                    shares=spread / spread.sum(), worst=worst_sample(dnl))


# gradients across the placed array

def positions(grid, pitch):
    """Unit centres from the array centre in um, x by column and y by row."""
    width, height = grid.shape
    columns, rows = np.meshgrid(np.arange(width), np.arange(height), indexing="ij")
    return (columns - (width - 1) / 2) * pitch, (rows - (height - 1) / 2) * pitch


def fields(grid, pitch, differential, gradient):
    """The gradient's shape at every unit, one array a side; side N is side P mirrored in x."""
    x, y = positions(grid, pitch)
    shapes = []
    for side_x in ([x, -x] if differential else [x]):
        shapes.append({"x": side_x, "y": y, "bowl": side_x ** 2 + y ** 2}[gradient])
    return shapes


def moments(grid, bits, shapes):
    """Sum of the shape over the units of each bit, termination last, one row a side."""
    return np.array([[shape[grid == code].sum() for code in range(bits + 1)] for shape in shapes])


def gradient_weights(bits, moment, slopes):
    """One row of weights for each slope in ppm/um, or ppm/um2 for the bowl."""
    slopes = np.asarray(slopes, dtype=float)
    return normalized(counts(bits) + 1e-6 * slopes[None, :, None] * moment[:, None, :])


def reach(shapes, sign):
    """Slope of the given sign at which the farthest unit reaches zero capacitance, inf when none does."""
    extreme = max(float((-sign * shape).max()) for shape in shapes)
    return 1e6 / extreme if extreme > 0 else math.inf


@dataclass
class Tolerance:
    pattern: str
    gradient: str
    slope: float
    sign: int
    binding: str
    reach: dict
    searched: dict = None


def gradient_tolerance(bits, moment, shapes, limits, pattern_name, gradient):
    return slope_tolerance(lambda slopes: gradient_weights(bits, moment, slopes), None, shapes, limits, pattern_name,
                           gradient)


def slope_tolerance(weigh, scheme, shapes, limits, pattern_name, gradient, searched=None):
    """The least slope of either sign and either figure past its limit, searched up to CAP, or for each sign
    below the slope that searched gives."""
    scans = {sign: SCAN[SCAN <= CAP] if searched is None else SCAN[(SCAN <= CAP) & (SCAN < searched[sign])]
             for sign in (-1, 1)}
    found = {}
    for index, (name, limit) in enumerate(limits.items()):
        for sign in (-1, 1):
            found[(name, sign)] = tolerance(
                lambda magnitudes: worst_figures(weigh(sign * magnitudes), scheme)[index], limit, scans[sign])
    name, sign = lesser(found)
    return Tolerance(pattern=pattern_name, gradient=gradient, slope=found[(name, sign)], sign=sign, binding=name,
                     reach={direction: reach(shapes, direction) for direction in (-1, 1)}, searched=searched)


def gradient_sweep(shapes):
    """Signed slopes of the scan up to the cap, each sign within its reach."""
    slopes = [0.0]
    for sign in (-1, 1):
        largest = min(CAP, reach(shapes, sign))
        slopes += [sign * slope for slope in SCAN if slope < largest]
    return np.sort(np.array(slopes))


# the split array

def split_counts(bits, lower):
    """Units of the lower capacitors, bit 0 first, and of the upper ones, R first."""
    return 2.0 ** np.arange(lower), np.append(1.0, 2.0 ** np.arange(bits - lower))


def split_design(plan):
    """One side of the plan's network at the typical corner, in farad."""
    values = plan.split["capacitance_ff"].get(TYPICAL)
    if values is None:
        raise SensError(f"plan {plan.source} gives no capacitances at {TYPICAL}, which the sweeps are taken at")
    lower_unit, bridge = plan.split["lower_unit"], plan.split["bridge"]
    return size.SplitDesign(plan.unit_w, lower_unit["w_um"], bridge["w_um"], bridge["l_um"],
                            values["upper_unit"] * FEMTO, values["lower_unit"] * FEMTO, values["bridge"] * FEMTO,
                            values["parasitic"] * FEMTO)


def split_normalized(upper, lower, bridge, parasitic):
    """Weights of a split array over their sum, lower capacitors first, zero on every row where a
    capacitance is not positive or the parasitic is negative, so no limit passes it."""
    upper, lower = np.asarray(upper, dtype=float), np.asarray(lower, dtype=float)
    bridge, parasitic = np.asarray(bridge, dtype=float), np.asarray(parasitic, dtype=float)
    lead = np.broadcast_shapes(upper.shape[:-1], lower.shape[:-1], bridge.shape, parasitic.shape)
    upper = np.broadcast_to(upper, lead + upper.shape[-1:])
    lower = np.broadcast_to(lower, lead + lower.shape[-1:])
    bridge, parasitic = np.broadcast_to(bridge, lead), np.broadcast_to(parasitic, lead)
    valid = np.all(upper > 0, axis=-1) & np.all(lower > 0, axis=-1) & (bridge > 0) & (parasitic >= 0)
    weights = model.split_weights(np.where(valid[..., None], upper, 1.0), np.where(valid[..., None], lower, 1.0),
                                  np.where(valid, bridge, 1.0), np.where(valid, parasitic, 0.0))
    return np.where(valid[..., None], weights / weights.sum(axis=-1, keepdims=True), 0.0)


def averaged(weights):
    """Mean over the sides on the first axis, zero where any side has a zero weight."""
    valid = np.all(weights > 0, axis=-1).all(axis=0)
    return np.where(valid[..., None], weights.mean(axis=0), 0.0)


def capacitor_weights(design, bits, lower, index, weight, errors):
    """One row of weights for each error in LSB of capacitor index (decision order), which scales the
    capacitor by 1 + error / its weight in LSB."""
    errors = np.asarray(errors, dtype=float)
    lower_counts, upper_counts = split_counts(bits, lower)
    capacitors = np.concatenate([design.lower_unit * lower_counts, design.upper_unit * upper_counts])
    capacitors = np.tile(capacitors, (errors.size, 1))
    capacitors[:, index] *= 1 + errors / weight
    return split_normalized(capacitors[:, lower:], capacitors[:, :lower], design.bridge, design.parasitic)


def capacitor_sweep(weight):
    errors = STEP * np.arange(-round(SPAN / STEP), round(SPAN / STEP) + 1)
    return errors[errors > -weight + 1e-9]


def bridge_weights(design, bits, lower, errors):
    """One row of weights for each relative error of the bridge."""
    lower_counts, upper_counts = split_counts(bits, lower)
    return split_normalized(design.upper_unit * upper_counts, design.lower_unit * lower_counts,
                            design.bridge * (1 + np.asarray(errors, dtype=float)), design.parasitic)


def parasitic_weights(design, bits, lower, deviations):
    """One row of weights for each deviation of the lower top plate's parasitic from the plan's, in fF,
    the bridge held."""
    lower_counts, upper_counts = split_counts(bits, lower)
    return split_normalized(design.upper_unit * upper_counts, design.lower_unit * lower_counts, design.bridge,
                            design.parasitic + FEMTO * np.asarray(deviations, dtype=float))


def parasitic_sweep(planned_ff):
    """Parasitics in fF from none to five times the planned one, and at least to PARASITIC_SWEEP."""
    farthest = max(PARASITIC_SWEEP, 5 * planned_ff)
    return PARASITIC_STEP * np.arange(round(farthest / PARASITIC_STEP) + 1)


def parasitic_scans(planned_ff):
    """Deviations in fF searched below the planned parasitic, down to none, and above it, to twice the sweep."""
    below = np.arange(PARASITIC_STEP, planned_ff, PARASITIC_STEP)
    above = PARASITIC_STEP * np.arange(1, 2 * (parasitic_sweep(planned_ff).size - 1) + 1)
    return {-1: np.append(below, planned_ff) if planned_ff > 0 else below, 1: above}


def span_per_femtofarad(design, bits, lower):
    """Change of the lower sub-array's span in LSB for one fF more of parasitic."""
    moved = copy.copy(design)
    moved.parasitic = design.parasitic + FEMTO
    return size.lower_span_error(moved, bits, lower) - size.lower_span_error(design, bits, lower)


def own_mismatch(plan, design, sigmas):
    """Each capacitor's own sigma in LSB, the change of the lower span in LSB for a relative bridge error
    of one, and the share of each capacitor and of the bridge in their summed variances."""
    bits, lower = plan.bits, plan.lower_bits
    sides = 2 if plan.differential else 1
    upper_sigma, lower_sigma, bridge_sigma = sigmas
    counts = np.concatenate(split_counts(bits, lower))
    unit_sigmas = np.where(np.arange(counts.size) < lower, lower_sigma, upper_sigma)
    own = unit_sigmas * np.sqrt(counts) * np.array(plan.scheme.digital) / counts / math.sqrt(sides)
    moved = copy.copy(design)
    moved.bridge = design.bridge * (1 + 1e-4)
    span_slope = (size.lower_span_error(moved, bits, lower) - size.lower_span_error(design, bits, lower)) / 1e-4
    variance = np.append(own ** 2, (span_slope * bridge_sigma) ** 2 / sides)
    return own, span_slope, variance / variance.sum()


def split_mismatch(bits, lower, differential, design, sigmas, samples, seed, inputs, cycles, scheme):
    """The network drawn with SplitDraws; the shares are of the capacitors in decision order, then the bridge."""
    draws = size.SplitDraws(bits, lower, differential, samples // size.GROUP, seed)
    weights = draws.weights(design, sigmas)
    dnl, inl = model.batch_worst(weights, scheme)

    # each capacitor drawn alone, from the same normals
    alone = copy.copy(draws)
    spread = np.zeros(draws.errors.shape[-1])
    for column in range(spread.size):
        alone.errors = np.zeros_like(draws.errors)
        alone.errors[..., column] = draws.errors[..., column]
        spread[column] = np.var(model.batch_worst(alone.weights(design, sigmas), scheme)[0])
    if not spread.sum() > 0:
        raise SensError("the capacitors drawn alone give no spread of max |DNL|, so no share can be taken")

    return Mismatch(weights=weights, dnl=dnl, inl=inl, sfdr=sfdr_of(weights, inputs, cycles, scheme),
                    shares=spread / spread.sum(), worst=worst_sample(dnl))


def split_moments(plan, pattern_name, gradient):
    """Moments of the upper capacitors (R first) and of the lower ones, one row a side, and the shape at
    every unit that is drawn. Each sub-array has its own pattern, about its own centre at its own pitch."""
    lower = plan.lower_bits
    upper = plan.bits - lower
    upper_grid, lower_grid = pattern.make(upper, pattern_name), pattern.make(lower, pattern_name)
    upper_shapes = fields(upper_grid, plan.pitch, plan.differential, gradient)
    lower_shapes = fields(lower_grid, plan.split["lower_pitch_um"], plan.differential, gradient)

    # the termination code stands for R in the upper pattern and for the dummy in the lower one
    upper_moment = moments(upper_grid, upper, upper_shapes)
    upper_moment = np.concatenate([upper_moment[:, -1:], upper_moment[:, :-1]], axis=1)
    lower_moment = moments(lower_grid, lower, lower_shapes)[:, :-1]
    drawn = upper_shapes + [shape[lower_grid != lower] for shape in lower_shapes]
    return upper_moment, lower_moment, drawn


def vanishing(counts, moment, sign):
    """Slope of the given sign at which the first capacitor's summed capacitance reaches zero on a side,
    inf when none does."""
    falling = -sign * moment > 0
    if not falling.any():
        return math.inf
    return float((1e6 * np.broadcast_to(counts, moment.shape)[falling] / np.abs(moment[falling])).min())


def split_gradient_weights(design, bits, lower, upper_moment, lower_moment, slopes):
    """One row of weights for each slope, the bridge held."""
    lower_counts, upper_counts = split_counts(bits, lower)
    slopes = np.asarray(slopes, dtype=float)[None, :, None]
    upper = design.upper_unit * (upper_counts + 1e-6 * slopes * upper_moment[:, None, :])
    lower_capacitors = design.lower_unit * (lower_counts + 1e-6 * slopes * lower_moment[:, None, :])
    return averaged(split_normalized(upper, lower_capacitors, design.bridge, design.parasitic))


# decisions of the ideal conversion

DECISION_STEPS = 20


def decision_inputs(codes):
    """Every whole input in LSB below codes and the largest number below each whole input from 1 to codes.

    A level compares with >=, so a level too high by any amount fails at a whole input and one too low
    fails just below one.
    """
    whole = np.arange(float(codes))
    return np.concatenate([whole, np.nextafter(whole + 1, -np.inf)])


def wrong_codes(scheme, index, errors, inputs):
    """Inputs whose code is not the input rounded down, for each error of the level of decision index."""
    weights = np.array(scheme.digital, dtype=float)
    levels = [None] * scheme.size
    levels[index] = np.asarray(errors, dtype=float)[:, None]
    codes = model.convert(weights, inputs, scheme, errors=levels)
    return np.count_nonzero(codes != np.floor(inputs), axis=-1)


def decision_tolerance(scheme, index, inputs, farthest):
    """Largest error in LSB of each sign at decision index that gives every input its code, None past farthest."""
    scan = np.arange(1.0, farthest + 1)
    return {sign: tolerance(lambda magnitudes: wrong_codes(scheme, index, sign * magnitudes, inputs), 0, scan,
                            DECISION_STEPS)
            for sign in (-1, 1)}


def decision_worst(scheme, index, errors):
    """Max |DNL| and max |INL| of the ideal conversion with the level of decision index off by each error.

    The transitions are found as model.edges_of() finds them, from every level moved by its error.
    """
    weights = np.array(scheme.digital, dtype=float)
    errors = np.asarray(errors, dtype=float)
    levels = np.tile(model.thresholds(weights[None, :], scheme), (errors.size, 1))

    # the levels of the decision made k-th from the first sit at 2^k - 1 to 2^(k+1) - 2
    first = 2 ** (scheme.size - 1 - index) - 1
    levels[:, first:2 * first + 1] += errors[:, None]
    levels = np.sort(levels, axis=-1)
    if np.any(levels[:, 0] <= 0):
        raise SensError("a decision error moves a level to zero or below")
    moved = [None] * scheme.size
    moved[index] = errors[:, None]
    codes = model.decide(weights, levels, scheme, moved)
    dnl, inl = model.endpoint_fit(model.edges_at(levels, codes, scheme))
    return np.abs(dnl).max(axis=1), np.abs(inl).max(axis=1)


def decision_sfdr(scheme, index, errors, inputs, cycles):
    weights = np.array(scheme.digital, dtype=float)
    levels = [None] * scheme.size
    levels[index] = np.asarray(errors, dtype=float)[:, None]
    return model.batch_sfdr(model.convert(weights, inputs, scheme, errors=levels), cycles)


@dataclass
class Decision:
    name: str
    redundant: dict
    plain: dict


def decisions(plan, inputs):
    """Tolerances of the decisions made ahead of the lower bits, with R and with the same units decided
    as a binary array (R's plate at VREFN and no level shift)."""
    scheme, plain = plan.scheme, model.binary(plan.bits)
    farthest = 2 ** (plan.lower_bits + 1)
    found = []
    for index in range(scheme.size - 1, scheme.release - 1, -1):
        name = plan.decisions[index]
        found.append(Decision(name=name, redundant=decision_tolerance(scheme, index, inputs, farthest),
                              plain=None if name == "R" else decision_tolerance(plain, int(name), inputs, farthest)))
    return found


# command

def check_options(options):
    if options.samples < 2 * size.GROUP or options.samples % size.GROUP:
        raise SensError(f"--samples must be a multiple of {size.GROUP} and at least {2 * size.GROUP}, "
                        f"got {options.samples}")
    if options.ac is not None and not (math.isfinite(options.ac) and options.ac > 0):
        raise SensError(f"--ac must be positive, got {options.ac}")
    model.check_coherent(options.cycles, options.points)


def spec_path(options, plan):
    if options.spec:
        return Path(options.spec)
    own = Path("signoff") / f"{plan.name}.limits.toml"
    return own if own.is_file() else Path("signoff/cdac10.limits.toml")


def optional_limit(spec, row, key):
    return float(spec.limits[row][key]) if key in spec.limits.get(row, {}) else None


def run(options):
    check_options(options)
    plan = plans.load(options.plan)
    ac = options.ac if options.ac is not None else plan.mismatch.get("ac_pct_um")
    if ac is None:
        raise SensError(f"plan {plan.source} has no mismatch A_C, so give one with --ac")
    spec = size.read_spec(spec_path(options, plan))
    limits = {"dnl": size.limit(spec, "dnl_nominal"), "inl": size.limit(spec, "inl_nominal")}
    if plan.is_split:
        return run_split(options, plan, ac, spec, limits)
    bits = plan.bits
    sigma = ac / 100 / plan.unit_w
    inputs = model.sine(options.cycles, options.points)
    rows = []

    def record(sweep, pattern_name, bit, settings, unit, weights):
        dnl, inl = model.batch_worst(weights)
        spurs = sfdr_of(weights, inputs, options.cycles)
        for setting, dnl_max, inl_max, spur in zip(settings, dnl, inl, spurs):
            rows.append((sweep, pattern_name, bit, f"{setting:.6g}", unit, f"{dnl_max:.6f}", f"{inl_max:.6f}",
                         f"{spur:.3f}"))

    allowed = []
    for bit in range(bits):
        errors = bit_sweep(bits, bit)
        record("bit", "", bit, errors, "LSB", bit_weights(bits, bit, errors))
        allowed.append(allowed_error(bits, bit, limits))

    spread = mismatch(bits, plan.differential, sigma, options.samples, options.seed, inputs, options.cycles)
    for sample in range(options.samples):
        rows.append(("mismatch", plan.centroid, "", str(sample), "sample", f"{spread.dnl[sample]:.6f}",
                     f"{spread.inl[sample]:.6f}", f"{spread.sfdr[sample]:.3f}"))

    tolerances = {}
    for pattern_name in PATTERNS:
        grid = pattern.make(bits, pattern_name)
        for gradient, unit in GRADIENTS.items():
            shapes = fields(grid, plan.pitch, plan.differential, gradient)
            moment = moments(grid, bits, shapes)
            slopes = gradient_sweep(shapes)
            record(f"gradient_{gradient}", pattern_name, "", slopes, unit, gradient_weights(bits, moment, slopes))
            tolerances[(pattern_name, gradient)] = gradient_tolerance(bits, moment, shapes, limits, pattern_name,
                                                                      gradient)

    out = Path(options.out)
    written = [write_table(out, plan, rows)] + plots(out, plan, allowed, spread, limits, options.cycles, inputs)

    lines = report(plan, ac, sigma, spec, limits, allowed, spread, tolerances, options)
    return lines + [f"wrote {path}" for path in written]


@dataclass
class SplitFindings:
    design: size.SplitDesign
    sigmas: tuple
    allowed: list
    bridge: Allowed
    parasitic: Allowed
    sweeps: dict
    spread: Mismatch
    tolerances: dict
    decisions: list


def run_split(options, plan, ac, spec, limits):
    bits, lower, scheme = plan.bits, plan.lower_bits, plan.scheme
    design = split_design(plan)
    sigmas = (ac / 100 / design.upper_side, ac / 100 / design.lower_side,
              ac / 100 / math.sqrt(design.bridge_w * design.bridge_l))

    # the sine spans the codes, which end below the sum of the digital weights
    inputs = model.sine(options.cycles, options.points) * scheme.codes / sum(scheme.digital)
    rows = []

    def record(sweep, pattern_name, name, settings, unit, weights):
        dnl, inl = model.batch_worst(weights, scheme)
        spurs = sfdr_of(weights, inputs, options.cycles, scheme)
        for setting, dnl_max, inl_max, spur in zip(settings, dnl, inl, spurs):
            rows.append((sweep, pattern_name, name, f"{setting:.6g}", unit, f"{dnl_max:.6f}", f"{inl_max:.6f}",
                         f"{spur:.3f}"))
        return dnl, inl

    # capacitors
    allowed = []
    for index, name in enumerate(plan.decisions):
        weigh = functools.partial(capacitor_weights, design, bits, lower, index, scheme.digital[index])
        errors = capacitor_sweep(scheme.digital[index])
        record("bit", "", name, errors, "LSB", weigh(errors))
        found, signs = allowed_of(weigh, scheme, limits, error_scan())
        allowed.append(Allowed(bit=name, errors=found, signs=signs, binding=lesser(found)))

    # bridge and parasitic
    sweeps = {}
    weigh = functools.partial(bridge_weights, design, bits, lower)
    sweeps["bridge"] = (100 * BRIDGE_SWEEP, *record("bridge", "", "", 100 * BRIDGE_SWEEP, "%", weigh(BRIDGE_SWEEP)))
    found, signs = allowed_of(weigh, scheme, limits, {-1: BRIDGE_SCAN, 1: BRIDGE_SCAN})
    bridge = Allowed(bit="bridge", errors=found, signs=signs, binding=lesser(found))

    planned = design.parasitic / FEMTO
    values = parasitic_sweep(planned)
    weigh = functools.partial(parasitic_weights, design, bits, lower)
    sweeps["parasitic"] = (values, *record("parasitic", "", "", values, "fF", weigh(values - planned)))
    found, signs = allowed_of(weigh, scheme, limits, parasitic_scans(planned))
    parasitic = Allowed(bit="parasitic", errors=found, signs=signs, binding=lesser(found))

    # mismatch
    spread = split_mismatch(bits, lower, plan.differential, design, sigmas, options.samples, options.seed, inputs,
                            options.cycles, scheme)
    for sample in range(options.samples):
        rows.append(("mismatch", plan.centroid, "", str(sample), "sample", f"{spread.dnl[sample]:.6f}",
                     f"{spread.inl[sample]:.6f}", f"{spread.sfdr[sample]:.3f}"))

    # gradients
    tolerances = {}
    counts = np.concatenate(split_counts(bits, lower))
    for pattern_name in PATTERNS:
        for gradient, unit in GRADIENTS.items():
            upper_moment, lower_moment, drawn = split_moments(plan, pattern_name, gradient)
            weigh = functools.partial(split_gradient_weights, design, bits, lower, upper_moment, lower_moment)
            slopes = gradient_sweep(drawn)
            record(f"gradient_{gradient}", pattern_name, "", slopes, unit, weigh(slopes))

            # the network needs every capacitor positive, so the search stops short of the first that is not
            moment = np.concatenate([lower_moment, upper_moment], axis=1)
            searched = {sign: vanishing(counts, moment, sign) for sign in (-1, 1)}
            tolerances[(pattern_name, gradient)] = slope_tolerance(weigh, scheme, drawn, limits, pattern_name,
                                                                   gradient, searched)

    # decisions
    checked = decisions(plan, decision_inputs(scheme.codes))
    errors = np.linspace(-3 * 2 ** (lower - 2), 3 * 2 ** (lower - 2), 97)
    sine_inputs = model.sine(options.cycles, options.points) * scheme.codes
    for row in checked:
        chosen = [("decision_redundant", scheme, plan.decisions.index(row.name))]
        if row.plain is not None:
            chosen.append(("decision_binary", model.binary(bits), int(row.name)))
        for sweep, decided, index in chosen:
            dnl, inl = decision_worst(decided, index, errors)
            spurs = decision_sfdr(decided, index, errors, sine_inputs, options.cycles)
            for setting, dnl_max, inl_max, spur in zip(errors, dnl, inl, spurs):
                rows.append((sweep, "", row.name, f"{setting:.6g}", "LSB", f"{dnl_max:.6f}", f"{inl_max:.6f}",
                             f"{spur:.3f}"))

    findings = SplitFindings(design=design, sigmas=sigmas, allowed=allowed, bridge=bridge, parasitic=parasitic,
                             sweeps=sweeps, spread=spread, tolerances=tolerances, decisions=checked)
    out = Path(options.out)
    written = [write_table(out, plan, rows)] + split_plots(out, plan, findings, limits, options.cycles, inputs)
    lines = split_report(plan, ac, spec, limits, findings, options)
    return lines + [f"wrote {path}" for path in written]


def write_table(out, plan, rows):
    out.mkdir(parents=True, exist_ok=True)
    table = out / f"{plan.name}_sens.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return table


# terminal

def number(value):
    """At least three significant digits, and no decimals from 100 up."""
    return f"{value:.{max(0, 2 - math.floor(math.log10(value)))}f}" if value > 0 else f"{value:g}"


def signed(sign, value, scale=1.0):
    if value is None:
        return "beyond"
    return f"{'-' if sign < 0 else '+'}{number(value * scale)}"


def ratio_text(planar, linear):
    if planar is None and linear is None:
        return "-"
    if planar is None:
        return f"> {number(CAP / linear)}"
    if linear is None:
        return f"< {number(planar / CAP)}"
    return number(planar / linear)


def report(plan, ac, sigma, spec, limits, allowed, spread, tolerances, options):
    bits = plan.bits
    sides = 2 if plan.differential else 1
    within = f"max |DNL| <= {limits['dnl']:g} LSB and max |INL| <= {limits['inl']:g} LSB"
    lines = [f"{plan.name}: {bits} bits, {'differential' if plan.differential else 'single-ended'}, "
             f"pattern {plan.centroid}, unit {plan.unit_w:.2f} um, pitch {plan.pitch:.2f} um",
             f"A_C {ac:.3f} %·um from {'--ac' if options.ac is not None else 'the plan'}, unit sigma "
             f"{100 * sigma:.3f} %, limits from {spec.path}",
             ""]

    # bits
    lines += [f"error of one bit allowed for {within}, the lesser sign",
              f"{'bit':>3} {'DNL %':>8} {'DNL LSB':>8} {'INL %':>8} {'INL LSB':>8} {'binds':>5} "
              f"{'sigma LSB':>9} {'allowed/sigma':>13} {'share':>6} {'2^k/(2^N-1)':>11}"]
    for row in allowed:
        bit = row.bit
        own = sigma * math.sqrt(2 ** bit / sides)
        least = row.errors[row.binding]
        cells = []
        for name in ("dnl", "inl"):
            sign, error = row.signs[name], row.errors[name]
            cells += [signed(sign, error, 100 / 2 ** bit), signed(sign, error)]
        lines.append(f"{bit:>3} " + " ".join(f"{cell:>8}" for cell in cells) + f" {row.binding.upper():>5} "
                     f"{own:>9.4f} {'beyond' if least is None else f'{least / own:.1f}':>13} "
                     f"{spread.shares[bit]:>6.3f} {2 ** bit / (2 ** bits - 1):>11.3f}")
    lines += [f"errors are searched up to {FARTHEST:g} LSB, and bit 0 is swept from {-SPAN + STEP:g} LSB because its "
              f"weight vanishes at -1 LSB",
              "the termination unit changes only the gain, so it has no effect on DNL, INL or SFDR and is not swept",
              "sigma is the bit's own mismatch, share its part of the variance of max |DNL| when drawn alone",
              ""]

    drawn = f"every unit of {'both sides' if plan.differential else 'the array'}"
    lines += mismatch_lines(spread, spec, options, drawn)
    return lines + gradient_lines(tolerances, plan.centroid,
                                  f"gradient slope allowed for {within}, the lesser sign, searched up to {CAP:.0f}")


def mismatch_lines(spread, spec, options, drawn, scheme=None):
    worst = spread.worst
    dnl, inl = model.linearity(spread.weights[worst], scheme)
    floor = optional_limit(spec, "sfdr", "min")
    lines = [f"mismatch, {options.samples} samples, seed {options.seed}, {drawn} drawn",
             f"{'figure':<15} {'mean':>7} {'sigma':>7} {'mean + 3 sigma':>15}   limit"]
    for name, figure, row in (("max |DNL| LSB", spread.dnl, "dnl_3sigma"), ("max |INL| LSB", spread.inl, "inl_3sigma")):
        bound = optional_limit(spec, row, "max")
        lines.append(f"{name:<15} {figure.mean():>7.4f} {figure.std(ddof=1):>7.4f} {spread.three_sigma(figure):>15.4f}"
                     f"   {f'{row} max {bound:g}' if bound is not None else f'no {row} row'}")
    lines += [f"{'SFDR dB':<15} median {np.median(spread.sfdr):.2f}, 5th percentile {np.percentile(spread.sfdr, 5):.2f}"
              f"   {f'sfdr min {floor:g}' if floor is not None else 'no sfdr row'}",
              f"mean + 3 sigma is the {size.PERCENTILE}th percentile over {options.samples // size.GROUP} sets of "
              f"{size.GROUP} samples, SFDR from a -1 dBFS sine of {options.cycles} cycles in {options.points} points",
              f"worst sample {worst}: max |DNL| {spread.dnl[worst]:.4f} LSB at code {worst_code(dnl)}, "
              f"max |INL| {spread.inl[worst]:.4f} LSB at code {worst_code(inl)}, SFDR {spread.sfdr[worst]:.2f} dB",
              ""]
    return lines


def gradient_lines(tolerances, centroid, title, cancelled=None):
    marked = False
    lines = [title,
             f"{'gradient':<12} {'unit':<8} " + " ".join(f"{name + (' (plan)' if name == centroid else ''):>17}"
                                                       for name in PATTERNS) + f" {'2d/1d':>8}"]
    for gradient, unit in GRADIENTS.items():
        found = [tolerances[(name, gradient)] for name in PATTERNS]
        cells = []
        for row in found:
            if row.slope is None:
                cells.append("cancelled")
                continue
            past = row.slope > row.reach[row.sign]
            marked |= past
            cells.append(f"{signed(row.sign, row.slope)} {row.binding.upper()}{'*' if past else ''}")
        lines.append(f"{NAMES[gradient]:<12} {unit:<8} " + " ".join(f"{cell:>17}" for cell in cells)
                     + f" {ratio_text(found[0].slope, found[1].slope):>8}")
    reaches = tolerances[(centroid, "x")].reach, tolerances[(centroid, "bowl")].reach
    lines.append(f"the farthest unit reaches zero capacitance at a linear slope of {number(reaches[0][1])} ppm/um "
                 f"and a bowl of -{number(reaches[1][-1])} ppm/um2")
    if marked:
        lines.append("* past that slope, so the figure holds for the model's sums of each bit only")
    if cancelled is None:
        cancelled = f"both figures stay within their limits up to {CAP:.0f}"
    return lines + [f"cancelled: the pattern cancels the gradient, and {cancelled}"]


def level_text(sign, value):
    if value is None:
        return "beyond"
    return "0.00" if f"{value:.2f}" == "0.00" else f"{'-' if sign < 0 else '+'}{value:.2f}"


def split_report(plan, ac, spec, limits, findings, options):
    bits, lower, scheme = plan.bits, plan.lower_bits, plan.scheme
    design, spread = findings.design, findings.spread
    sides = 2 if plan.differential else 1
    within = f"max |DNL| <= {limits['dnl']:g} LSB and max |INL| <= {limits['inl']:g} LSB"
    upper_sigma, lower_sigma, bridge_sigma = findings.sigmas
    lower_unit, bridge = plan.split["lower_unit"], plan.split["bridge"]
    lines = [f"{plan.name}: {bits} bits, {'differential' if plan.differential else 'single-ended'}, split array of "
             f"{lower} lower bits and R, pattern {plan.centroid}",
             f"upper unit {plan.unit_w:g} um at pitch {plan.pitch:g} um, lower unit {lower_unit['w_um']:g} um at pitch "
             f"{plan.split['lower_pitch_um']:g} um, bridge {bridge['w_um']:g} by {bridge['l_um']:g} um",
             f"at {TYPICAL}: C_H {design.upper_unit / FEMTO:.2f} fF, C_L {design.lower_unit / FEMTO:.2f} fF, "
             f"C_B {design.bridge / FEMTO:.2f} fF and C_p {design.parasitic / FEMTO:g} fF",
             f"the plan's C_p is {plan.split['parasitic_source']}",
             f"A_C {ac:.3f} %·um from {'--ac' if options.ac is not None else 'the plan'}, sigma "
             f"{100 * upper_sigma:.4f} % of C_H, {100 * lower_sigma:.4f} % of C_L and "
             f"{100 * bridge_sigma:.4f} % of C_B",
             f"limits from {spec.path}",
             ""]

    own, span_slope, variance = own_mismatch(plan, design, findings.sigmas)
    counts = np.concatenate(split_counts(bits, lower))

    # capacitors
    lines += [f"error of one capacitor allowed for {within}, the lesser sign, at {TYPICAL}",
              f"{'cap':>3} {'units':>6} {'DNL %':>8} {'DNL LSB':>8} {'INL %':>8} {'INL LSB':>8} {'binds':>5} "
              f"{'sigma LSB':>9} {'allowed/sigma':>13} {'share':>6} {'sigma2 share':>12}"]
    for index, row in enumerate(findings.allowed):
        weight = scheme.digital[index]
        least = row.errors[row.binding]
        units = f"{counts[index]:.0f} {'C_L' if index < lower else 'C_H'}"
        cells = []
        for name in ("dnl", "inl"):
            sign, error = row.signs[name], row.errors[name]
            cells += [signed(sign, error, 100 / weight), signed(sign, error)]
        lines.append(f"{row.bit:>3} {units:>6} " + " ".join(f"{cell:>8}" for cell in cells)
                     + f" {row.binding.upper():>5} {own[index]:>9.4f} "
                     f"{'beyond' if least is None else f'{least / own[index]:.1f}':>13} "
                     f"{spread.shares[index]:>6.3f} {variance[index]:>12.3f}")
    lines += [f"an error of e LSB scales a capacitor by 1 + e / its weight in LSB, searched up to {FARTHEST:g} LSB "
              f"and swept from {-SPAN:g} to {SPAN:g} LSB",
              "sigma is the capacitor's own mismatch, share its part of the variance of max |DNL| when drawn alone,",
              "and sigma2 share its part of the summed variances, the bridge's taken through the lower span",
              ""]

    # mismatch and gradients
    drawn = f"every unit and the bridge of {'both sides' if plan.differential else 'the array'}"
    lines += mismatch_lines(spread, spec, options, drawn, scheme)
    ends = sorted({f"{number(min(CAP, *row.searched.values()))} {GRADIENTS[row.gradient]}"
                   for row in findings.tolerances.values() if row.slope is None})
    lines += gradient_lines(findings.tolerances, plan.centroid,
                            f"gradient slope allowed for {within}, the lesser sign, searched up to {CAP:.0f}",
                            f"both figures hold up to {' and '.join(ends)}, where a capacitor vanishes")
    lines += ["each sub-array is taken on its own pattern about its own centre at its own pitch, R at the upper "
              "termination",
              "and a dummy at the lower one; the bridge is held and the offset between the sub-arrays is left out",
              ""]

    # bridge and parasitic
    planned = design.parasitic / FEMTO
    lines += [f"bridge and C_p allowed for {within}, the lesser sign, at {TYPICAL}",
              f"{'':<3} {'planned':>11} {'DNL':>10} {'INL':>10} {'binds':>5} {'sigma':>8} {'allowed/sigma':>13} "
              f"{'share':>6} {'sigma2 share':>12}"]
    row = findings.bridge
    least = row.errors[row.binding]
    own_bridge = bridge_sigma / math.sqrt(sides)
    cells = [f"{signed(row.signs[name], row.errors[name], 100)} %" for name in ("dnl", "inl")]
    lines.append(f"{'C_B':<3} {f'{design.bridge / FEMTO:.2f} fF':>11} " + " ".join(f"{cell:>10}" for cell in cells)
                 + f" {row.binding.upper():>5} {f'{100 * own_bridge:.4f} %':>8} "
                 f"{'beyond' if least is None else f'{least / own_bridge:.1f}':>13} {spread.shares[-1]:>6.3f} "
                 f"{variance[-1]:>12.3f}")
    row = findings.parasitic
    cells = [f"{signed(row.signs[name], row.errors[name])} fF" for name in ("dnl", "inl")]
    lines.append(f"{'C_p':<3} {f'{planned:.2f} fF':>11} " + " ".join(f"{cell:>10}" for cell in cells)
                 + f" {row.binding.upper():>5} {'-':>8} {'-':>13} {'-':>6} {'-':>12}")
    sweep = parasitic_sweep(planned)
    lines += [f"C_B is swept from {100 * BRIDGE_SWEEP[0]:g} to {100 * BRIDGE_SWEEP[-1]:+g} % and searched up to "
              f"{100 * BRIDGE_SCAN[-1]:g} %, C_p swept from 0 to {sweep[-1]:g} fF with C_B at the plan's",
              f"and searched from 0 to {planned + parasitic_scans(planned)[1][-1]:g} fF; the C_p columns give the "
              f"deviation from the plan's",
              f"one fF more of C_p moves the lower span by {span_per_femtofarad(design, bits, lower):+.4f} LSB, "
              f"and 1 % more of C_B by {span_slope / 100:+.4f} LSB",
              ""]

    # decisions
    codes = scheme.codes
    shift = 2 ** (lower - 1)
    lines += ["largest error in LSB of a decision's DAC level that still gives every input its code, ideal weights",
              f"{'decision':>8} {'with R -':>9} {'with R +':>9} {'lesser':>7} {'without R -':>12} "
              f"{'without R +':>12} {'lesser':>7}"]
    for row in findings.decisions:
        cells = [level_text(-1, row.redundant[-1]), level_text(1, row.redundant[1])]
        sign = lesser(row.redundant)
        cells.append(level_text(sign, row.redundant[sign]))
        if row.plain is None:
            cells += ["-", "-", "-"]
        else:
            sign = lesser(row.plain)
            cells += [level_text(-1, row.plain[-1]), level_text(1, row.plain[1]), level_text(sign, row.plain[sign])]
        widths = (9, 9, 7, 12, 12, 7)
        lines.append(f"{row.name:>8} " + " ".join(f"{cell:>{width}}" for cell, width in zip(cells, widths)))
    lines += [f"every whole input from 0 to {codes - 1} LSB and the largest number below each whole input from 1 to "
              f"{codes} is checked,",
              "and its code must be the input rounded down",
              f"with R, bit {lower - 1} holds the level {shift} LSB up through bits {bits - 1} to {lower} and is "
              f"released before R is decided",
              f"without R, the same units are decided as a binary array of {bits} decisions, R's plate at VREFN and "
              f"no level shift",
              f"errors are searched in 1 LSB steps up to {2 ** (lower + 1)} LSB, then bisected {DECISION_STEPS} times"]
    return lines


# plots

def plots(out, plan, allowed, spread, limits, cycles, inputs):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    bits = plan.bits
    written = []
    codes = np.arange(bits)

    figure = Figure(figsize=(10, 4))
    FigureCanvasAgg(figure)
    left, right = figure.subplots(1, 2)
    for offset, name in ((-0.2, "dnl"), (0.2, "inl")):
        values = [FARTHEST if row.errors[name] is None else row.errors[name] for row in allowed]
        bars = left.bar(codes + offset, values, width=0.4, label=f"max |{name.upper()}| <= {limits[name]:g} LSB")
        for bar, row in zip(bars, allowed):
            if row.errors[name] is None:
                bar.set_hatch("//")
    left.set_xlabel("bit")
    left.set_ylabel("allowed error (LSB)")
    left.set_xticks(codes)
    left.legend()
    right.bar(codes, spread.shares, width=0.6, label="drawn alone")
    right.plot(codes, 2.0 ** codes / (2 ** bits - 1), "k_", markersize=14, label="2^k / (2^N - 1)")
    right.set_xlabel("bit")
    right.set_ylabel("share of the variance of max |DNL|")
    right.set_xticks(codes)
    right.legend()
    figure.suptitle(f"{plan.name}: error allowed per bit and share of the mismatch")
    figure.tight_layout()
    written.append(out / f"{plan.name}_sens_bits.png")
    figure.savefig(written[-1], dpi=100)

    written.append(worst_plot(out, plan.name, spread))
    written.append(spectrum_plot(out, plan.name, spread, inputs, cycles))
    return written


def worst_plot(out, name, spread, scheme=None):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    dnl, inl = model.linearity(spread.weights[spread.worst], scheme)
    figure = Figure(figsize=(10, 6))
    FigureCanvasAgg(figure)
    upper, lower = figure.subplots(2, 1, sharex=True)
    upper.plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, inl.size + 1), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    figure.suptitle(f"{name}: sample {spread.worst} of the mismatch, the largest max |DNL|")
    figure.tight_layout()
    path = out / f"{name}_sens_worst.png"
    figure.savefig(path, dpi=100)
    return path


def spectrum_plot(out, name, spread, inputs, cycles, scheme=None):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    record = model.batch_convert(spread.weights[spread.worst:spread.worst + 1], inputs, scheme)[0]
    power = spectrum(record, cycles)
    figure = Figure(figsize=(10, 4))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.plot(np.arange(1, power.size + 1) / record.size, power, linewidth=0.6)
    axes.set_xlabel("frequency / sampling rate")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(max(power.min(), -160), 5)
    axes.set_title(f"{name}: sample {spread.worst}, {cycles} cycles in {record.size} points, "
                   f"SFDR {spread.sfdr[spread.worst]:.2f} dB")
    figure.tight_layout()
    path = out / f"{name}_sens_spectrum.png"
    figure.savefig(path, dpi=100)
    return path


def split_plots(out, plan, findings, limits, cycles, inputs):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    scheme, names, spread = plan.scheme, plan.decisions, findings.spread
    written = []
    places = np.arange(len(names))

    figure = Figure(figsize=(11, 4))
    FigureCanvasAgg(figure)
    left, right = figure.subplots(1, 2)
    for offset, name in ((-0.2, "dnl"), (0.2, "inl")):
        values = [FARTHEST if row.errors[name] is None else row.errors[name] for row in findings.allowed]
        bars = left.bar(places + offset, values, width=0.4, label=f"max |{name.upper()}| <= {limits[name]:g} LSB")
        for bar, row in zip(bars, findings.allowed):
            if row.errors[name] is None:
                bar.set_hatch("//")
    left.set_xlabel("capacitor, in the order of the weights")
    left.set_ylabel("allowed error (LSB)")
    left.set_xticks(places, names)
    left.legend()
    right.bar(np.arange(len(names) + 1), spread.shares, width=0.6, label="drawn alone")
    right.plot(np.arange(len(names) + 1), own_mismatch(plan, findings.design, findings.sigmas)[2], "k_",
               markersize=14, label="share of the summed variances")
    right.set_xlabel("capacitor")
    right.set_ylabel("share of the variance of max |DNL|")
    right.set_xticks(np.arange(len(names) + 1), names + ["C_B"])
    right.legend()
    figure.suptitle(f"{plan.name}: error allowed per capacitor and share of the mismatch")
    figure.tight_layout()
    written.append(out / f"{plan.name}_sens_bits.png")
    figure.savefig(written[-1], dpi=100)

    written.append(worst_plot(out, plan.name, spread, scheme))
    written.append(spectrum_plot(out, plan.name, spread, inputs, cycles, scheme))

    # bridge and parasitic
    planned = findings.design.parasitic / FEMTO
    figure = Figure(figsize=(11, 4))
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, 2, sharey=True)
    for axes, key, label, row, scale, centre in (
            (panels[0], "bridge", "bridge error (%)", findings.bridge, 100, 0.0),
            (panels[1], "parasitic", "C_p (fF)", findings.parasitic, 1, planned)):
        settings, dnl, inl = findings.sweeps[key]
        axes.plot(settings, dnl, label="max |DNL|")
        axes.plot(settings, inl, label="max |INL|")
        axes.axhline(limits["dnl"], color="k", linestyle="--", linewidth=0.8, label="DNL limit")
        axes.axhline(limits["inl"], color="k", linestyle=":", linewidth=0.8, label="INL limit")
        axes.axvline(centre, color="grey", linewidth=0.8, label="plan")
        for sign in (-1, 1):
            error = row.errors[row.binding] if row.signs[row.binding] == sign else None
            if error is not None:
                axes.axvline(centre + sign * error * scale, color="r", linewidth=0.8, label="allowed")
        axes.set_xlabel(label)
        axes.legend()
    panels[0].set_ylabel("LSB")
    figure.suptitle(f"{plan.name}: bridge error and parasitic of the lower top plate, at {TYPICAL}")
    figure.tight_layout()
    written.append(out / f"{plan.name}_sens_bridge.png")
    figure.savefig(written[-1], dpi=100)

    # decisions
    figure = Figure(figsize=(9, 4))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    places = np.arange(len(findings.decisions))
    for offset, key, label, colour in ((-0.2, "redundant", "with R", "C0"), (0.2, "plain", "without R", "C1")):
        for place, row in zip(places, findings.decisions):
            found = getattr(row, key)
            if found is None:
                continue
            heights = [sign * (2 ** (plan.lower_bits + 1) if found[sign] is None else found[sign]) for sign in (-1, 1)]
            axes.bar([place + offset] * 2, heights, width=0.4, color=colour, label=label if place == 0 else None)
            sign = lesser(found)
            axes.text(place + offset, max(heights) + 1, level_text(sign, found[sign]), ha="center", fontsize=7)
    axes.axhline(0, color="k", linewidth=0.6)
    axes.set_xticks(places, [row.name for row in findings.decisions])
    axes.set_xlabel("decision")
    axes.set_ylabel("largest error of its level (LSB)")
    axes.legend()
    axes.set_title(f"{plan.name}: decision errors that still give every code, the lesser sign above each bar")
    figure.tight_layout()
    written.append(out / f"{plan.name}_sens_decisions.png")
    figure.savefig(written[-1], dpi=100)
    return written
