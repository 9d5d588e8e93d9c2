import numpy as np
from scipy import integrate

from .loop import LoopError


def simulate_ivp(loop, signal, stop, initial=-1.0, rtol=1e-11, atol=1e-14):
    """Edge times of the same loop by scipy's solve_ivp with event location.

    A second method against simulate(): a variable-step Runge-Kutta solver,
    restarted at every switching instant."""
    if loop.delay:
        raise LoopError("the solve_ivp model has no loop delay")
    scale = (loop.filter * loop.feedback).time_scale()
    fa, fb, fc, fd = loop.filter.state_space(scale)
    ba, bb, bc, bd = (loop.filter * loop.feedback).state_space(scale)
    n = fa.shape[0]
    matrix = np.block([[fa, np.zeros((n, ba.shape[0]))], [np.zeros((ba.shape[0], n)), ba]])

    def derivative(t, state, level):
        v = signal(t * scale)
        return matrix @ state + np.concatenate([fb[:, 0] * v, bb[:, 0] * level])

    def error(t, state, level):
        return fc[0] @ state[:n] + fd[0, 0] * signal(t * scale) - bc[0] @ state[n:] - bd[0, 0] * level

    edges = []
    t, state, level = 0.0, np.zeros(matrix.shape[0]), initial
    end = stop / scale
    while t < end:
        target = -level * loop.threshold
        crossing = lambda t, state, level=level, target=target: error(t, state, level) - target
        crossing.terminal = True
        crossing.direction = -level
        result = integrate.solve_ivp(derivative, (t, end), state, method="DOP853", events=crossing,
                                     args=(level,), rtol=rtol, atol=atol, max_step=0.05)
        if not result.success:
            raise LoopError(f"solve_ivp failed: {result.message}")
        if result.t_events[0].size == 0:
            break
        t = result.t_events[0][0]
        state = result.y_events[0][0]
        level = -level
        edges.append(t * scale)
    return np.array(edges)
