"""DNL and INL from a fine swing sweep of the column model, and columns drawn from the core's spread."""

import numpy as np

from .wave import MeasurementError


def transitions(swings, codes, first, last):
    """Swing at which the code first reaches each of first..last, midway between the samples around it.

    The sweep must rise in swing, and the codes must not fall as it does.
    """
    swings = np.asarray(swings, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(swings) != len(codes) or len(swings) < 2:
        raise MeasurementError("a sweep needs at least two swings, each with a code")
    if np.any(np.diff(swings) <= 0):
        raise MeasurementError("the swings of a sweep must rise")
    if np.any(np.diff(codes) < 0):
        at = int(np.nonzero(np.diff(codes) < 0)[0][0])
        raise MeasurementError(f"the code falls from {codes[at]} to {codes[at + 1]} at {swings[at + 1]:g} V")
    if not codes[0] < first < last <= codes[-1]:
        raise MeasurementError(f"the sweep reads codes {codes[0]} to {codes[-1]}, not around {first} to {last}")
    levels = []
    for code in range(first, last + 1):
        index = int(np.argmax(codes >= code))
        levels.append(0.5 * (swings[index - 1] + swings[index]))
    return np.array(levels)


def refined_transitions(swings, codes, between, first, last):
    """Transitions placed by the codes between the two flips of each row (before the counter's
    quantization), for a sweep whose codes step by one between neighbouring swings.

    The counter adds one code each time that figure passes a whole number plus a fixed offset. The
    offset is bounded by every transition's pair of rows, and each transition is then interpolated
    between its two rows.
    """
    swings = np.asarray(swings, dtype=float)
    codes = np.asarray(codes, dtype=int)
    between = np.asarray(between, dtype=float)
    if len(between) != len(codes):
        raise MeasurementError("every row of the sweep needs its flips")
    transitions(swings, codes, first, last)
    pairs = []
    for code in range(first, last + 1):
        index = int(np.argmax(codes >= code))
        if codes[index] != code or codes[index - 1] != code - 1:
            raise MeasurementError(f"code {code} is not one step from its neighbour, so it can't be refined")
        pairs.append((index - 1, index))
    low = max(between[a] - code for (a, _), code in zip(pairs, range(first, last + 1)))
    high = min(between[b] - code for (_, b), code in zip(pairs, range(first, last + 1)))
    if low >= high:
        raise MeasurementError(f"no single offset between the flips fits every transition ({low:.4f} to {high:.4f})")
    offset = 0.5 * (low + high)
    levels = []
    for (a, b), code in zip(pairs, range(first, last + 1)):
        share = (code + offset - between[a]) / (between[b] - between[a])
        levels.append(swings[a] + share * (swings[b] - swings[a]))
    return np.array(levels), high - low


def linearity(levels):
    """DNL of each code between the transitions, and the end-point INL at each transition, in LSB."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3:
        raise MeasurementError("linearity needs at least three transitions")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasurementError("the transitions do not rise")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return lsb, dnl, inl


SPREAD_NAMES = ("gain_pix", "gain_ramp", "inp_pedestal", "cmp_trip", "cmp_delay")


def draw_columns(samples, count, seed, names=SPREAD_NAMES):
    """count columns drawn from a normal fit (mean and covariance) of the core's samples."""
    if len(samples) < 3:
        raise MeasurementError(f"{len(samples)} core samples, at least three are needed for a spread")
    for index, sample in enumerate(samples):
        missing = [name for name in names if name not in sample]
        if missing:
            raise MeasurementError(f"core sample {index} lacks {missing}")
    table = np.array([[float(sample[name]) for name in names] for sample in samples])
    if not np.all(np.isfinite(table)):
        raise MeasurementError("a core sample is not finite")
    generator = np.random.default_rng(seed)
    drawn = generator.multivariate_normal(table.mean(axis=0), np.cov(table, rowvar=False), size=count,
                                          method="eigh")
    return [dict(zip(names, row)) for row in drawn]
