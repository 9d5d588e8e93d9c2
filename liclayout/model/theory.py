import math

import numpy as np
from scipy import integrate, optimize

from .loop import real
from .spectrum import dbfs as db


def _amplitude(value):
    if not real(value) or not math.isfinite(value) or not 0 < value <= 1:
        raise ValueError(f"the amplitude A must be in (0, 1], not {value!r}")
    return float(value)


def _level(value, name="u"):
    if not real(value) or not math.isfinite(value) or abs(value) >= 1:
        raise ValueError(f"{name} must lie strictly between -1 and 1, not {value!r}")
    return float(value)


def _positive(value, name):
    if not real(value) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite number above zero, not {value!r}")
    return float(value)


# CARRIER, EQS. (10), (15) AND (24)
def omega_c(tau_i, vth):
    """Zero-input carrier, eq. (10), rad/s."""
    return math.pi / (2 * _positive(tau_i, "tau_i") * _positive(vth, "Vth"))


def omega_1(u, tau_i, vth):
    """Carrier at output level u, eq. (10); with u = v it is eq. (15)."""
    return omega_c(tau_i, vth) * (1 - _level(u) ** 2)


def omega_mean(amplitude, tau_i, vth):
    """Mean carrier for a sine of amplitude A, eq. (24)."""
    return omega_c(tau_i, vth) * (1 - 0.5 * _amplitude(amplitude) ** 2)


def tau_i(filter, omega):
    """tau_i of eq. (9), read from Im{F} at omega."""
    return 1.0 / abs(omega * filter(omega).imag)


# DC TRANSFER, EQS. (13), (14), (27) AND (28)
def dc_accurate(v, dc_gain, re_f_c):
    """u from eq. (13) for a DC input v, the root nearest to v."""
    _level(v, "v")
    if dc_gain == 0 or not math.isfinite(dc_gain):
        raise ValueError(f"eq. (13) needs a finite, non-zero F(0), not {dc_gain!r}")
    k = math.pi ** 2 / 6 * re_f_c / dc_gain
    return _root_near(lambda u: u - k * u / (1 - u * u) - v, v)


def dc_approximate(v, dc_gain, re_f_c):
    """u from eq. (14) for a DC input v."""
    _level(v, "v")
    if dc_gain == 0 or not math.isfinite(dc_gain):
        raise ValueError(f"eq. (14) needs a finite, non-zero F(0), not {dc_gain!r}")
    return v + math.pi ** 2 / 6 * re_f_c / dc_gain * v / (1 - v * v)


def eq27_input(u, vth):
    """v for a given u, eq. (27): the first-order example with F(0) = 1."""
    _level(u)
    _positive(vth, "Vth")
    return u - 2 * vth ** 2 / 3 * u / (1 - u * u)


def eq27_output(v, vth):
    """u for a given v by eq. (27), the root nearest to v; None where it has none."""
    _level(v, "v")
    try:
        return _root_near(lambda u: eq27_input(u, vth) - v, v)
    except ValueError:
        return None


def eq28_output(v, vth):
    """u for a given v, eq. (28)."""
    _level(v, "v")
    _positive(vth, "Vth")
    return v + 2 * vth ** 2 / 3 * v / (1 - v * v)


def _root_near(function, v):
    # walk from v outwards towards the rail on the side of v, where the root lies
    direction = 1.0 if v >= 0 else -1.0
    if function(v) == 0:
        return v
    grid = v + direction * np.linspace(0, 1 - abs(v), 4001)[1:-1]
    values = np.array([function(u) for u in grid])
    start = np.sign(function(v))
    changed = np.nonzero(np.sign(values) != start)[0]
    if changed.size == 0:
        raise ValueError(f"no root between v = {v:g} and the rail")
    index = changed[0]
    low = v if index == 0 else grid[index - 1]
    return optimize.brentq(function, low, grid[index], xtol=1e-15, rtol=1e-15)


# HARMONICS, EQS. (17), (20) TO (23)
# Eqs. (21) and (22) subtract two terms of order 1/A^3 and 1/A^5 whose difference is of
# order A^3 and A^5, so they are evaluated in the equal form 2 A^n / (c (1 + c)^n), c = sqrt(1 - A^2).
def k3(amplitude):
    """K3(A), eq. (21)."""
    a = _amplitude(amplitude)
    if a == 1:
        raise ValueError("K3 diverges at A = 1")
    c = math.sqrt(1 - a * a)
    return -2 * a ** 3 / (c * (1 + c) ** 3)


def k5(amplitude):
    """K5(A), eq. (22)."""
    a = _amplitude(amplitude)
    if a == 1:
        raise ValueError("K5 diverges at A = 1")
    c = math.sqrt(1 - a * a)
    return 2 * a ** 5 / (c * (1 + c) ** 5)


def k_integral(n, amplitude):
    """K_n(A) by quadrature of eq. (17), over one period with mu t = x."""
    a = _amplitude(amplitude)
    integrand = lambda x: a * math.sin(x) * math.sin(n * x) / (1 - (a * math.sin(x)) ** 2)
    value, _ = integrate.quad(integrand, -math.pi, math.pi, limit=200, epsabs=1e-13, epsrel=1e-12)
    return value / math.pi


def harmonic(n, amplitude, re_f_c, f_n_mu):
    """Signed d_n of eq. (20): (pi^2/6) K_n(A)/A Re{F(omega_c)} / |F(n mu)|."""
    k = {3: k3, 5: k5}[n](amplitude) if n in (3, 5) else k_integral(n, amplitude)
    return math.pi ** 2 / 6 * k / amplitude * re_f_c / abs(f_n_mu)


def d3(amplitude, filter, omega_c_, mu):
    """Signed d3 of eq. (23) for loop filter F, zero-input carrier omega_c and tone mu (rad/s)."""
    return harmonic(3, amplitude, filter(omega_c_).real, filter(3 * mu))


def d5(amplitude, filter, omega_c_, mu):
    return harmonic(5, amplitude, filter(omega_c_).real, filter(5 * mu))


# ROZA'S ESTIMATE, EQS. (25) AND (26)
def d3_roza(amplitude, filter, omega_mean_, mu):
    """Eq. (25) as printed, the coefficient of v^3 in u = v + d3 v^3."""
    a = _amplitude(amplitude)
    return math.pi ** 2 * a * a / 6 * filter(omega_mean_).real / abs(filter(mu))


def d3_roza_corrected(amplitude, filter, omega_mean_, mu):
    """Eq. (25) read as a harmonic: sin^3 x = (3 sin x - sin 3x)/4 by eq. (26)."""
    return d3_roza(amplitude, filter, omega_mean_, mu) / 4


def roza_correction_db():
    """How far the 3rd harmonic of sin^3 lies below its cubic coefficient, eq. (26), in dB."""
    third, _ = integrate.quad(lambda x: math.sin(x) ** 3 * math.sin(3 * x), -math.pi, math.pi,
                              epsabs=1e-14, epsrel=1e-13)
    return -20 * math.log10(abs(third / math.pi))
