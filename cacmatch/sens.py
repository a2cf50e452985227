import csv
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


class SensError(Exception):
    pass


def counts(bits):
    return np.append(2.0 ** np.arange(bits), 1.0)


def normalized(capacitance):
    """C_k / C_total of each side, termination last, averaged over the sides on the first axis."""
    capacitance = np.asarray(capacitance, dtype=float)
    return (capacitance[..., :-1] / capacitance.sum(axis=-1, keepdims=True)).mean(axis=0)


def worst_figures(weights):
    """Max |DNL| and max |INL| of each row, infinite where a weight is not positive, so no limit passes it."""
    weights = np.asarray(weights, dtype=float)
    dnl = np.full(weights.shape[0], np.inf)
    inl = np.full(weights.shape[0], np.inf)
    valid = np.all(weights > 0, axis=1)
    if valid.any():
        dnl[valid], inl[valid] = model.batch_worst(weights[valid])
    return dnl, inl


def sfdr_of(weights, inputs, cycles):
    return np.concatenate([model.batch_sfdr(model.batch_convert(weights[start:start + CHUNK], inputs), cycles)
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


def allowed_error(bits, bit, limits):
    """Error of one bit in LSB that keeps each figure within its limit, the lesser sign."""
    scan = STEP * np.arange(1, round(FARTHEST / STEP) + 1)
    errors, signs = {}, {}
    for index, (name, limit) in enumerate(limits.items()):
        found = {}
        for sign in (-1, 1):
            found[sign] = tolerance(lambda magnitudes: worst_figures(bit_weights(bits, bit, sign * magnitudes))[index],
                                    limit, scan)
        signs[name] = lesser(found)
        errors[name] = found[signs[name]]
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


def gradient_tolerance(bits, moment, shapes, limits, pattern_name, gradient):
    scan = SCAN[SCAN <= CAP]
    found = {}
    for index, (name, limit) in enumerate(limits.items()):
        for sign in (-1, 1):
            found[(name, sign)] = tolerance(
                lambda magnitudes: worst_figures(gradient_weights(bits, moment, sign * magnitudes))[index],
                limit, scan)
    name, sign = lesser(found)
    return Tolerance(pattern=pattern_name, gradient=gradient, slope=found[(name, sign)], sign=sign, binding=name,
                     reach={direction: reach(shapes, direction) for direction in (-1, 1)})


def gradient_sweep(shapes):
    """Signed slopes of the scan up to the cap, each sign within its reach."""
    slopes = [0.0]
    for sign in (-1, 1):
        largest = min(CAP, reach(shapes, sign))
        slopes += [sign * slope for slope in SCAN if slope < largest]
    return np.sort(np.array(slopes))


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
    out.mkdir(parents=True, exist_ok=True)
    table = out / f"{plan.name}_sens.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    written = [table] + plots(out, plan, allowed, spread, limits, options.cycles, inputs)

    lines = report(plan, ac, sigma, spec, limits, allowed, spread, tolerances, options)
    return lines + [f"wrote {path}" for path in written]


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

    # mismatch
    worst = spread.worst
    dnl, inl = model.linearity(spread.weights[worst])
    floor = optional_limit(spec, "sfdr", "min")
    lines += [f"mismatch, {options.samples} samples, seed {options.seed}, every unit of "
              f"{'both sides' if plan.differential else 'the array'} drawn",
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

    # gradients
    marked = False
    lines += [f"gradient slope allowed for {within}, the lesser sign, searched up to {CAP:.0f}",
              f"{'gradient':<12} {'unit':<8} " + " ".join(f"{name + (' (plan)' if name == plan.centroid else ''):>17}"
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
    reaches = tolerances[(plan.centroid, "x")].reach, tolerances[(plan.centroid, "bowl")].reach
    lines.append(f"the farthest unit reaches zero capacitance at a linear slope of {number(reaches[0][1])} ppm/um "
                 f"and a bowl of -{number(reaches[1][-1])} ppm/um2")
    if marked:
        lines.append("* past that slope, so the figure holds for the model's sums of each bit only")
    lines.append(f"cancelled: the pattern cancels the gradient, and both figures stay within their limits up to "
                 f"{CAP:.0f}")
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

    dnl, inl = model.linearity(spread.weights[spread.worst])
    figure = Figure(figsize=(10, 6))
    FigureCanvasAgg(figure)
    upper, lower = figure.subplots(2, 1, sharex=True)
    upper.plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, inl.size + 1), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    figure.suptitle(f"{plan.name}: sample {spread.worst} of the mismatch, the largest max |DNL|")
    figure.tight_layout()
    written.append(out / f"{plan.name}_sens_worst.png")
    figure.savefig(written[-1], dpi=100)

    record = model.batch_convert(spread.weights[spread.worst:spread.worst + 1], inputs)[0]
    power = spectrum(record, cycles)
    figure = Figure(figsize=(10, 4))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.plot(np.arange(1, power.size + 1) / record.size, power, linewidth=0.6)
    axes.set_xlabel("frequency / sampling rate")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(max(power.min(), -160), 5)
    axes.set_title(f"{plan.name}: sample {spread.worst}, {cycles} cycles in {record.size} points, "
                   f"SFDR {spread.sfdr[spread.worst]:.2f} dB")
    figure.tight_layout()
    written.append(out / f"{plan.name}_sens_spectrum.png")
    figure.savefig(written[-1], dpi=100)
    return written
