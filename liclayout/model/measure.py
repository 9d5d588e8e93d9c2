import math

import numpy as np

from .loop import real
from .spectrum import check_edges, spectrum


def _window(edges, start, stop):
    if not (real(start) and real(stop) and math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"the window must have stop > start, not {start!r} to {stop!r}")
    return check_edges(edges)


def rising_edges(edges, initial, start, stop):
    """Edges in [start, stop] after which p = +1."""
    edges = _window(edges, start, stop)
    if initial not in (-1.0, 1.0):
        raise ValueError(f"initial must be +1 or -1, not {initial!r}")
    after = initial * np.where(np.arange(edges.size) % 2, 1.0, -1.0)
    chosen = (edges >= start) & (edges <= stop) & (after > 0)
    return edges[chosen]


def carrier(edges, initial, start, stop):
    """Mean carrier in Hz: whole periods between the first and last rising edge in the window."""
    rising = rising_edges(edges, initial, start, stop)
    if rising.size < 3:
        raise ValueError(f"{rising.size} rising edges in the window, at least 3 are needed")
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty(edges, initial, start, stop):
    """Mean of p over the whole periods between the first and last rising edge, u = 2 alpha/T - 1."""
    rising = rising_edges(edges, initial, start, stop)
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising edges in the window, at least 2 are needed")
    first, last = rising[0], rising[-1]
    edges = check_edges(edges)
    inside = edges[(edges >= first) & (edges <= last)]
    # from a rising edge p alternates +1, -1, ... so sum the high spans
    spans = np.diff(inside)
    high = spans[0::2].sum()
    return 2 * high / (last - first) - 1


def tone(edges, initial, start, stop, frequency, amplitude, orders=(1, 3, 5), window="hann"):
    """Complex amplitude of each harmonic order of a tone at frequency, cosine reference at t = 0.

    The window must hold a whole number of periods of frequency."""
    if not all(real(value) and math.isfinite(value) for value in (start, stop, frequency)):
        raise ValueError(f"the window and tone must be finite numbers, not {start!r}, {stop!r}, {frequency!r}")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 2:
        raise ValueError(f"the window holds {cycles:.6g} periods of the tone, not a whole number of 2 or more")
    values = spectrum(edges, start, stop, [n * frequency for n in orders], window=window, initial=initial)
    return dict(zip(orders, values))


def signed_harmonic(phasors, n, filter, frequency):
    """d_n with the sign of eq. (20), for v = A sin(mu t).

    Eq. (16) puts F(n mu) U_n on sin(n mu t), so the signed level is the part of
    F(n mu) U_n along sin, over |F(n mu)| and the fundamental."""
    along_sin = (1j * filter(2 * np.pi * n * frequency) * phasors[n]).real
    return along_sin / (abs(filter(2 * np.pi * n * frequency)) * abs(phasors[1]))
