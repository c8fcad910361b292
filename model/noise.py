#!/usr/bin/env python3
"""Output noise of the channel at the end of a 2 ms integration, from the
.noise PSDs of the bench noise (benches/noise.sp; this is its post script).

A current noise at INT of one-sided PSD S_i(f) (A^2/Hz), integrated on the
node's capacitance C for T = 2 ms and read at the end, gives

    v^2 = (1 / C^2) * integral_{f_L}^{inf} S_i(f) T^2 sinc^2(pi f T) df,

sinc(x) = sin(x) / x, from f_L = 0.01 Hz (100 s of use: the flicker's
drift over longer times is what the trim search takes out). White noise
gives S T / (2 C^2), so shot noise 2 q I gives q I T / C^2; a 1/f PSD K/f
gives (K T^2 / C^2) (sin^2 a / (2 a^2) + sin 2a / (2a) - Ci(2a)),
a = pi f_L T. Between the sweep's points the PSD is interpolated log-log
(exact for power laws); above 20/T the squared sinc is replaced by its mean
over a period, 1 / (2 (pi f T)^2); below the sweep's first point (when it
starts above f_L) the PSD is continued as the power law of its first two
points with the window at T^2 (sinc ~ 1 there), and above its last point as
white (conservative: the PSDs fall there).

Parts, each from ngspice's per-generator spectra, grouped by the instance
path of the block in the deck (the first element of the generator's name:
xsink, xarr, xdi, rbol, ...) and by ngspice's noise type (BSIM4's 'id',
channel noise, which is 2qI shot noise in weak inversion, and 'thermal' of
a resistor; '1overf' flicker; the rest, gate-leakage shot and parasitic
resistances, as 'other'). No device name inside a drawn cell is used:
extraction renames them.

The skim path (xsink and xarr) is split into its output legs and its
reference side by how each generator reaches INT: the reference side (the
reference leg and top, the gate-line follower and its tail, the start-up)
reaches the skim only through the gate line VG, so its part at INT is
|G(f)|^2 times its part at VG, G = I_skim / V(VG) from the AC run with the
excitation on D; what is left of a generator's part at INT is its own
(output legs, the output top, the ladder). The bench writes the .noise
spectra at VG for this. The split holds while VG is one node, as in the
capacitance-only extraction; the skim's total does not depend on it.

Added to the .noise of INT:
- the bench reference's 2 q I_ref (a current source is noiseless in ngspice)
  through |H_ref(f)|, the simulated transfer from D to the skim;
- reset kT/C: the reset switch opens on the whole INT node at V_RST. While
  it is on, its channel's thermal noise settles to kT/C on the whole node
  (whatever its R_on), and that sample is held through the frame; nothing
  takes it out (the end level is compared with VTGT, not with a sample of
  the reset level: no correlated double sampling), so kT/C of the whole
  node, C as measured by the bench at the corner, counts once and in full;
- the reset level's own noise (the OTA, its divider and bias) as the switch
  samples it: the .noise of INT_R in circuit R with the reset on, every
  generator but the switch's (which is the kT/C above), integrated from f_L
  to the sweep's top (1 GHz) without a window: the sample is held.
The bolometer's Johnson noise is in the .noise of INT (Rbol, 4kT/R at the
corner's temperature, through the DI as the circuit carries it), as are the
DI and VTGT's 10 kohm.

Prints total_mv (the row's figure) and the split; every figure is an
estimate from .noise (small-signal PSDs at the operating point), as its
comment line says. Also printed, as a cross-check and not the row's figure:
total_2qi_mv, with the skim's output legs and reference leg at full 2qI
shot noise in place of the cards' channel noise (the kit's tnoimod = 1
gives those units ~0.88 of 2qI in weak inversion).
"""
import math
import os
import re
import sys

import numpy as np

Q = 1.602176634e-19
K_B = 1.380649e-23
T_INT = 32 * 62.5e-6         # 2.000 ms: 32 cycles of the 16 kHz clock
F_LOW = 0.01                 # Hz
N_GRID = 40000               # log grid points for the window integral
MEAN_ABOVE = 20.0            # x T: squared sinc replaced by its period mean above
SUM_TOL = 1e-3               # generators' sum against ngspice's total, relative

# numpy 2 renamed trapz to trapezoid.
_trapezoid = getattr(np, "trapezoid", None) or np.trapz

# ngspice's noise types: BSIM4's (after a '.') and a resistor's (after a '_')
MOS_TYPES = {"id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg",
             "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "corl"}
RES_TYPES = {"thermal", "1overf"}


class NoiseError(ValueError):
    """A PSD file or a figure the model needs is missing, garbled or implausible."""


# ---------------------------------------------------------------- reading

def read_raw(path):
    """An ASCII raw file of one real plot, as ngspice's `write` makes it.

    Returns (plotname, {name: array}); checks the header's counts, that every
    value parses and is finite.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise NoiseError(f"{path}: {err.strerror}") from err
    head = {}
    i = 0
    while i < len(lines) and lines[i] != "Variables:":
        key, sep, val = lines[i].partition(":")
        if not sep:
            raise NoiseError(f"{path}: line {i + 1} is not a header line: {lines[i]!r}")
        head[key.strip()] = val.strip()
        i += 1
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except (KeyError, ValueError) as err:
        raise NoiseError(f"{path}: no variable or point count in the header") from err
    if head.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {head.get('Flags')!r}, not a real plot")
    if nvar < 2 or npts < 2:
        raise NoiseError(f"{path}: {nvar} variables, {npts} points: too few")
    names = []
    for k in range(nvar):
        try:
            parts = lines[i + 1 + k].split()
            idx, name = int(parts[0]), parts[1]
        except (IndexError, ValueError) as err:
            raise NoiseError(f"{path}: variable {k} unreadable") from err
        if idx != k:
            raise NoiseError(f"{path}: variable {k} numbered {idx}")
        names.append(name)
    i += 1 + nvar
    if i >= len(lines) or lines[i] != "Values:":
        raise NoiseError(f"{path}: no 'Values:' after the variables")
    tokens = " ".join(lines[i + 1:]).split()
    if len(tokens) != npts * (nvar + 1):
        raise NoiseError(f"{path}: {len(tokens)} values, expected {npts} x "
                         f"({nvar} + index): truncated or garbled")
    try:
        data = np.array(tokens, dtype=float).reshape(npts, nvar + 1)
    except ValueError as err:
        raise NoiseError(f"{path}: a value does not parse: {err}") from err
    if not np.array_equal(data[:, 0], np.arange(npts)):
        raise NoiseError(f"{path}: point indices out of order")
    data = data[:, 1:]
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: non-finite values")
    if len(set(names)) != len(names):
        raise NoiseError(f"{path}: a variable is named twice")
    return head.get("Plotname", ""), {n: data[:, k] for k, n in enumerate(names)}


def split_name(name):
    """(instance, generator, type) of a typed .noise entry, or None for a
    device's own total. Raises on a name of no known form.

    onoise.m.xarr.x0.msky130_fd_pr__nfet_01v8.1overf -> (xarr, ..., 1overf)
    onoise_r.xdrv.rb0_thermal                        -> (xdrv, ..., thermal)
    onoise_rbol_thermal                              -> (rbol, rbol, thermal)
    """
    if name.startswith("onoise."):
        path = name[len("onoise."):].split(".")
        if len(path) < 3:
            raise NoiseError(f"noise entry {name!r} of no known form")
        if path[-1] in MOS_TYPES:
            return path[1], ".".join(path[:-1]), path[-1]
        return None
    if name.startswith("onoise_"):
        rest = name[len("onoise_"):]
        m = re.fullmatch(r"(.*)_(thermal|1overf)", rest)
        if m is None:
            return None
        gen, typ = m.group(1), m.group(2)
        if "." in gen:          # r.<instance>.<path>
            parts = gen.split(".")
            return parts[1], gen, typ
        return gen, gen, typ
    raise NoiseError(f"noise entry {name!r} of no known form")


def read_spectra(path):
    """Frequencies, ngspice's total output PSD and each typed generator's
    (instance, generator, type) -> PSD, all in V^2/Hz (squared from
    ngspice's V/sqrt(Hz)). The generators must add up to the total."""
    plot, vecs = read_raw(path)
    if plot != "Noise Spectral Density Curves":
        raise NoiseError(f"{path}: plot {plot!r}, not .noise spectra")
    for need in ("frequency", "onoise_spectrum"):
        if need not in vecs:
            raise NoiseError(f"{path}: no vector {need}")
    f = vecs["frequency"]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{path}: frequencies not positive and rising")
    total = vecs["onoise_spectrum"] ** 2
    parts = {}
    for name, v in vecs.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        key = split_name(name)
        if key is not None:
            if np.any(v < 0):
                raise NoiseError(f"{path}: {name} is negative")
            parts[key] = v ** 2
    if not parts:
        raise NoiseError(f"{path}: no generator's spectrum (pts_per_summary missing?)")
    s = np.sum(list(parts.values()), axis=0)
    bad = np.abs(s - total) > SUM_TOL * np.maximum(total, 1e-300)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise NoiseError(f"{path}: the generators add up to {s[k]:.4g} V^2/Hz at "
                         f"{f[k]:.3g} Hz, ngspice's total is {total[k]:.4g}")
    return f, total, parts


def _fields(path):
    """(line number, fields) of each non-empty line; a file that can't be read fails."""
    try:
        with open(path) as fh:
            lines = fh.readlines()
    except OSError as err:
        raise NoiseError(f"{path}: {err.strerror}") from err
    for n, line in enumerate(lines, 1):
        parts = line.split()
        if parts:
            yield n, parts


def read_columns(path, ncol):
    """wrdata's columns: (f, y1, f, y2, ...); returns f and the y's."""
    rows = []
    for n, parts in _fields(path):
        if len(parts) != 2 * ncol:
            raise NoiseError(f"{path}: line {n} has {len(parts)} columns, not {2 * ncol}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as err:
            raise NoiseError(f"{path}: line {n}: {err}") from err
    if len(rows) < 10:
        raise NoiseError(f"{path}: {len(rows)} points, too few")
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        raise NoiseError(f"{path}: non-finite values")
    f = d[:, 0]
    for k in range(1, ncol):
        if not np.allclose(d[:, 2 * k], f, rtol=1e-9):
            raise NoiseError(f"{path}: columns on different frequencies")
    return f, [d[:, 2 * k + 1] for k in range(ncol)]


def read_op(path):
    """key value lines of the deck's operating point and node capacitance."""
    vals = {}
    for n, parts in _fields(path):
        if len(parts) != 2:
            raise NoiseError(f"{path}: line {n} is not 'key value': {' '.join(parts)!r}")
        try:
            vals[parts[0]] = float(parts[1])
        except ValueError as err:
            raise NoiseError(f"{path}: line {n}: {err}") from err
    for key in ("cint", "code", "i_skim", "i_det", "iref", "vrst"):
        if key not in vals or not math.isfinite(vals[key]):
            raise NoiseError(f"{path}: no {key}")
    return vals


# ---------------------------------------------------------------- integrals

def window(f, t=T_INT):
    """T^2 sinc^2(pi f T), its period mean 1 / (2 (pi f)^2) above MEAN_ABOVE / T."""
    exact = t * t * np.sinc(f * t) ** 2   # numpy's sinc(x) = sin(pi x) / (pi x)
    mean = 1.0 / (2.0 * (math.pi * np.maximum(f, 1e-30)) ** 2)
    return np.where(f < MEAN_ABOVE / t, exact, mean)


def _loglog(grid, f, s):
    ls = np.log(np.maximum(s, 1e-300))
    return np.exp(np.interp(np.log(grid), np.log(f), ls))


def window_integral(f, s, f_low=F_LOW, t=T_INT):
    """integral_{f_low}^{inf} s(f) T^2 sinc^2(pi f T) df (A^2 s^2 for s in A^2/Hz)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or f.size < 2:
        raise NoiseError("a PSD needs two or more points on its own frequencies")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise NoiseError("a PSD is negative or not finite")
    if not np.any(s > 0):
        return 0.0
    total = 0.0
    lo = max(f_low, f[0])
    if f[0] > f_low:
        # below the sweep: the power law of the first two points, sinc ~ 1
        if f[0] > 0.1 / t:
            raise NoiseError(f"the sweep starts at {f[0]:g} Hz, above 0.1/T: "
                             "no tail can stand for the window there")
        if s[0] > 0 and s[1] > 0:
            a = -math.log(s[1] / s[0]) / math.log(f[1] / f[0])
            a = min(max(a, 0.0), 2.0)
        else:
            a = 0.0
        if abs(a - 1.0) < 1e-9:
            tail = s[0] * f[0] * math.log(f[0] / f_low)
        else:
            tail = s[0] * f[0] ** a * (f[0] ** (1 - a) - f_low ** (1 - a)) / (1 - a)
        total += tail * t * t
    grid = np.logspace(math.log10(lo), math.log10(f[-1]), N_GRID)
    total += float(_trapezoid(_loglog(grid, f, s) * window(grid, t), grid))
    # above the sweep: white at its last value, window at its mean
    total += s[-1] / (2.0 * math.pi ** 2 * f[-1])
    return total


def v_window(f, s, c, f_low=F_LOW, t=T_INT):
    """v rms at INT (V) for a current PSD s (A^2/Hz) through the window on c (F)."""
    return math.sqrt(window_integral(f, s, f_low, t)) / c


def v_held(f, s, f_low=F_LOW):
    """v rms (V) of a sampled, held voltage of PSD s (V^2/Hz): the plain
    integral from f_low, with a 1/f^2 tail above the sweep (it must be
    falling there: the reset switch's RC is inside the sweep)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if not np.any(s > 0):
        return 0.0
    if f[0] > f_low:
        raise NoiseError(f"the reset sweep starts at {f[0]:g} Hz, above f_L")
    if s[-1] > 0 and s[-2] > 0:
        slope = math.log(s[-1] / s[-2]) / math.log(f[-1] / f[-2])
        if slope > -1.5:
            raise NoiseError(f"the reset level's PSD still falls as f^{slope:.2f} "
                             f"at {f[-1]:g} Hz: the sweep is too short")
    grid = np.logspace(math.log10(f_low), math.log10(f[-1]), N_GRID)
    v2 = float(_trapezoid(_loglog(grid, f, s), grid)) + s[-1] * f[-1]
    return math.sqrt(v2)


# ---------------------------------------------------------------- the split

SKIM = ("xsink", "xarr")


def kind(typ):
    if typ in ("id", "thermal"):
        return "shot"
    if typ == "1overf":
        return "flicker"
    return "other"


def split_skim(parts_int, parts_vg, g2):
    """Each skim generator's PSD at INT split into (reference side, own):
    its part through the gate line, |G|^2 times its part at VG, and the rest.
    Returns {(side, kind): PSD}."""
    out = {}
    for key, s in parts_int.items():
        inst, _gen, typ = key
        if inst not in SKIM:
            continue
        if key not in parts_vg:
            raise NoiseError(f"generator {key[1]} ({typ}) is in the INT spectra, not at VG")
        via = np.minimum(s, g2 * parts_vg[key])
        for side, psd in (("refside", via), ("out", s - via)):
            k = (side, kind(typ))
            out[k] = out.get(k, 0.0) + psd
    return out


def group(parts, inst_set=None, exclude=()):
    """Sum of generators' PSDs by kind, for instances in inst_set (all if None)."""
    out = {}
    for (inst, _gen, typ), s in parts.items():
        if inst in exclude or (inst_set is not None and inst not in inst_set):
            continue
        k = kind(typ)
        out[k] = out.get(k, 0.0) + s
    return out


def psd(groups, f):
    """The sum of a group's PSDs by kind, zero where the group is empty."""
    out = np.zeros_like(f)
    for s in groups.values():
        out = out + s
    return out


def estimate(run):
    """All figures (V) of one run folder, and the op values."""
    op = read_op(os.path.join(run, "noise_op.txt"))
    c = op["cint"]
    # A reading outside 0.1-100 pF is a garbled file, not a design: any C in
    # between is computed as it is, so a wrongly sized C_int shows in total_mv.
    if not 1e-13 < c < 1e-10:
        raise NoiseError(f"INT node capacitance {c:g} F is not plausible")
    try:
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as err:
        raise NoiseError("SIGNOFF_TEMP is not set to a number") from err

    f, tot_int, p_int = read_spectra(os.path.join(run, "noise_int.raw"))
    fv, _tot_vg, p_vg = read_spectra(os.path.join(run, "noise_vg.raw"))
    fr, _tot_r, p_rst = read_spectra(os.path.join(run, "noise_rst.raw"))
    fa, (h_ref, g_vg) = read_columns(os.path.join(run, "noise_ac.txt"), 2)
    for name, ff in (("noise_vg.raw", fv), ("noise_ac.txt", fa)):
        if ff.shape != f.shape or not np.allclose(ff, f, rtol=1e-6):
            raise NoiseError(f"{name}: not on the frequencies of noise_int.raw")

    fig = {}
    # the skim path, split by side and kind
    sk = split_skim(p_int, p_vg, g_vg ** 2)
    for side in ("out", "refside"):
        for k in ("shot", "flicker", "other"):
            fig[f"{side}_{k}"] = v_window(f, sk.get((side, k), np.zeros_like(f)), c)
    fig["skim"] = v_window(f, psd(group(p_int, SKIM), f), c)
    # the bench reference: its 2qI through H_ref, and its 1 Gohm
    fig["iref_2qi"] = v_window(f, 2 * Q * op["iref"] * h_ref ** 2, c)
    fig["iref_r"] = v_window(f, psd(group(p_int, {"rref"}), f), c)
    # the input
    di = group(p_int, {"xdi"})
    for k in ("shot", "flicker", "other"):
        fig[f"di_{k}"] = v_window(f, di.get(k, np.zeros_like(f)), c)
    fig["bolometer"] = v_window(f, psd(group(p_int, {"rbol"}), f), c)
    fig["vtgt"] = v_window(f, psd(group(p_int, {"rtgt"}), f), c)
    named = set(SKIM) | {"rref", "xdi", "rbol", "rtgt"}
    fig["rest"] = v_window(f, psd(group(p_int, exclude=named), f), c)
    # all of INT's .noise at once, and the reference's 2qI
    fig["int_noise"] = v_window(f, tot_int, c)
    # the reset: kT/C of the whole node, and the reset level's own noise
    fig["ktc"] = math.sqrt(K_B * temp_k / c)
    fig["vrst"] = v_held(fr, psd(group(p_rst, exclude={"xintr"}), fr))
    fig["ktc_switch_sim"] = v_held(fr, psd(group(p_rst, {"xintr"}), fr))
    fig["skim_path"] = math.sqrt(fig["skim"] ** 2 + fig["iref_2qi"] ** 2 + fig["iref_r"] ** 2)
    fig["total"] = math.sqrt(fig["int_noise"] ** 2 + fig["iref_2qi"] ** 2
                             + fig["ktc"] ** 2 + fig["vrst"] ** 2)
    # cross-check, not the row's figure: the kit's cards (tnoimod = 1) give
    # the units' channel noise a little under 2qI in weak inversion; with
    # full 2qI for the skim's output legs and for the reference leg
    # (mirrored by |H_ref| at the sweep's first point) the total would be
    fig["out_shot_2qi"] = math.sqrt(Q * op["i_skim"] * T_INT) / c
    fig["refside_shot_2qi"] = math.sqrt(Q * op["iref"] * T_INT) * h_ref[0] / c
    fig["total_2qi"] = math.sqrt(max(0.0, fig["total"] ** 2 - fig["out_shot"] ** 2
                                     - fig["refside_shot"] ** 2)
                                 + fig["out_shot_2qi"] ** 2 + fig["refside_shot_2qi"] ** 2)
    return fig, op, c


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    fig, _op, c = estimate(run)
    print("* noise.total_mv is an estimate from .noise: small-signal PSDs at the "
          "operating point of the trimmed code, integrated through the 2 ms window "
          "from 0.01 Hz, plus the reference's 2qI, reset kT/C and the reset level")
    print(f"cint_used_pf = {c * 1e12:.4f}")
    order = ["total", "out_shot", "out_flicker", "out_other", "refside_shot",
             "refside_flicker", "refside_other", "iref_2qi", "iref_r", "skim_path",
             "di_shot", "di_flicker", "di_other", "bolometer", "vtgt", "rest",
             "ktc", "vrst", "ktc_switch_sim", "out_shot_2qi", "refside_shot_2qi",
             "total_2qi"]
    for k in order:
        print(f"{k}_mv = {fig[k] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as err:
        print(f"noise: {err}", file=sys.stderr)
        sys.exit(1)
