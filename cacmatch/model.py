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
