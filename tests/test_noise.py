"""Known answers of the output-noise model (model/noise.py, post of the bench
noise): the bench's reading of a resistor's 4kT/R through a tiny ngspice
.noise deck (tests/cases/noise/resistor.sp, well under a second), white and
1/f noise through the 2 ms window against their closed forms, the split of
a synthetic run folder into its parts, and garbled or missing PSD files,
which must fail. Tolerances of 1% or tighter: a factor of 2 (or of sqrt 2)
anywhere fails."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise as mn  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
K_B = 1.380649e-23
Q = 1.602176634e-19
T = mn.T_INT
C = 2.0e-12


# --- writing run folders in the bench's formats

def write_raw(path, f, vecs, plot="Noise Spectral Density Curves"):
    """An ASCII raw file as ngspice's `write` makes it: frequency, then the
    vectors (V/sqrt(Hz)) in the order given."""
    names = ["frequency"] + list(vecs)
    cols = [np.asarray(f, dtype=float)] + [np.asarray(v, dtype=float) for v in vecs.values()]
    lines = ["Title: test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    for i in range(len(f)):
        lines.append(f" {i}\t{cols[0][i]:.16e}")
        lines += [f"\t{c[i]:.16e}" for c in cols[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def spectra(f, gens):
    """{generator vector name: PSD in V^2/Hz} -> vectors with the total."""
    vecs = {"onoise_spectrum": np.sqrt(sum(gens.values()))}
    vecs.update({n: np.sqrt(s) for n, s in gens.items()})
    return vecs


F = np.logspace(-2, 6, 81)
F_RST = np.logspace(-2, 9, 111)
MOS = "msky130_fd_pr__nfet_01v8"


def synthetic_run(tmp_path, s_out=2 * Q * 55e-9, s_ref=2 * Q * 50e-9, g=1.3e-6,
                  h_ref=1.1, r_bol=9.09e6, temp_c=27.0, cint=2.3e-12):
    """A run folder whose parts are known: an output leg (xarr.x1, white
    s_out at INT, nothing at VG), a reference-side device (xsink.x7, white
    s_ref at INT, s_ref / g^2 at VG), the bolometer's 4kT/R, a reset level of
    a single pole, and the switch's part in circuit R."""
    kt = K_B * (temp_c + 273.15)
    one = np.ones_like(F)
    gens_int = {f"onoise.m.xarr.x1.{MOS}.id": s_out * one,
                f"onoise.m.xarr.x1.{MOS}.1overf": 0 * one,
                f"onoise.m.xsink.x7.{MOS}.id": s_ref * one,
                "onoise_rbol_thermal": 4 * kt / r_bol * one,
                "onoise_rbol_1overf": 0 * one}
    gens_vg = {f"onoise.m.xarr.x1.{MOS}.id": 1e-12 * s_out / g ** 2 * one,
               f"onoise.m.xarr.x1.{MOS}.1overf": 0 * one,
               f"onoise.m.xsink.x7.{MOS}.id": s_ref / g ** 2 * one,
               "onoise_rbol_thermal": 0 * one,
               "onoise_rbol_1overf": 0 * one}
    # reset level: S0 / (1 + (f/fp)^2), integral S0 fp pi / 2; switch likewise
    s0, fp = 1e-14, 1e4
    gens_rst = {f"onoise.m.xrefr.xa.xm1.{MOS}.id": s0 / (1 + (F_RST / fp) ** 2),
                f"onoise.m.xintr.xmr.{MOS}.id": 1e-20 / (1 + (F_RST / 1e7) ** 2)}
    write_raw(tmp_path / "noise_int.raw", F, spectra(F, gens_int))
    write_raw(tmp_path / "noise_vg.raw", F, spectra(F, gens_vg))
    write_raw(tmp_path / "noise_rst.raw", F_RST, spectra(F_RST, gens_rst))
    with open(tmp_path / "noise_ac.txt", "w") as fh:
        for x in F:
            fh.write(f" {x:.10e}  {h_ref:.10e}  {x:.10e}  {g:.10e}\n")
    (tmp_path / "noise_op.txt").write_text(
        f"cint {cint}\ncode 224\ni_skim 5.547e-08\ni_det 5.5e-08\nvrst 1.4\n"
        f"vdet 1.8\nvbol 2.3\niref 5e-08\nrbol {r_bol}\n")
    return {"s0": s0, "fp": fp, "kt": kt}


# --- 1. a resistor's 4kT/R through the bench's own reading (ngspice)

def test_resistor_4ktr_through_the_bench_reading(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this known answer cannot run"
    shutil.copy(CASES / "resistor.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "resistor.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    f, total, parts = mn.read_spectra(tmp_path / "resistor.raw")
    s_r = 4 * K_B * 300.15 / 10e6
    assert parts[("r1", "r1", "thermal")] == pytest.approx(s_r * np.ones_like(f), rel=1e-3)
    assert total == pytest.approx(s_r * np.ones_like(f), rel=1e-3)
    # and through the window: S T / 2 / C^2
    v = mn.v_window(f, parts[("r1", "r1", "thermal")], C)
    assert v == pytest.approx(math.sqrt(s_r * T / 2) / C, rel=2e-3)


# --- 2. white noise through the window

@pytest.mark.parametrize("f_start", [0.01, 1.0])
def test_white_noise_through_the_window(f_start):
    f = np.logspace(math.log10(f_start), 6, 81)
    s = 2 * Q * 55e-9 * np.ones_like(f)
    v = mn.v_window(f, s, C)
    # S T / 2 / C^2 = q I T / C^2 for shot noise
    assert v == pytest.approx(math.sqrt(s[0] * T / 2) / C, rel=2e-3)
    assert v == pytest.approx(math.sqrt(Q * 55e-9 * T) / C, rel=2e-3)


def test_window_is_t_squared_at_low_frequency_and_its_mean_above():
    assert mn.window(np.array([1e-3]))[0] == pytest.approx(T * T, rel=1e-6)
    f = np.array([1.0 / T, 2.0 / T])
    assert mn.window(f) == pytest.approx([0.0, 0.0], abs=1e-20)
    f = np.array([100.0 / T])
    assert mn.window(f)[0] == pytest.approx(1.0 / (2 * (math.pi * f[0]) ** 2), rel=1e-9)


# --- 3. 1/f noise against its closed form

def flicker_closed_form(k, f_low=mn.F_LOW, t=T):
    """integral_{f_low}^{inf} (k / f) t^2 sinc^2(pi f t) df."""
    a = math.pi * f_low * t
    ci = sici(2 * a)[1]
    return k * t * t * (math.sin(a) ** 2 / (2 * a * a) + math.sin(2 * a) / (2 * a) - ci)


@pytest.mark.parametrize("f_start", [0.01, 1.0])
def test_flicker_through_the_window(f_start):
    # f_start 1 Hz: the analytic tail below the sweep carries 0.01-1 Hz
    k = 1e-27
    f = np.logspace(math.log10(f_start), 6, 81)
    got = mn.window_integral(f, k / f)
    assert got == pytest.approx(flicker_closed_form(k), rel=5e-3)
    # small a = pi f_L T: ln(1 / 2a) + 3/2 - gamma = 9.905 times k T^2
    a = math.pi * mn.F_LOW * T
    assert got / (k * T * T) == pytest.approx(math.log(1 / (2 * a)) + 1.5 - 0.5772157, rel=2e-3)


def test_tail_below_the_sweep_is_needed():
    # the same 1/f from 1 Hz without its tail misses ln(100) of ~9.9
    k = 1e-27
    f = np.logspace(0, 6, 61)
    with_tail = mn.window_integral(f, k / f)
    no_tail = mn.window_integral(f, k / f, f_low=1.0)
    assert with_tail - no_tail == pytest.approx(k * T * T * math.log(100), rel=5e-3)


def test_sweep_starting_too_high_fails():
    f = np.logspace(2, 6, 41)
    with pytest.raises(mn.NoiseError):
        mn.window_integral(f, np.ones_like(f))


def test_held_reset_level_single_pole():
    s0, fp = 1e-14, 1e4
    f = np.logspace(-2, 9, 111)
    v = mn.v_held(f, s0 / (1 + (f / fp) ** 2))
    assert v == pytest.approx(math.sqrt(s0 * fp * math.pi / 2), rel=5e-3)
    # a PSD still flat at the sweep's top is a sweep too short
    with pytest.raises(mn.NoiseError):
        mn.v_held(f, s0 * np.ones_like(f))


# --- 4. the split of a whole run folder

def test_synthetic_run_split(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    known = synthetic_run(tmp_path)
    fig, op, c = mn.estimate(str(tmp_path))
    assert c == pytest.approx(2.3e-12)
    white = lambda s: math.sqrt(s * T / 2) / c  # noqa: E731
    assert fig["out_shot"] == pytest.approx(white(2 * Q * 55e-9), rel=2e-3)
    assert fig["refside_shot"] == pytest.approx(white(2 * Q * 50e-9), rel=2e-3)
    assert fig["out_flicker"] == 0 and fig["refside_flicker"] == 0
    assert fig["iref_2qi"] == pytest.approx(white(2 * Q * 50e-9 * 1.1 ** 2), rel=2e-3)
    assert fig["bolometer"] == pytest.approx(white(4 * known["kt"] / 9.09e6), rel=2e-3)
    assert fig["ktc"] == pytest.approx(math.sqrt(known["kt"] / 2.3e-12), rel=1e-9)
    assert fig["vrst"] == pytest.approx(math.sqrt(known["s0"] * known["fp"] * math.pi / 2),
                                        rel=5e-3)
    parts = [fig[k] for k in ("out_shot", "refside_shot", "bolometer", "iref_2qi",
                              "ktc", "vrst")]
    assert fig["total"] == pytest.approx(math.sqrt(sum(x * x for x in parts)), rel=2e-3)
    # the 2qI cross-check: full shot of i_skim (5.547e-8 A) and of IREF x H_ref
    assert fig["out_shot_2qi"] == pytest.approx(math.sqrt(Q * 5.547e-8 * T) / c, rel=1e-9)
    assert fig["refside_shot_2qi"] == pytest.approx(math.sqrt(Q * 5e-8 * T) * 1.1 / c,
                                                    rel=1e-9)


def test_post_prints_total_and_the_estimate_comment(tmp_path):
    synthetic_run(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    run = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("*") and "estimate from .noise" in lines[0]
    figs = dict(l.split(" = ") for l in lines if " = " in l)
    assert float(figs["total_mv"]) > 0
    for k in ("out_shot_mv", "out_flicker_mv", "refside_shot_mv", "refside_flicker_mv",
              "iref_2qi_mv", "di_shot_mv", "di_flicker_mv", "bolometer_mv", "ktc_mv",
              "vrst_mv"):
        assert k in figs


# --- 5. garbled or missing files fail

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_missing_psd_file_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "noise_int.raw").unlink()
    with pytest.raises(mn.NoiseError):
        mn.estimate(str(tmp_path))
    run = run_post(tmp_path)
    assert run.returncode != 0 and "noise_int.raw" in run.stderr


def test_empty_folder_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


@pytest.mark.parametrize("damage", ["truncate", "nan", "word", "count", "drop_generator",
                                    "plot"])
def test_garbled_psd_file_fails(tmp_path, monkeypatch, damage):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    synthetic_run(tmp_path)
    p = tmp_path / "noise_int.raw"
    text = p.read_text()
    lines = text.splitlines()
    if damage == "truncate":
        text = "\n".join(lines[: len(lines) - 3]) + "\n"
    elif damage == "nan":
        text = text.replace(lines[-1], "\tnan")
    elif damage == "word":
        text = text.replace(lines[-2], "\t1.0e-3x")
    elif damage == "count":
        text = text.replace("No. Points: 81", "No. Points: 80")
    elif damage == "drop_generator":
        # the reference-side device's vector renamed out of the generators:
        # the parts no longer add up to ngspice's total
        text = text.replace(f"onoise.m.xsink.x7.{MOS}.id", f"onoise.m.xsink.x7.{MOS}")
    elif damage == "plot":
        text = text.replace("Noise Spectral Density Curves", "Integrated Noise")
    p.write_text(text)
    with pytest.raises(mn.NoiseError):
        mn.estimate(str(tmp_path))
    assert run_post(tmp_path).returncode != 0


def test_garbled_ac_and_op_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    synthetic_run(tmp_path)
    ac = tmp_path / "noise_ac.txt"
    good = ac.read_text()
    ac.write_text("\n".join(good.splitlines()[:5]) + "\n")
    with pytest.raises(mn.NoiseError):
        mn.estimate(str(tmp_path))
    ac.write_text(good)
    (tmp_path / "noise_op.txt").write_text("cint 2.3e-12\ncode 224\n")
    with pytest.raises(mn.NoiseError):
        mn.estimate(str(tmp_path))
    (tmp_path / "noise_op.txt").write_text("cint 2.3e-9\ncode 224\ni_skim 1\ni_det 1\n"
                                           "iref 5e-8\nvrst 1.4\n")
    with pytest.raises(mn.NoiseError):
        mn.estimate(str(tmp_path))


def test_a_factor_of_two_is_caught():
    # the checks above are tight enough: half the PSD is sqrt 2 in v
    f = np.logspace(-2, 6, 81)
    s = 2 * Q * 55e-9 * np.ones_like(f)
    good = math.sqrt(s[0] * T / 2) / C
    assert mn.v_window(f, s / 2, C) != pytest.approx(good, rel=2e-3)
    assert mn.v_window(f, s, 2 * C) != pytest.approx(good, rel=2e-3)
