import numbers

import numpy as np

WINDOWS = {
    # w(u) = sum over m of (-1)^m a_m cos(2 pi m u), u = (t - start) / T
    "rect": (1.0,),
    "hann": (0.5, 0.5),
    "blackman-harris": (0.35875, 0.48829, 0.14128, 0.01168),
}

BLOCK = 1 << 20                        # segment-frequency products per block
COHERENCE = 1e-9                       # cycles per window


# INPUT CHECKS
def _number(value, name):
    if isinstance(value, (bool, np.bool_)) or np.ndim(value) != 0:
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _array(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a list of numbers") from None
    if values.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be finite")
    return values


def check_edges(edges):
    edges = _array(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be strictly increasing")
    return edges


def _checked(edges, start, stop, frequencies, window, initial):
    edges = check_edges(edges)

    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"stop ({stop}) must be later than start ({start})")

    frequencies = _array(np.atleast_1d(frequencies), "frequencies")
    if frequencies.size == 0:
        raise ValueError("no frequencies given")
    if np.any(frequencies < 0):
        raise ValueError("frequencies must not be negative")

    if not isinstance(window, str) or window not in WINDOWS:
        raise ValueError(f"unknown window {window!r}, expected one of {sorted(WINDOWS)}")

    if isinstance(initial, (bool, np.bool_)) or np.ndim(initial) != 0 \
            or not isinstance(initial, numbers.Real) or initial not in (1, -1):
        raise ValueError(f"initial level must be +1 or -1, got {initial!r}")

    return edges, start, stop, frequencies, np.array(WINDOWS[window]), float(initial)


def _scale(frequencies, coefficients):
    return np.where(frequencies == 0, 1.0, 2.0) / coefficients[0]


# EXACT TRANSFORM
def spectrum(edges, start, stop, frequencies, window="hann", initial=-1.0):
    """Windowed Fourier integral of the +/-1 waveform, one complex value per frequency.

    X(f) = 2 / (a0 T) * integral from start to stop of w(t - start) p(t) exp(-j 2 pi f t) dt,
    with T = stop - start and the factor 2 dropped at f = 0. The phase is referred to
    absolute time, so a coherent a cos(2 pi f t + phi) reads a exp(j phi).
    """
    edges, start, stop, frequencies, coefficients, initial = _checked(
        edges, start, stop, frequencies, window, initial)
    length = stop - start

    # segments in window units
    first = np.searchsorted(edges, start, side="right")
    last = np.searchsorted(edges, stop, side="left")
    bounds = np.concatenate(([0.0], (edges[first:last] - start) / length, [1.0]))
    level = initial if first % 2 == 0 else -initial
    levels = level * np.where(np.arange(bounds.size - 1) % 2, -1.0, 1.0)
    middle = 0.5 * (bounds[:-1] + bounds[1:])
    width = np.diff(bounds)

    # window terms as (weight, shift)
    # cos(2 pi m u) exp(-j 2 pi k u) splits into exponentials at k - m and k + m
    terms = [(coefficients[0], 0)]
    for order, coefficient in enumerate(coefficients[1:], start=1):
        weight = 0.5 * (-1) ** order * coefficient
        terms += [(weight, order), (weight, -order)]
    jumps = np.concatenate((levels[:1], 2 * levels[1:], -levels[-1:]))
    steps = [jumps * np.exp(2j * np.pi * shift * bounds) for _, shift in terms]

    # Away from nu = 0 the antiderivative exp(-j 2 pi nu u) / (-j 2 pi nu) is summed over
    # the edges. Within one cycle of nu = 0 it cancels badly, so there each segment is
    # integrated about its midpoint as width * sinc(nu * width), which is exact at nu = 0.
    cycles = frequencies * length
    result = np.zeros(cycles.size, dtype=complex)
    span = max(1, BLOCK // bounds.size)
    for begin in range(0, cycles.size, span):
        block = slice(begin, begin + span)
        rotation = np.exp(-2j * np.pi * np.outer(bounds, cycles[block]))
        for (weight, shift), step in zip(terms, steps):
            offset = cycles[block] - shift
            near = np.abs(offset) < 1
            sums = step @ rotation
            sums[~near] /= 2j * np.pi * offset[~near]
            if np.any(near):
                envelope = np.sinc(np.outer(width, offset[near]))
                phase = np.exp(-2j * np.pi * np.outer(middle, offset[near]))
                sums[near] = (levels * width) @ (envelope * phase)
            result[block] += weight * sums

    # absolute time reference
    result *= _scale(frequencies, coefficients)
    result *= np.exp(-2j * np.pi * np.mod(frequencies * start, 1.0))
    result[frequencies == 0] = result[frequencies == 0].real
    return result


# SAMPLED TRANSFORM
def sampled_spectrum(edges, start, stop, frequencies, window="hann", initial=-1.0,
                     samples=2**20):
    """The same quantity as spectrum(), from an FFT of the waveform sampled at samples points.

    Every frequency must fit a whole number of cycles in the window.
    """
    edges, start, stop, frequencies, coefficients, initial = _checked(
        edges, start, stop, frequencies, window, initial)
    if isinstance(samples, (bool, np.bool_)) or not isinstance(samples, numbers.Integral) \
            or samples < 2:
        raise ValueError(f"samples must be an integer of at least 2, got {samples!r}")
    samples = int(samples)
    length = stop - start

    cycles = frequencies * length
    bins = np.rint(cycles)
    if np.any(np.abs(cycles - bins) > COHERENCE):
        raise ValueError(f"frequencies must be whole numbers of cycles in the window, got {cycles}")
    if np.any(bins > samples // 2):
        raise ValueError(f"frequencies above {samples // 2} cycles need more than {samples} samples")

    # level and window at the sample points
    times = start + np.arange(samples) * (length / samples)
    flips = np.searchsorted(edges, times, side="right")
    levels = np.where(flips % 2, -initial, initial)
    phase = 2 * np.pi * np.arange(samples) / samples
    weights = sum((-1) ** order * coefficient * np.cos(order * phase)
                  for order, coefficient in enumerate(coefficients))

    transform = np.fft.rfft(levels * weights)[bins.astype(int)]
    result = transform * _scale(frequencies, coefficients) / samples
    result *= np.exp(-2j * np.pi * np.mod(frequencies * start, 1.0))
    result[frequencies == 0] = result[frequencies == 0].real
    return result


# LEVELS
def _magnitude(value, name):
    value = np.asarray(value)
    if value.dtype.kind not in "iufc":
        raise ValueError(f"{name} must be numeric, got {value!r}")
    magnitude = np.abs(value)
    if not np.all(np.isfinite(value)) or np.any(magnitude == 0):
        raise ValueError(f"{name} must be finite and nonzero, got {value!r}")
    return magnitude


def _decibels(ratio):
    level = 20 * np.log10(ratio)
    return float(level) if np.ndim(level) == 0 else level


def dbc(x, reference):
    return _decibels(_magnitude(x, "x") / _magnitude(reference, "reference"))


def dbfs(x):
    return _decibels(_magnitude(x, "x"))
