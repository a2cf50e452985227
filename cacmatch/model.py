from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


def check_weights(weights):
    """Bit weights, least significant first, as a float array."""
    try:
        array = np.asarray(weights, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("weights must be numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ModelError("weights must be a non-empty list, one per bit")
    if not np.all(np.isfinite(array)):
        raise ModelError("weights must be finite")
    if np.any(array <= 0):
        raise ModelError(f"every weight must be positive, got {array.tolist()}")
    return array


def code_bits(bits):
    codes = np.arange(2 ** bits)
    return (codes[:, None] >> np.arange(bits)) & 1


# how a SAR decides

@dataclass(frozen=True)
class Scheme:
    """The decisions of a SAR, least significant first as the analog weights are, decided from the last.

    digital holds the weight of each decision in the output code. The analog weights named by held stay
    up through every decision after the one at index release, which is the level shift of a redundant
    SAR; they are released before that decision and decided again in their own turn. codes is the count
    of output codes that DNL and INL are taken over.
    """
    digital: tuple
    codes: int
    held: tuple = ()
    release: int = -1

    @property
    def size(self):
        return len(self.digital)


def binary(bits):
    """A conventional SAR: one decision a bit, each worth 2^k."""
    return Scheme(digital=tuple(2 ** bit for bit in range(bits)), codes=2 ** bits)


def split(bits, lower):
    """The split array with one redundant step R of the weight of the upper sub-array's unit.

    Decisions least significant first: the lower bits 0 to lower - 1, R, then bits lower to bits - 1.
    The lower array's largest bit is held up through the upper decisions and released before R.
    """
    if not isinstance(bits, int) or not isinstance(lower, int) or not 2 <= lower < bits:
        raise ModelError(f"a split array needs from 2 lower bits to one fewer than its {bits} bits, "
                         f"got {lower}")
    digital = tuple(2 ** bit for bit in range(lower)) + (2 ** lower,) + tuple(2 ** bit for bit in range(lower, bits))
    return Scheme(digital=digital, codes=2 ** bits, held=(lower - 1,), release=lower)


def redundancy(digital):
    """Each decision's redundancy, least significant first: one more than the sum of the later weights,
    less its own weight. A negative one breaks the rule that each weight is at most that sum plus one."""
    digital = [int(weight) for weight in digital]
    return [1 + sum(digital[:index]) - weight for index, weight in enumerate(digital)]


def check_scheme(scheme, size):
    if not isinstance(scheme, Scheme):
        raise ModelError(f"a scheme of decisions is needed, got {scheme!r}")
    digital = scheme.digital
    if len(digital) != size:
        raise ModelError(f"{size} analog weights but {len(digital)} digital weights")
    if not all(isinstance(weight, (int, np.integer)) and not isinstance(weight, bool) and weight > 0
               for weight in digital):
        raise ModelError(f"every digital weight must be a positive whole number, got {list(digital)}")
    broken = [index for index, slack in enumerate(redundancy(digital)) if slack < 0]
    if broken:
        index = broken[-1]
        raise ModelError(f"digital weight {digital[index]} of decision {index} (least significant first) is more "
                         f"than the sum of the later weights plus one, {1 + sum(digital[:index])}, so some codes "
                         f"can never be reached")
    if not all(isinstance(index, (int, np.integer)) and 0 <= index < size for index in scheme.held):
        raise ModelError(f"held weights {list(scheme.held)} are not decisions of the scheme")
    if scheme.held and not all(index < scheme.release < size for index in scheme.held):
        raise ModelError("a held weight must be decided after its release, and the release must be a decision")
    if not isinstance(scheme.codes, (int, np.integer)) or not 2 < scheme.codes <= sum(digital) + 1:
        raise ModelError(f"the codes of a scheme must be more than two and reachable, got {scheme.codes}")
    return scheme


def held_level(weights, scheme, index):
    """The level that the held weights add while decision index is made, as an array over the samples."""
    if scheme.held and index > scheme.release:
        total = 0.0
        for held in scheme.held:
            total = total + weights[..., held:held + 1]
        return total
    return 0.0


def decide(weights, inputs, scheme, errors=None):
    """Digital codes for the inputs, each sample of weights a row and its inputs on the last axis.

    errors, one a decision where given, is added to the level that decision compares the input with,
    so a positive error is a level too high; each may be an array that broadcasts with the inputs.
    """
    shape = np.broadcast_shapes(weights.shape[:-1] + (1,), np.shape(inputs),
                                *(np.shape(error) for error in errors or () if error is not None))
    trial = np.zeros(shape)
    level = np.empty(shape)
    keep = np.empty(shape, dtype=bool)
    codes = np.zeros(shape, dtype=np.int64)
    for index in range(scheme.size - 1, -1, -1):
        step = weights[..., index:index + 1]
        # the level is summed in the order thresholds() sums it, so an input at a threshold is kept
        np.add(trial, held_level(weights, scheme, index), out=level)
        np.add(level, step, out=level)
        if errors is not None and errors[index] is not None:
            np.add(level, errors[index], out=level)
        np.greater_equal(inputs, level, out=keep)
        trial += step * keep
        codes += keep * scheme.digital[index]
    return codes


def levels(weights):
    """DAC output of every code of a binary array, in the unit of the weights."""
    weights = check_weights(weights)
    bits = code_bits(weights.size).astype(bool)
    # summed MSB first, exactly as convert() forms its thresholds, so a level
    # compares equal to the threshold it stands for
    total = np.zeros(2 ** weights.size)
    for bit in range(weights.size - 1, -1, -1):
        total = np.where(bits[:, bit], total + weights[bit], total)
    return total


def convert(weights, inputs, scheme=None, errors=None):
    """Codes an ideal-comparator SAR gives for the inputs, deciding the most significant first.

    With no scheme the SAR is binary. errors, one a decision least significant first (None for none),
    is added to the level that decision compares with.
    """
    weights = check_weights(weights)
    scheme = check_scheme(scheme or binary(weights.size), weights.size)
    try:
        inputs = np.asarray(inputs, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("inputs must be numbers") from None
    if errors is not None and len(errors) != weights.size:
        raise ModelError(f"one decision error a decision, {weights.size}, got {len(errors)}")
    codes = decide(weights, inputs, scheme, errors)
    return codes.reshape(()) if codes.size == 1 and inputs.ndim == 0 else codes


def thresholds(weights, scheme):
    """Every level a decision can compare with, one row a sample: 2^n - 1 of them for n decisions.

    Each is formed exactly as decide() forms it, so an input at a threshold is kept.
    """
    prefix = np.zeros(weights.shape[:-1] + (1,))
    found = []
    for index in range(scheme.size - 1, -1, -1):
        step = weights[..., index:index + 1]
        found.append(prefix + held_level(weights, scheme, index) + step)
        prefix = np.concatenate([prefix, prefix + step], axis=-1)
    return np.concatenate(found, axis=-1)


def edges_of(weights, scheme):
    """Transitions of codes 1 to codes - 1 of each row, from every threshold its decisions compare with."""
    levels_found = np.sort(thresholds(weights, scheme), axis=-1)
    return edges_at(levels_found, decide(weights, levels_found, scheme), scheme)


def edges_at(levels_found, codes, scheme):
    """Transitions of codes 1 to codes - 1 of each row, from its sorted thresholds and the code at each: the
    measure of the inputs from zero whose code is less.

    The code only changes at a threshold, so the inputs from each threshold to the next share the code of
    the first. Where the transfer function rises this is the least input giving the code or more; a
    missing code gets the transition of the next, and a code that comes back after a larger one counts
    every input that gives it, as a ramp's histogram does.
    """
    if np.any(levels_found[:, 0] <= 0):
        raise ModelError("a threshold at or below zero leaves no code 0")
    if np.any(codes[:, -1] < scheme.codes - 1):
        raise ModelError(f"the largest input gives a code below {scheme.codes - 1}")
    rows, count = levels_found.shape
    span = sum(scheme.digital) + 1
    widths = np.diff(levels_found, axis=-1, prepend=0.0)
    # width j lies between threshold j - 1 and j, so it belongs to the code below threshold j
    below = np.concatenate([np.zeros((rows, 1), dtype=np.int64), codes[:, :-1]], axis=-1)
    offset = (np.arange(rows) * span)[:, None]
    per_code = np.bincount((below + offset).ravel(), weights=widths.ravel(), minlength=rows * span)
    return np.cumsum(per_code.reshape(rows, span)[:, :scheme.codes - 1], axis=-1)


def endpoint_fit(edges):
    """DNL and INL of each row of transitions, endpoint fit, in LSB."""
    lsb = (edges[:, -1] - edges[:, 0]) / (edges.shape[1] - 1)
    if np.any(lsb <= 0):
        raise ModelError("the end transitions coincide, so no LSB can be fitted")
    dnl = np.diff(edges, axis=1) / lsb[:, None] - 1
    inl = (edges - edges[:, :1]) / lsb[:, None] - np.arange(edges.shape[1])
    return dnl, inl


def check_batch(weights):
    try:
        array = np.asarray(weights, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("weights must be numbers") from None
    if array.ndim != 2 or array.shape[0] == 0 or array.shape[1] < 2:
        raise ModelError("a batch of weights must be one row a sample and at least two bits")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ModelError("every weight of every sample must be positive and finite")
    return array


# rows a chunk, so that a chunk holds about this many thresholds
CHUNK_THRESHOLDS = 2 ** 15


def batch_linearity(weights, scheme=None):
    """DNL per code 1 to codes - 2 and INL per code 1 to codes - 1 of every row, endpoint fit, in LSB."""
    weights = check_batch(weights)
    scheme = check_scheme(scheme or binary(weights.shape[1]), weights.shape[1])
    return endpoint_fit(edges_of(weights, scheme))


def transitions(weights, scheme=None):
    """Least input giving each code 1 to codes - 1, or more, as edges_of() finds them."""
    weights = check_weights(weights)
    scheme = check_scheme(scheme or binary(weights.size), weights.size)
    return edges_of(weights[None, :], scheme)[0]


def linearity(weights, scheme=None):
    """DNL per code 1 to codes - 2 and INL per code 1 to codes - 1, endpoint fit, in LSB."""
    weights = check_weights(weights)
    if weights.size < 2:
        raise ModelError("DNL needs at least two bits")
    dnl, inl = batch_linearity(weights[None, :], scheme)
    return dnl[0], inl[0]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def batch_worst(weights, scheme=None):
    """Max |DNL| and max |INL| of every row of weights, as linearity() finds them."""
    weights = check_batch(weights)
    rows = max(1, CHUNK_THRESHOLDS >> weights.shape[1])
    dnl, inl = [], []
    for start in range(0, weights.shape[0], rows):
        chunk = batch_linearity(weights[start:start + rows], scheme)
        dnl.append(np.abs(chunk[0]).max(axis=1))
        inl.append(np.abs(chunk[1]).max(axis=1))
    return np.concatenate(dnl), np.concatenate(inl)


def split_weights(upper, lower, bridge, parasitic, top=0.0):
    """Analog weight of each capacitor of a split array: the change of the upper top plate for one volt
    on its bottom plate, with both top plates floating.

    upper holds the capacitors on the upper top plate and lower those on the lower top plate, one row a
    sample; bridge joins the two top plates, parasitic loads the lower one and top the upper one, to
    ground. The weights come lower first, then upper, each in the order given.
    """
    upper = np.asarray(upper, dtype=float)
    lower = np.asarray(lower, dtype=float)
    bridge = np.asarray(bridge, dtype=float)[..., None]
    parasitic = np.asarray(parasitic, dtype=float)[..., None]
    top = np.asarray(top, dtype=float)[..., None]
    for name, value in (("upper", upper), ("lower", lower), ("bridge", bridge)):
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise ModelError(f"every {name} capacitance must be positive and finite")
    for name, value in (("parasitic", parasitic), ("top", top)):
        if not np.all(np.isfinite(value)) or np.any(value < 0):
            raise ModelError(f"the {name} capacitance must be finite and not negative")
    upper_node = upper.sum(axis=-1, keepdims=True) + top
    lower_node = lower.sum(axis=-1, keepdims=True) + parasitic
    determinant = upper_node * lower_node + bridge * (upper_node + lower_node)
    low = lower * bridge / determinant
    high = upper * (lower_node + bridge) / determinant
    lead = np.broadcast_shapes(low.shape[:-1], high.shape[:-1])
    return np.concatenate([np.broadcast_to(low, lead + low.shape[-1:]),
                           np.broadcast_to(high, lead + high.shape[-1:])], axis=-1)


def bridge_for(upper_unit, lower_unit, lower_units, parasitic):
    """The bridge that makes each lower unit worth the upper unit over lower_units + 1."""
    denominator = (lower_units + 1) * lower_unit - upper_unit
    if not denominator > 0:
        raise ModelError(f"a lower unit of {lower_unit:.6g} is at most the upper unit {upper_unit:.6g} over "
                         f"{lower_units + 1}, so no bridge can make the lower sub-array span one upper unit")
    return upper_unit * (lower_units * lower_unit + parasitic) / denominator


def check_coherent(cycles, points):
    for name, value in (("cycles", cycles), ("points", points)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
            raise ModelError(f"{name} must be a whole number, got {value!r}")
    if not 0 < cycles < points / 2:
        raise ModelError(f"cycles must lie between 0 and half the points, got {cycles} in {points}")
    if np.gcd(cycles, points) != 1:
        raise ModelError(f"cycles {cycles} and points {points} share a factor, so the sampling is not coherent")


def sine(cycles, points):
    """A -1 dBFS sine of `cycles` periods in `points` samples, in units of C_total."""
    check_coherent(cycles, points)
    return 0.5 + 0.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def batch_convert(weights, inputs, scheme=None):
    """Codes of every input for every row of weights, one row a sample, as convert() gives them."""
    weights = check_batch(weights)
    scheme = check_scheme(scheme or binary(weights.shape[1]), weights.shape[1])
    try:
        inputs = np.asarray(inputs, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("inputs must be numbers") from None
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be one finite record")
    return decide(weights, inputs[None, :], scheme)


def batch_sfdr(records, cycles):
    """SFDR in dB of every row, the power of bin `cycles` over the largest other bin up to half the points."""
    try:
        records = np.asarray(records, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("a record must be real numbers") from None
    if records.ndim != 2 or records.size == 0 or not np.all(np.isfinite(records)):
        raise ModelError("records must be one finite row a sample")
    check_coherent(cycles, records.shape[1])
    power = np.abs(np.fft.rfft(records, axis=1)[:, 1:records.shape[1] // 2 + 1]) ** 2
    signal = power[:, cycles - 1].copy()
    power[:, cycles - 1] = 0
    spur = power.max(axis=1)
    if np.any(signal <= 0) or np.any(spur <= 0):
        raise ModelError("a record has no power at the signal bin or none beside it, so no SFDR can be taken")
    return 10 * np.log10(signal / spur)


def sfdr(record, cycles):
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("a record must be real numbers") from None
    if record.ndim != 1:
        raise ModelError("a record must be one row of samples")
    return float(batch_sfdr(record[None, :], cycles)[0])


def trial_states(bits):
    """Bottom plates at VREFP in each step of a conventional SAR, [code, step, bit], MSB decided first."""
    states = np.zeros((2 ** bits, bits, bits), dtype=bool)
    decisions = code_bits(bits).astype(bool)
    for step, bit in enumerate(range(bits - 1, -1, -1)):
        states[:, step, :] = decisions & (np.arange(bits) > bit)
        states[:, step, bit] = True
    return states


def switching_energy(capacitances, states):
    """Energy drawn from VREFP over each sequence of states, in units of C·VREF².

    capacitances holds every bottom-plate net of one side, and states[..., step, net]
    says which nets are at VREFP; the plates start from the sampled input, which
    moves the top plate exactly as a start with every plate at VREFN would.
    """
    capacitances = np.asarray(capacitances, dtype=float)
    total = capacitances.sum()
    before = np.zeros(states.shape[:-2] + (capacitances.size,))
    energy = np.zeros(states.shape[:-2])
    for step in range(states.shape[-2]):
        after = states[..., step, :].astype(float)
        raised = after @ capacitances
        held = before @ capacitances
        energy += (after * (1 - before)) @ capacitances - raised * (raised - held) / total
        before = after
    return energy


def conventional_energy(bits, differential):
    """Mean energy of one conversion over every code, in units of C_unit·VREF².

    The termination unit stays at VREFN. The N side holds the complement of the
    P side's bits at every step.
    """
    capacitances = np.append(2.0 ** np.arange(bits), 1.0)
    states = trial_states(bits)
    termination = np.zeros(states.shape[:-1] + (1,), dtype=bool)
    energy = switching_energy(capacitances, np.concatenate([states, termination], axis=-1))
    if differential:
        energy = energy + switching_energy(capacitances, np.concatenate([~states, termination], axis=-1))
    return float(energy.mean())


def split_states(weights, scheme, inputs):
    """Bottom plates up in each step of the conversion of each input, [input, step, plate], the first
    decision first: the decided plates, the held ones while they are held, and the plate on trial."""
    weights = check_weights(weights)
    scheme = check_scheme(scheme, weights.size)
    inputs = np.asarray(inputs, dtype=float)
    states = np.zeros((inputs.size, scheme.size, scheme.size), dtype=bool)
    decided = np.zeros((inputs.size, scheme.size), dtype=bool)
    trial = np.zeros(inputs.size)
    for step, index in enumerate(range(scheme.size - 1, -1, -1)):
        held = scheme.held if scheme.held and index > scheme.release else ()
        states[:, step, :] = decided
        states[:, step, list(held)] = True
        states[:, step, index] = True
        level = trial + held_level(weights, scheme, index) + weights[index]
        keep = inputs >= level
        trial = np.where(keep, trial + weights[index], trial)
        decided[:, index] = keep
    return states


def network_energy(upper, lower, bridge, parasitic, states, inputs):
    """Energy drawn from VREFP over each sequence of states of a split array, in units of C·VREF².

    states[..., step, plate] says which plates are at VREFP, the lower plates first and then the upper
    ones, as split_weights() orders them; every plate starts at the sampled input (a fraction of VREF,
    one a sequence) with both top plates at VCM. The charge each plate at VREFP takes in a step is its
    capacitance times the change of the voltage across it.
    """
    upper = np.asarray(upper, dtype=float)
    lower = np.asarray(lower, dtype=float)
    plates = np.concatenate([lower, upper])
    on_upper = np.arange(plates.size) >= lower.size
    upper_node = upper.sum()
    lower_node = lower.sum() + parasitic
    matrix = np.array([[upper_node + bridge, -bridge], [-bridge, lower_node + bridge]])
    inverse = np.linalg.inv(matrix)
    inputs = np.asarray(inputs, dtype=float)[..., None]

    def charges(volts):
        across = plates * (volts - inputs)
        nodes = np.stack([across[..., on_upper].sum(axis=-1), across[..., ~on_upper].sum(axis=-1)], axis=-1)
        top, inner = np.moveaxis(nodes @ inverse.T, -1, 0)
        return plates * (volts - np.where(on_upper, top[..., None], inner[..., None]))

    before = charges(np.broadcast_to(inputs, states.shape[:-2] + (plates.size,)))
    energy = np.zeros(states.shape[:-2])
    for step in range(states.shape[-2]):
        volts = states[..., step, :].astype(float)
        after = charges(volts)
        energy = energy + ((after - before) * volts).sum(axis=-1)
        before = after
    return energy


def step_settling(ohms, farads, grounded, stepped, step, tolerance, points=20000):
    """Time after which the floating top plate stays within tolerance of its final value.

    Branch j is a capacitor farads[j] from the top plate to a bottom plate held through
    ohms[j]; grounded is the rest of the top plate's capacitance. At zero the source of
    branch `stepped` steps by `step` volts, every other source is still.
    """
    ohms = np.asarray(ohms, dtype=float)
    farads = np.asarray(farads, dtype=float)
    if ohms.ndim != 1 or ohms.shape != farads.shape or ohms.size < 2 or not 0 <= stepped < ohms.size:
        raise ModelError("one resistance and one capacitance a branch, and the stepped branch among them")
    if not (np.all(ohms > 0) and np.all(farads > 0) and grounded >= 0 and tolerance > 0):
        raise ModelError("resistances, capacitances and the tolerance must be positive")
    conductance = 1 / ohms
    rate = conductance / farads
    total = farads.sum() + grounded
    final = step * farads[stepped] / total

    # deviations from the final state: the capacitor voltages, and the top plate where it holds charge
    start = np.full(ohms.size, final)
    start[stepped] -= step
    if grounded > 0:
        size = ohms.size + 1
        matrix = np.zeros((size, size))
        matrix[:-1, :-1] = -np.diag(rate)
        matrix[:-1, -1] = -rate
        matrix[-1, :-1] = -conductance / grounded
        matrix[-1, -1] = -conductance.sum() / grounded
        start = np.append(start, -final)
        read = np.zeros(size)
        read[-1] = 1
    else:
        share = conductance / conductance.sum()
        matrix = -np.diag(rate) @ (np.eye(ohms.size) - np.outer(np.ones(ohms.size), share))
        read = -share

    values, vectors = np.linalg.eig(matrix)
    if np.abs(values.imag).max() > 1e-9 * np.abs(values.real).max():
        raise ModelError("an RC network must have real poles")
    values, vectors = values.real, vectors.real
    amplitudes = (read @ vectors) * np.linalg.solve(vectors, start)

    # the charge on the top plate is kept, so one pole sits at zero with nothing on it
    still = np.abs(values) < 1e-9 * np.abs(values).max()
    if np.abs(amplitudes[still]).sum() > 1e-6 * tolerance:
        raise ModelError("the step does not keep the top plate's charge")
    values, amplitudes = values[~still], amplitudes[~still]

    def deviation(time):
        return np.exp(np.outer(np.atleast_1d(time), values)) @ amplitudes

    if np.abs(amplitudes).sum() <= tolerance:
        return 0.0
    slowest = -values.max()
    end = float(np.log(np.abs(amplitudes).sum() / tolerance)) / slowest
    grid = np.linspace(0, end, points)
    outside = np.flatnonzero(np.abs(deviation(grid)) > tolerance)
    if outside.size == 0:
        return 0.0
    low, high = grid[outside[-1]], grid[min(outside[-1] + 1, points - 1)]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(deviation(middle)[0]) > tolerance:
            low = middle
        else:
            high = middle
    return float(high)
