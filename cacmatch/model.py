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


def levels(weights):
    """DAC output of every code, in the unit of the weights."""
    weights = check_weights(weights)
    bits = code_bits(weights.size).astype(bool)
    # summed MSB first, exactly as convert() forms its thresholds, so a level
    # compares equal to the threshold it stands for
    total = np.zeros(2 ** weights.size)
    for bit in range(weights.size - 1, -1, -1):
        total = np.where(bits[:, bit], total + weights[bit], total)
    return total


def convert(weights, inputs):
    """Codes an ideal-comparator SAR gives for the inputs, deciding the MSB first."""
    weights = check_weights(weights)
    inputs = np.asarray(inputs, dtype=float)
    trial = np.zeros(inputs.shape)
    codes = np.zeros(inputs.shape, dtype=np.int64)
    for bit in range(weights.size - 1, -1, -1):
        keep = inputs >= trial + weights[bit]
        trial = np.where(keep, trial + weights[bit], trial)
        codes |= keep.astype(np.int64) << bit
    return codes


def transitions(weights):
    """Least input giving each code 1 to 2^N - 1, or more.

    Every comparator threshold is the level of some code, so the transfer
    function only steps at levels. A missing code gets the transition of the
    next code, which makes its width zero.
    """
    weights = check_weights(weights)
    thresholds = np.sort(levels(weights)[1:])
    reached = convert(weights, thresholds)
    if np.any(np.diff(reached) < 0):
        raise ModelError("the SAR transfer function is not monotonic")
    wanted = np.arange(1, 2 ** weights.size)
    return thresholds[np.searchsorted(reached, wanted, side="left")]


def linearity(weights):
    """DNL per code 1 to 2^N - 2 and INL per code 1 to 2^N - 1, endpoint fit, in LSB."""
    weights = check_weights(weights)
    if weights.size < 2:
        raise ModelError("DNL needs at least two bits")
    edges = transitions(weights)
    lsb = (edges[-1] - edges[0]) / (edges.size - 1)
    if lsb <= 0:
        raise ModelError("the end transitions coincide, so no LSB can be fitted")
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(edges.size)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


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


def batch_worst(weights):
    """Max |DNL| and max |INL| of every row of weights, as linearity() finds them."""
    weights = check_batch(weights)
    samples, bits = weights.shape
    codes = code_bits(bits).astype(bool)

    # levels summed MSB first, as in levels()
    level = np.zeros((samples, 2 ** bits))
    for bit in range(bits - 1, -1, -1):
        level = np.where(codes[:, bit], level + weights[:, bit:bit + 1], level)
    thresholds = np.sort(level[:, 1:], axis=1)

    trial = np.zeros(thresholds.shape)
    reached = np.zeros(thresholds.shape, dtype=np.int64)
    for bit in range(bits - 1, -1, -1):
        keep = thresholds >= trial + weights[:, bit:bit + 1]
        trial = np.where(keep, trial + weights[:, bit:bit + 1], trial)
        reached |= keep.astype(np.int64) << bit
    if np.any(np.diff(reached, axis=1) < 0):
        raise ModelError("the SAR transfer function is not monotonic")

    # one search over all rows, each row offset past the codes of the one before
    offset = (np.arange(samples) * 2 ** bits)[:, None]
    wanted = np.arange(1, 2 ** bits)[None, :] + offset
    index = np.searchsorted((reached + offset).ravel(), wanted.ravel(), side="left")
    edges = thresholds.ravel()[index].reshape(samples, -1)

    lsb = (edges[:, -1] - edges[:, 0]) / (edges.shape[1] - 1)
    if np.any(lsb <= 0):
        raise ModelError("the end transitions coincide, so no LSB can be fitted")
    dnl = np.diff(edges, axis=1) / lsb[:, None] - 1
    inl = (edges - edges[:, :1]) / lsb[:, None] - np.arange(edges.shape[1])
    return np.abs(dnl).max(axis=1), np.abs(inl).max(axis=1)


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


def batch_convert(weights, inputs):
    """Codes of every input for every row of weights, one row a sample, as convert() gives them."""
    weights = check_batch(weights)
    try:
        inputs = np.asarray(inputs, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("inputs must be numbers") from None
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be one finite record")
    trial = np.zeros((weights.shape[0], inputs.size))
    codes = np.zeros(trial.shape, dtype=np.int64)
    for bit in range(weights.shape[1] - 1, -1, -1):
        keep = inputs >= trial + weights[:, bit:bit + 1]
        trial = np.where(keep, trial + weights[:, bit:bit + 1], trial)
        codes |= keep.astype(np.int64) << bit
    return codes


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
