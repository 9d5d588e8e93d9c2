import math

import numpy as np
from scipy import optimize

from .loop import Filter, lowpass, real


def _positive(value, name):
    if not real(value) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite number above zero, not {value!r}")
    return float(value)


# WORKED EXAMPLES OF SECTION 5
def zeroth_order(omega_fil=20e6 * math.pi):
    """F = 1 and B = (omega_fil / (s + omega_fil))^3."""
    return Filter([1.0], [1.0]), lowpass(omega_fil, 3)


def first_order(omega_fil=20e6 * math.sqrt(3) * math.pi, k1=10e6 * math.sqrt(3) * math.pi):
    """F = k1 / s and B = (omega_fil / (s + omega_fil))^2."""
    return Filter([k1], [1.0, 0.0]), lowpass(omega_fil, 2)


# LIMIT CYCLE, EQS. (27) AND (28)
def limit_cycle_frequency(forward, feedback, low=1.0, high=1e13):
    """The lowest omega at which F B crosses the negative real axis, rad/s."""
    loop = lambda omega: forward(omega) * feedback(omega)
    grid = np.geomspace(low, high, 4000)
    values = loop(grid)
    crossings = np.nonzero((np.sign(values.imag[:-1]) != np.sign(values.imag[1:]))
                           & (values.real[:-1] < 0))[0]
    if crossings.size == 0:
        raise ValueError("F B never reaches -180 degrees, so the loop has no limit cycle")
    index = crossings[0]
    return optimize.brentq(lambda omega: loop(omega).imag, grid[index], grid[index + 1],
                           xtol=1e-12, rtol=1e-15)


def gain_limit_cycle(forward, feedback, omega):
    """Comparator gain in the limit cycle, eq. (27)."""
    return 1.0 / abs(forward(omega) * feedback(omega))


def amplitude_printed(forward, feedback, omega, vdd=1.0):
    """A_LC as eq. (28) is printed, 2 VDD |F B| / pi."""
    return 2 * vdd * abs(forward(omega) * feedback(omega)) / math.pi


def amplitude_describing(forward, feedback, omega, vdd=1.0):
    """A_LC from eqs. (25) and (27), 4 VDD |F B| / pi, the value the worked examples use."""
    return 4 * vdd * abs(forward(omega) * feedback(omega)) / math.pi


# COMPARATOR MODEL, EQS. (19) AND (29)
def third_from_input(a_in, a_osc, vdd=1.0, a_3in=0.0, terms=None):
    """A_3w_in of eq. (19). terms=None sums the series, terms=2 keeps 1 + 9/16 (A_in/A_osc)^2."""
    _positive(a_osc, "A_osc")
    if not 0 <= a_in or not 0 <= a_3in or a_in + a_3in >= a_osc:
        raise ValueError("eq. (19) needs A_3in >= 0 and A_osc > A_in + A_3in")
    x, y = (a_3in / a_osc) ** 2, (a_in / a_osc) ** 2
    prefactor = vdd / (12 * math.pi) * (a_in / a_osc) ** 3
    if terms == 2:
        return prefactor * (1 + 9 / 16 * y)
    if terms is not None:
        raise ValueError(f"terms must be None or 2, not {terms!r}")

    # the Pochhammer products overflow long before the sum converges near A_in + A_3in = A_osc,
    # so every term is built from its neighbour by the ratio of consecutive terms
    # along s the ratio tends to y, from below in the first row and from above in the others,
    # so the larger of the two bounds every ratio still to come
    total, first, previous = 0.0, 1.0, math.inf
    for r in range(_SERIES_LIMIT):
        term, row = first, 0.0
        for s in range(_SERIES_LIMIT):
            row += term
            ratio = (1.5 + r + s) ** 2 / ((4 + s) * (s + 1)) * y
            bound = max(ratio, y)
            if bound < 1 and term * bound / (1 - bound) < 1e-17 * (total + row):
                break
            term *= ratio
        else:
            raise ValueError("the eq. (19) series has not converged")
        total += row
        if row < 1e-17 * total and row < previous:
            break
        previous = row
        first *= (1.5 + r) ** 2 / ((1 + r) * (r + 1)) * x
    else:
        raise ValueError("the eq. (19) series has not converged")
    return prefactor * total


_SERIES_LIMIT = 1_000_000


def gain_signal(forward, feedback, omega_osc):
    """Comparator gain at omega_in and 3 omega_in, eq. (29)."""
    return 1.0 / (2 * abs(forward(omega_osc) * feedback(omega_osc)))


# CLOSED LOOP, EQS. (30) TO (34)
def loop_gain(forward, feedback, omega_in, omega_osc):
    """Eq. (30)."""
    return abs(forward(omega_in) * feedback(omega_in) * gain_signal(forward, feedback, omega_osc))


def output_amplitude(forward, feedback, omega_in, omega_osc, a_in_s):
    """A_out,s of eq. (31)."""
    _positive(a_in_s, "A_in,s")
    osc = 2 * abs(forward(omega_osc) * feedback(omega_osc))
    return abs(forward(omega_in) / (osc + forward(omega_in) * feedback(omega_in))) * a_in_s


def comparator_amplitude(forward, feedback, omega_in, omega_osc, a_in_s):
    """A_in of eq. (32)."""
    _positive(a_in_s, "A_in,s")
    osc_loop = forward(omega_osc) * feedback(omega_osc)
    return abs(2 * osc_loop * forward(omega_in)
               / (2 * abs(osc_loop) + forward(omega_in) * feedback(omega_in))) * a_in_s


def hd3(forward, feedback, omega_in, omega_osc, a_in_s, vdd=1.0):
    """HD3 of eq. (34), as an amplitude ratio."""
    _positive(a_in_s, "A_in,s")
    osc_loop = forward(omega_osc) * feedback(omega_osc)
    third_loop = forward(3 * omega_in) * feedback(3 * omega_in)
    ratio = abs(forward(omega_in) / (2 * abs(osc_loop) + forward(omega_in) * feedback(omega_in))) \
        * math.pi * a_in_s / vdd
    a_out = output_amplitude(forward, feedback, omega_in, omega_osc, a_in_s)
    return (vdd / (12 * math.pi * a_out) * abs(osc_loop / (2 * abs(osc_loop) + third_loop))
            * ratio ** 3 * (1 + 9 / 16 * ratio ** 2))


def hd3_from_parts(forward, feedback, omega_in, omega_osc, a_in_s, vdd=1.0):
    """Eq. (34) rebuilt from eqs. (19), (29), (32) and (33), as a check on the printed form."""
    a_osc = amplitude_describing(forward, feedback, omega_osc, vdd)
    a_in = comparator_amplitude(forward, feedback, omega_in, omega_osc, a_in_s)
    gain = gain_signal(forward, feedback, omega_osc)
    third_loop = forward(3 * omega_in) * feedback(3 * omega_in)
    a_3in = abs(third_loop / (1 + third_loop * gain)) * third_from_input(a_in, a_osc, vdd, terms=2)
    a_out = output_amplitude(forward, feedback, omega_in, omega_osc, a_in_s)
    return abs(1 / third_loop) * a_3in / a_out
