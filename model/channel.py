"""The channel's equations: the integrating node over one frame, the search, and the error after trim."""

import numpy as np
from scipy.integrate import solve_ivp

T_FRAME = 32 * 62.5e-6     # integration time: 32 cycles of the 16 kHz clock, 2.000 ms
V_TARGET = 1.0             # the bench's target on VTGT
N_BITS = 8


class ModelError(ValueError):
    """A figure the model needs is missing, garbled or out of its range."""


def v_end(i_net, c_of_v, v0, t_int=T_FRAME):
    """End voltage of C(V) dV/dt = i_net(V) over t_int from v0.

    i_net(V): net current into the node (A); c_of_v(V): its capacitance (F).
    """
    if not np.isfinite(v0):
        raise ModelError(f"start voltage {v0!r} is not a number")
    if not t_int > 0:
        raise ModelError(f"integration time {t_int!r} must be positive")

    def dvdt(_t, v):
        c = c_of_v(v[0])
        if not c > 0:
            raise ModelError(f"node capacitance {c!r} at {v[0]:.3f} V is not positive")
        return [i_net(v[0]) / c]

    sol = solve_ivp(dvdt, (0.0, t_int), [float(v0)], method="RK45",
                    rtol=1e-9, atol=1e-9, max_step=t_int / 50)
    if not sol.success:
        raise ModelError(f"integration failed: {sol.message}")
    return float(sol.y[0, -1])


def sar_search(cmp_of_code, n_bits=N_BITS):
    """The trim search of rtl/skim_ctrl.sv.

    cmp_of_code(code) -> bool: the comparator's decision at the end of a search
    frame run at that code (half-LSB leg off). Returns the kept code and the
    frames as (code, cmp) pairs, in order.
    """
    code = 1 << (n_bits - 1)
    frames = []
    for bit in range(n_bits - 1, -1, -1):
        trial_bit = 1 << bit
        cmp = bool(cmp_of_code(code))
        frames.append((code, cmp))
        decided = code if cmp else code & ~trial_bit
        code = decided | (trial_bit >> 1)  # the next trial bit (none after bit 0)
    return code, frames


def comparator(v_target, offset):
    """CMP = 1 when the node ends above the target plus the offset at INT."""
    return lambda v: v > v_target + offset


def trim_error(v_end_of, offset, v_target=V_TARGET, n_bits=N_BITS):
    """Search, then the run frame: (|V_end(final, half on) - V_target|, final
    code, run-frame V_end, frames).

    v_end_of(code, half) -> V_end of a frame at that code and half-LSB state.
    """
    decide = comparator(v_target, offset)
    final, frames = sar_search(lambda code: decide(v_end_of(code, 0)), n_bits)
    v_run = v_end_of(final, 1)
    return abs(v_run - v_target), final, v_run, frames


def worst(values):
    """Index and value of the largest entry (the worst error); the first of
    equal ones. Raises on an empty list or a value that is not a number."""
    vals = [float(v) for v in values]
    if not vals:
        raise ModelError("no values to pick a worst from")
    if not all(np.isfinite(vals)):
        raise ModelError("a value is not a number")
    i = int(np.argmax(vals))
    return i, vals[i]
