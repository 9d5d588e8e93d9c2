import math
import numbers
from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, optimize, signal


class LoopError(ValueError):
    pass


# LOOP FILTER
class Filter:
    """Rational transfer function in s, coefficients highest power first."""

    def __init__(self, numerator, denominator):
        self.numerator = _polynomial(numerator, "numerator")
        self.denominator = _polynomial(denominator, "denominator")
        if not np.any(self.denominator):
            raise LoopError("the denominator is zero")
        if not np.any(self.numerator):
            raise LoopError("the numerator is zero")

    @property
    def order(self):
        return len(self.denominator) - 1

    @property
    def proper(self):
        return len(self.numerator) <= len(self.denominator)

    def __mul__(self, other):
        return Filter(np.polymul(self.numerator, other.numerator),
                      np.polymul(self.denominator, other.denominator))

    def __call__(self, omega):
        """F(j omega), omega in rad/s."""
        s = 1j * np.asarray(omega, dtype=float)
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def poles(self):
        return np.roots(self.denominator)

    def zeros(self):
        return np.roots(self.numerator) if len(self.numerator) > 1 else np.array([])

    def time_scale(self):
        """A time that puts the state-space coefficients near unity."""
        corners = [abs(root) for root in np.concatenate([self.poles(), self.zeros()]) if abs(root) > 0]
        if corners:
            return 1.0 / math.exp(np.mean(np.log(corners)))
        # only poles at the origin, k / s^n, so use the unity-gain frequency
        gain = abs(self.numerator[-1] / self.denominator[0])
        return 1.0 / gain ** (1.0 / self.order)

    def state_space(self, scale):
        """(A, B, C, D) in time units of scale seconds."""
        if not self.proper:
            raise LoopError(f"the filter is improper: numerator degree {len(self.numerator) - 1} "
                            f"above denominator degree {self.order}")
        powers = lambda poly: poly * scale ** -np.arange(len(poly) - 1, -1, -1.0)
        a, b, c, d = signal.tf2ss(powers(self.numerator), powers(self.denominator))
        return a, b, c, d


def real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _polynomial(coefficients, name):
    values = np.atleast_1d(np.asarray(coefficients, dtype=object))
    if not all(real(value) for value in values.ravel()):
        raise LoopError(f"the {name} must be a list of numbers, not {coefficients!r}")
    poly = values.astype(float)
    if poly.ndim != 1 or poly.size == 0:
        raise LoopError(f"the {name} must be a 1-D list of coefficients")
    if not np.all(np.isfinite(poly)):
        raise LoopError(f"the {name} has a non-finite coefficient: {coefficients!r}")
    return np.trim_zeros(poly, "f") if np.any(poly) else poly[-1:]


def first_order(tau):
    """1 / (1 + s tau), the passive filter of the worked example."""
    return Filter([1.0], [tau, 1.0])


def integrator(tau, leak=0.0):
    """1 / (s tau + leak): ideal for leak = 0, Re{F} follows the sign of leak."""
    return Filter([1.0], [tau, leak])


def active(order, tau0, zeros):
    """prod(1 + s tau_j) / (s tau0)^order, the active family of the worked example."""
    numerator = np.array([1.0])
    for tau in zeros:
        numerator = np.polymul(numerator, [tau, 1.0])
    denominator = np.zeros(order + 1)
    denominator[0] = tau0 ** order
    return Filter(numerator, denominator)


def lowpass(omega, order):
    """(omega / (s + omega))^order."""
    return Filter([omega ** order], np.poly(np.full(order, -omega)))


# INPUT SIGNALS
@dataclass(frozen=True)
class Input:
    dc: float = 0.0
    tones: tuple = ()                  # (amplitude, frequency in Hz, phase in rad)
    limit: float = 1.0                 # full scale

    def __post_init__(self):
        if not isinstance(self.tones, (tuple, list)) or \
                any(not isinstance(tone, (tuple, list)) or len(tone) != 3 for tone in self.tones):
            raise LoopError(f"tones must be a list of (amplitude, frequency, phase), not {self.tones!r}")
        values = [self.dc, self.limit] + [value for tone in self.tones for value in tone]
        if any(not real(value) or not math.isfinite(value) for value in values):
            raise LoopError(f"the input must be finite numbers: dc={self.dc!r}, tones={self.tones!r}")
        for tone in self.tones:
            if tone[1] <= 0:
                raise LoopError(f"a tone frequency must be above zero, not {tone[1]!r}")
        if self.peak > self.limit:
            raise LoopError(f"the input peak {self.peak:g} is above full scale {self.limit:g}")

    @classmethod
    def sine(cls, amplitude, frequency, phase=0.0, dc=0.0):
        return cls(dc, ((amplitude, frequency, phase),))

    @property
    def peak(self):
        return abs(self.dc) + sum(abs(tone[0]) for tone in self.tones)

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        return self.dc + sum(a * np.sin(2 * np.pi * f * t + phase) for a, f, phase in self.tones)

    def generator(self, t):
        """State of the signal generator at time t: 1, then sin and cos of each tone."""
        state = [1.0]
        for _, frequency, phase in self.tones:
            angle = 2 * np.pi * frequency * t + phase
            state += [math.sin(angle), math.cos(angle)]
        return np.array(state)


# EVENT-EXACT SIMULATION
@dataclass
class Loop:
    """e = F (v - B p), with a Schmitt trigger on e and the decision applied after delay.

    p moves to +1 when e rises through +threshold and to -1 when it falls through
    -threshold. A threshold of zero is a plain comparator."""

    filter: Filter
    threshold: float
    feedback: Filter = field(default_factory=lambda: Filter([1.0], [1.0]))
    delay: float = 0.0

    def __post_init__(self):
        if not isinstance(self.filter, Filter) or not isinstance(self.feedback, Filter):
            raise LoopError("filter and feedback must be Filter objects")
        for name in ("threshold", "delay"):
            value = getattr(self, name)
            if not real(value) or not math.isfinite(value) or value < 0:
                raise LoopError(f"{name} must be a finite number of zero or more, not {value!r}")
        if not self.filter.proper:
            raise LoopError("the forward filter F is improper")
        if not (self.filter * self.feedback).proper:
            raise LoopError("the feedback path F B is improper")


@dataclass
class Run:
    loop: Loop
    signal: Input
    edges: np.ndarray                  # switching instants of p, s
    initial: float                     # level of p before the first edge
    system: "_System" = field(repr=False)
    states: list = field(repr=False)   # augmented state just after each edge

    def level(self, t):
        """p(t)."""
        count = np.searchsorted(self.edges, t, side="right")
        return self.initial * np.where(count % 2, -1.0, 1.0)

    def error(self, times):
        """e(t), exact, at each time in times."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        values = np.empty_like(times)
        for index, t in enumerate(times):
            count = np.searchsorted(self.edges, t, side="right")
            if count == 0:
                t0, state = 0.0, self.system.initial_state(self.initial, self.signal)
            else:
                t0, state = self.edges[count - 1], self.states[count - 1]
            values[index] = self.system.output(self.system.advance(state, t0, t - t0, self.signal))
        return values


class _System:
    """Loop filter, input generator and held p as one autonomous linear system."""

    def __init__(self, loop, signal, scale):
        self.scale = scale
        forward = loop.filter.state_space(scale)
        feedback = (loop.filter * loop.feedback).state_space(scale)
        generator_size = 1 + 2 * len(signal.tones)
        sizes = [forward[0].shape[0], feedback[0].shape[0], generator_size, 1]
        size = sum(sizes)
        self.forward_slice = slice(0, sizes[0])
        self.feedback_slice = slice(sizes[0], sizes[0] + sizes[1])
        self.generator_slice = slice(sizes[0] + sizes[1], size - 1)
        self.level_index = size - 1

        mix = np.zeros(generator_size)     # v = mix . generator
        mix[0] = signal.dc
        generator = np.zeros((generator_size, generator_size))
        for index, (amplitude, frequency, _) in enumerate(signal.tones):
            k = 1 + 2 * index
            mix[k] = amplitude
            omega = 2 * np.pi * frequency * scale
            generator[k, k + 1] = omega
            generator[k + 1, k] = -omega

        matrix = np.zeros((size, size))
        fa, fb, fc, fd = forward
        ba, bb, bc, bd = feedback
        matrix[self.forward_slice, self.forward_slice] = fa
        matrix[self.forward_slice, self.generator_slice] = np.outer(fb[:, 0], mix)
        matrix[self.feedback_slice, self.feedback_slice] = ba
        matrix[self.feedback_slice, self.level_index] = bb[:, 0]
        matrix[self.generator_slice, self.generator_slice] = generator
        self.matrix = matrix

        readout = np.zeros(size)
        readout[self.forward_slice] = fc[0]
        readout[self.generator_slice] = fd[0, 0] * mix
        readout[self.feedback_slice] = -bc[0]
        readout[self.level_index] = -bd[0, 0]
        self.readout = readout
        self.direct = bd[0, 0]           # step of e per unit step of p

    def initial_state(self, level, signal):
        state = np.zeros(self.matrix.shape[0])
        state[self.generator_slice] = signal.generator(0.0)
        state[self.level_index] = level
        return state

    def advance(self, state, t0, step, signal):
        state = linalg.expm(self.matrix * (step / self.scale)) @ state
        # the generator is reset to its exact value, so rounding never accumulates
        state[self.generator_slice] = signal.generator(t0 + step)
        return state

    def output(self, state):
        return float(self.readout @ state)


def simulate(loop, signal, stop, initial=-1.0, hold=0.0, max_interval=None, time_scale=None):
    """Edge times of p from t = 0 to stop, from a zero filter state and p = initial.

    The trigger is enabled at t = hold. A plain comparator from rest sits on its
    threshold at t = 0, so it needs a hold to leave it.

    Each switching instant is bracketed on a time grid that adapts to the last
    interval and then solved by Brent's method, with the state advanced by the
    matrix exponential of the augmented system. Raises LoopError if the loop stops
    switching for max_interval, or if the step of e at a switching instant
    crosses the other threshold."""
    if not isinstance(signal, Input):
        raise LoopError("the input must be an Input")
    if not isinstance(stop, (int, float)) or not math.isfinite(stop) or stop <= 0:
        raise LoopError(f"stop must be a finite time above zero, not {stop!r}")
    if initial not in (-1.0, 1.0):
        raise LoopError(f"initial must be +1 or -1, not {initial!r}")
    scale = time_scale or (loop.filter * loop.feedback).time_scale()
    system = _System(loop, signal, scale)
    max_interval = max_interval or 1000 * scale
    threshold = loop.threshold

    if system.direct != 0 and abs(system.direct) >= threshold:
        raise LoopError(f"the step of e at each switch, {2 * system.direct:.4g}, is not inside "
                        f"the hysteresis window {2 * threshold:.4g}")

    if not isinstance(hold, (int, float)) or not 0 <= hold < stop:
        raise LoopError(f"hold must lie in [0, stop), not {hold!r}")
    if threshold == 0 and hold == 0:
        raise LoopError("a plain comparator from rest sits on its threshold, so it needs a hold above zero")
    edges, states = [], []
    t, state, level = 0.0, system.initial_state(initial, signal), initial
    step = scale / 16
    if hold > 0:
        state, t = system.advance(state, 0.0, hold, signal), hold
        if -level * (system.output(state) + level * threshold) > 0:
            # e is already past the threshold that ends the initial level
            level = -level
            state[system.level_index] = level
            edges.append(t)
            states.append(state.copy())
    while True:
        # p = -1 waits for e to rise through +threshold, p = +1 for e to fall through -threshold
        target = -level * threshold
        side = -level                   # sign of (e - target) once crossed
        crossing = _next_crossing(system, signal, state, t, target, side, step, max_interval, stop)
        if crossing is None:
            break
        t_cross, interval = crossing
        t_switch = t_cross + loop.delay
        if t_switch > stop:
            break
        state = system.advance(state, t, t_switch - t, signal)
        level = -level
        state[system.level_index] = level
        t = t_switch
        edges.append(t)
        states.append(state.copy())
        step = max(interval / 16, scale * 1e-6)
        if not np.all(np.abs(state) < 1e12):
            raise LoopError(f"the loop state runs away by {t:.6g} s, so the loop is unstable")
        if threshold > 0 and -side * (system.output(state) + target) > 0:
            raise LoopError(f"e is past the next threshold just after the switch at {t:.6g} s")
    return Run(loop, signal, np.array(edges), initial, system, states)


# e is normalised to full scale, so a touch this close to a threshold is rounding, not a crossing
MARGIN = 1e-13


def _next_crossing(system, signal, state, t0, target, side, step, max_interval, stop):
    """First time after t0 at which side * (e - target) turns positive and then exceeds MARGIN."""
    distance = lambda t: side * (system.output(system.advance(state, t0, t - t0, signal)) - target)
    solve = lambda low, high: optimize.brentq(distance, low, high, xtol=1e-15 * system.scale, rtol=1e-15)
    previous_t, previous = t0, distance(t0)
    if previous >= 0:
        # a plain comparator sits on its threshold just after a switch, so step off it
        previous_t = t0 + step * 1e-6
        previous = distance(previous_t)
        if previous >= 0:
            raise LoopError(f"the trigger switches again at once after {t0:.6g} s: a plain "
                            "comparator needs a loop filter of relative degree two or more")
    below, before = previous_t, None
    while previous_t - t0 < max_interval:
        t = previous_t + step
        if t > stop + step:
            return None
        value = distance(t)
        if value > MARGIN:
            root = solve(below, t)
            return root, root - t0
        # a grazing approach can cross and return inside one step, so search between
        # three points whenever the distance turns back
        if before is not None and previous > before[1] and previous > value:
            peak = optimize.minimize_scalar(lambda x: -distance(x), bounds=(before[0], t),
                                            method="bounded", options={"xatol": 1e-9 * system.scale})
            if -peak.fun > MARGIN:
                root = solve(below, peak.x)
                return root, root - t0
        if value < 0:
            below = t
        before = (previous_t, previous)
        previous_t, previous = t, value
        step *= 1.25
    raise LoopError(f"the loop stopped switching: no crossing of {target:+g} within "
                    f"{max_interval:.3g} s after {t0:.6g} s")
