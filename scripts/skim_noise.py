#!/usr/bin/env python3
"""Integrate the skim path's noise through the 2 ms window (post script of
the bench skim_noise; review F8).

Charge read at the end of an integration of T: a current noise of one-sided
PSD S_i(f) gives at INT

    v^2 = (1 / C^2) * integral_{f_L}^{inf} S_i(f) T^2 sinc^2(pi f T) df,

sinc(x) = sin(x) / x, from f_L = 0.01 Hz. Above 5/T the squared sinc is
replaced by its mean over a period, 1 / (2 (pi f T)^2). White noise gives
S T / (2 C^2): for shot noise 2qI that is q I T / C^2.

The bench's reference source is noiseless in ngspice, so its shot noise
2 q I_ref reaches the skim through |H_ref(f)|, the simulated transfer from
the current into D to the skim.

Prints skim_mv (every device of the sink and array), ref_mv (the
reference's 2qI), skim_path_mv (the two together), and, from their
formulas, bolometer_mv (4kT/R_bol of a 55 nA bolometer, 10 Mohm x 50/55)
and ktc_mv (reset kT/C), and their sum estimate_mv, all at C = cint_pf, the whole INT
node measured by the bench at the corner; estimate_mim_mv is the same sum
at the MIM's 1.78 pF alone (2 pF at cap low, the least C: an upper bound).
The DI input's and VRST's parts are not in this run.
"""
import math
import os
import sys

import numpy as np

Q = 1.602176634e-19
K_B = 1.380649e-23
T_INT = 2e-3
C_MIM_LOW = 1.78e-12
F_LOW = 0.01
I_REF = 50e-9
PED = 55e-9

# numpy 2 renamed trapz to trapezoid.
_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def read_xy(path):
    """Two columns (frequency, value) as ngspice's wrdata writes them."""
    rows = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            if len(parts) < 2:
                raise ValueError(f"{path}: short line {line!r}")
            rows.append((float(parts[0]), float(parts[1])))
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} points, too few")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0):
        raise ValueError(f"{path}: non-finite values or a frequency <= 0")
    return data[:, 0], data[:, 1]


def window(f, t=T_INT):
    """T^2 sinc^2(pi f T), its period mean above 5/T."""
    x = math.pi * f * t
    exact = t * t * np.sinc(f * t) ** 2  # numpy's sinc is sin(pi x)/(pi x)
    mean = t * t / (2.0 * np.maximum(x, 1e-30) ** 2)
    return np.where(f < 5.0 / t, exact, mean)


def integrate_psd(f, s, c, f_low=F_LOW, t=T_INT):
    """v rms at INT for a one-sided current PSD s(f), log-interpolated."""
    lo, hi = max(f_low, f[0]), f[-1]
    grid = np.logspace(math.log10(lo), math.log10(hi), 40000)
    s_g = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-60))))
    v2 = _trapezoid(s_g * window(grid, t), grid) / (c * c)
    return math.sqrt(v2)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    f, s_skim = read_xy(os.path.join(run, "skim_noise_psd.txt"))
    fr, h_ref = read_xy(os.path.join(run, "skim_noise_ref.txt"))
    fc, c_f = read_xy(os.path.join(run, "skim_noise_cint.txt"))
    c_int = float(np.interp(100.0, fc, c_f))
    if not 1e-12 < c_int < 4e-12:
        raise ValueError(f"INT node capacitance {c_int:g} F is not plausible")
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    s_ref = 2 * Q * I_REF * np.interp(f, fr, h_ref) ** 2
    r_bol = 10e6 * 50e-9 / PED

    def parts(c):
        skim = integrate_psd(f, s_skim, c)
        ref = integrate_psd(f, s_ref, c)
        bol = math.sqrt(4 * K_B * temp_k / r_bol * T_INT / 2) / c
        ktc = math.sqrt(K_B * temp_k / c)
        return skim, ref, bol, ktc

    skim, ref, bol, ktc = parts(c_int)
    path = math.hypot(skim, ref)
    total = math.sqrt(path ** 2 + bol ** 2 + ktc ** 2)
    total_mim = math.sqrt(sum(x * x for x in parts(C_MIM_LOW)))
    print(f"cint_used_pf = {c_int * 1e12:.4f}")
    print(f"skim_mv = {skim * 1e3:.4f}")
    print(f"ref_mv = {ref * 1e3:.4f}")
    print(f"skim_path_mv = {path * 1e3:.4f}")
    print(f"bolometer_mv = {bol * 1e3:.4f}")
    print(f"ktc_mv = {ktc * 1e3:.4f}")
    print(f"estimate_mv = {total * 1e3:.4f}")
    print(f"estimate_mim_mv = {total_mim * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as err:
        print(f"skim_noise: {err}", file=sys.stderr)
        sys.exit(1)
