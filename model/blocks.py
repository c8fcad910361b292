"""One sample's block figures from benches/mc_blocks.sp's log, and the node's currents and C(V) built from them."""

import math
import re
from dataclasses import dataclass

import numpy as np

from model.channel import ModelError

UNARY_CODES = tuple(range(0, 256, 16))           # fixed leg, then one more unary leg each
LADDER_CODES = {3: 136, 2: 132, 1: 130, 0: 129}  # bit k on top of code 128
SWEEP_CODES = (0, 255)
SWEEP_V = (0.6, 1.0, 1.4)
FIGURES = ("vrst_v", "vdet_v", "vint_rst_v", "offset_mv")
OFFSET_SPAN_MV = 64.0  # the bisection's half-range
N_STROBES = 7
FIXED_NA = (30.0, 55.0)  # plausible fixed leg (42 units of 1 nA over corners and mismatch)
UNIT_NA = (0.5, 1.5)     # plausible unary leg


class BlockError(ModelError):
    """A block figure is missing, garbled or implausible."""


class FalseStateError(BlockError):
    """The figures are whole, but some sweep point settled on another state
    of the sink or the array than the working one (a skim of a few nA or uA,
    a leg far from its size)."""


def number(text, what):
    """A figure as a finite float; a missing or garbled one fails."""
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise BlockError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise BlockError(f"{what}: {text!r} is not finite")
    return x


def read_log(text):
    """The figures of one sample from the deck's log, checked for presence."""
    figs, strobes, legs, sweeps, cac = {}, [], {}, {}, {}
    for ln in text.splitlines():
        w = ln.split()
        if not w:
            continue
        key, n = w[0], len(w)
        if key == "fig" and n == 3:
            figs[w[1]] = number(w[2], w[1])
        elif key == "strobe" and n == 3:
            strobes.append((number(w[1], "strobe level"), number(w[2], "strobe CMP")))
        elif key == "leg" and n == 4:
            code, half = int(number(w[1], "leg code")), int(number(w[2], "leg half"))
            legs[(code, half)] = number(w[3], f"leg {code}")
        elif key == "sw" and n == 6:
            code, v = int(number(w[1], "sweep code")), round(number(w[2], "sweep V"), 6)
            sweeps[(code, v)] = tuple(number(x, f"sweep {code} at {v} V") for x in w[3:])
        elif key == "cac" and n == 3:
            cac[round(number(w[1], "cac V"), 6)] = number(w[2], "cac value")
        elif key in ("fig", "strobe", "leg", "sw", "cac"):
            raise BlockError(f"garbled line: {ln.strip()!r}")
    for name in FIGURES:
        if name not in figs:
            raise BlockError(f"figure {name} missing from the deck's log")
    if len(strobes) != N_STROBES:
        raise BlockError(f"{len(strobes)} bisection strobes in the log, not {N_STROBES}")
    need_legs = [(c, 0) for c in UNARY_CODES + tuple(LADDER_CODES.values())] + [(128, 1)]
    for k in need_legs:
        if k not in legs:
            raise BlockError(f"leg at code {k[0]} (half {k[1]}) missing")
    if len(cac) < 2:
        raise BlockError("fewer than two capacitance points in the log")
    for c in SWEEP_CODES:
        for v in SWEEP_V:
            if (c, round(v, 6)) not in sweeps:
                raise BlockError(f"sweep point code {c} at {v} V missing")
    return figs, strobes, legs, sweeps, cac


@dataclass
class Blocks:
    """One sample at one corner: the legs at INT = 1.0 V (A), the skim, detector
    and integrator currents over V(INT) (A), C(V) (F), V_rst, V_DET and the
    comparator's offset at INT (V)."""
    unary: np.ndarray      # (16,): I(16u) at 1.0 V, u = 0..15
    bits: np.ndarray       # (4,): dI_k at 1.0 V, k = 0..3
    half: float            # dI_half at 1.0 V
    v: np.ndarray          # the sweeps' V(INT)
    dsk0: np.ndarray       # dI_0(V): skim at code 0 minus its value at 1.0 V
    dsk255: np.ndarray     # dI_255(V)
    idet: np.ndarray
    iint: np.ndarray
    c_v: np.ndarray
    c_f: np.ndarray
    vrst: float
    vdet: float
    offset: float
    i255_sweep: float      # the skim at code 255, 1.0 V, measured directly

    def legs(self, code, half):
        """L(code, half): the skim at INT = 1.0 V from the legs."""
        code = int(code)
        if not 0 <= code <= 255:
            raise BlockError(f"code {code} outside 0..255")
        i = self.unary[code >> 4]
        for k in range(4):
            if code >> k & 1:
                i = i + self.bits[k]
        return i + (self.half if half else 0.0)

    def skim(self, code, half, v):
        """I_skim(code, half, V)."""
        f = (self.legs(code, 0) - self.legs(0, 0)) / (self.legs(255, 0) - self.legs(0, 0))
        d0 = np.interp(v, self.v, self.dsk0)
        d255 = np.interp(v, self.v, self.dsk255)
        return self.legs(code, half) + d0 + (d255 - d0) * f

    def i_net(self, code, half):
        """V -> net current into INT at this code."""
        return lambda v: (np.interp(v, self.v, self.idet)
                          - self.skim(code, half, v)
                          - np.interp(v, self.v, self.iint))

    def cap(self, v):
        """The node's capacitance at V, held at the ends of its points."""
        return float(np.interp(v, self.c_v, self.c_f))

    def leg_figures(self):
        """The array's legs at INT = 1.0 V (A): fixed, unary legs, ladder bits,
        half-LSB, I(255), the mean trim step and the range."""
        fixed = float(self.unary[0])
        unary = [float(self.unary[u + 1] - self.unary[u]) for u in range(15)]
        i255 = float(self.legs(255, 0))
        return {"fixed": fixed, "unary": unary, "bits": [float(b) for b in self.bits],
                "half": float(self.half), "i255": i255,
                "step": (i255 - fixed) / 255, "range": i255 - fixed}


def read_blocks(log_text):
    """Blocks of one sample from the deck's log."""
    figs, _strobes, legs, sweeps, cac = read_log(log_text)
    unary = np.array([legs[(c, 0)] for c in UNARY_CODES])
    base = legs[(128, 0)]
    bits = np.array([legs[(LADDER_CODES[k], 0)] - base for k in range(4)])
    half = legs[(128, 1)] - base
    v = np.array(SWEEP_V)
    sk = {c: np.array([sweeps[(c, round(x, 6))][0] for x in SWEEP_V]) for c in SWEEP_CODES}
    at1 = {c: float(np.interp(1.0, v, sk[c])) for c in SWEEP_CODES}
    idet = np.array([sweeps[(0, round(x, 6))][1] for x in SWEEP_V])
    iint = np.array([sweeps[(0, round(x, 6))][2] for x in SWEEP_V])
    offset_mv = figs["offset_mv"]
    if abs(offset_mv) >= OFFSET_SPAN_MV - 1.0:  # pinned at an end (last step 1 mV)
        raise BlockError(f"offset {offset_mv} mV at the edge of the bisection's +-{OFFSET_SPAN_MV} mV")
    if not FIXED_NA[0] <= unary[0] * 1e9 <= FIXED_NA[1]:
        raise FalseStateError(f"fixed leg {unary[0] * 1e9:.3f} nA: not a settled sink")
    steps = np.diff(unary) * 1e9
    if not np.all((steps >= UNIT_NA[0]) & (steps <= UNIT_NA[1])):
        raise FalseStateError(f"unary legs {np.round(steps, 3)} nA: not a settled array")
    for c in SWEEP_CODES:
        far = np.abs(sk[c][v >= 0.5] - at1[c]) * 1e9
        if np.any(far > 1.0):
            raise FalseStateError(f"the skim at code {c} moves by {far.max():.3g} nA over the window: "
                             "a false operating point")
    ideal = np.array([62.5e-12 * 2 ** k for k in range(4)] + [31.25e-12])
    got = np.append(bits, half)
    if not np.all((got > 0.5 * ideal) & (got < 1.5 * ideal)):
        raise FalseStateError(f"ladder legs and half-LSB {np.round(got * 1e12, 1)} pA: not a settled array")
    cv = np.array(sorted(cac))
    cf = np.array([cac[x] for x in cv])
    if not np.all(cf > 0):
        raise BlockError("a capacitance point is not positive")
    return Blocks(unary=unary, bits=bits, half=half, v=v,
                  dsk0=sk[0] - at1[0], dsk255=sk[255] - at1[255],
                  idet=idet, iint=iint, c_v=cv, c_f=cf,
                  vrst=figs["vrst_v"], vdet=figs["vdet_v"], offset=offset_mv * 1e-3,
                  i255_sweep=at1[255])
_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def simulation_errors(log_text):
    """ngspice's error lines in a log (an error voids the run)."""
    return [ln for ln in log_text.splitlines() if _ERROR_LINE.match(ln)]
