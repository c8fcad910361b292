#!/usr/bin/env python3
"""The datasheet's plots, drawn from the figures that the runs printed.

    python3 scripts/plots.py [--signoff build/signoff] [--out doc/plots]

Generator of doc/plots/*.png (committed; each PNG's Software tag names this
script). It reads only what `make signoff` leaves in its run folders, and
draws:

  skim_vs_vint.png   skim current against V(INT), 0.6-1.4 V, at each corner,
                     on the extracted core (bench sink_flat of skim_core)
  trim.png           the skim at every code and the DNL of each code step
                     (bench codesweep of skim_core, extracted array), at each corner
  search.png         one search at tt, 50 nA: V(INT) at each frame's strobe
                     and the code it ran (bench channel)
  mc_error.png       the error after trim over the mismatch samples (mc_trim)
  noise_split.png    the noise estimate's parts at each corner (bench noise)
  agreement.png      end voltage against code, transistors and the model
                     (bench agree), at each corner run

A run folder that a plot needs and that is missing, or a line it must read
that does not parse, stops the script with an error: no plot is drawn from
part of its data.
"""
import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
META = {"Software": "trope-skim scripts/plots.py (generated: do not edit)"}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(Exception):
    """A run folder, file or printed figure that a plot needs is missing or garbled."""


def read_figures(path):
    """The `name = value` lines that a run printed, as floats."""
    if not os.path.isfile(path):
        raise PlotError(f"missing run log {path}")
    figs = {}
    with open(path) as fh:
        for line in fh:
            m = FIGURE.match(line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


def need(figs, name, path):
    if name not in figs or not np.isfinite(figs[name]):
        raise PlotError(f"{path}: no value for {name}")
    return figs[name]


def read_columns(path, ncol):
    """A wrdata file: columns of numbers, at least ncol each line."""
    if not os.path.isfile(path):
        raise PlotError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise PlotError(f"{path}: {err}") from err
    if data.shape[0] < 2 or data.shape[1] < ncol:
        raise PlotError(f"{path}: {data.shape[0]} lines of {data.shape[1]} columns")
    return data


def read_frames(path):
    """The channel bench's frame lines: frame n: code C vint V cmp B t T."""
    pat = re.compile(r"^frame(\d+): code (\S+) vint (\S+) cmp (\S+) t (\S+)")
    frames = []
    if not os.path.isfile(path):
        raise PlotError(f"missing run log {path}")
    with open(path) as fh:
        for line in fh:
            m = pat.match(line.strip())
            if m:
                frames.append(tuple(float(x) for x in m.groups()))
    if len(frames) != 10 or [int(f[0]) for f in frames] != list(range(1, 11)):
        raise PlotError(f"{path}: {len(frames)} frame lines, not frames 1-10")
    return frames


def finish(fig, ax, out, name):
    """Legend, layout and the PNG."""
    ax.legend(fontsize=7)
    fig.tight_layout()
    save(fig, out, name)


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=110, metadata=META)
    plt.close(fig)
    print(f"wrote {path}")


def plot_skim(signoff, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        d = read_columns(os.path.join(signoff, "skim_core", "spec", "sink_flat", c,
                                      "sink_flat_sweep.txt"), 2)
        i = d[:, 1]
        ax.plot(d[:, 0], (i - np.mean(i)) * 1e12, label=f"{c}: {np.mean(i) * 1e9:.2f} nA mean")
    ax.axhspan(-125, 125, color="0.92", zorder=0, label="row: 250 pA span")
    ax.set_xlabel("V(INT) (V)")
    ax.set_ylabel("skim - its mean (pA)")
    ax.set_title("Skim current across the window, code 128 (extracted core)")
    finish(fig, ax, out, "skim_vs_vint.png")


def plot_trim(signoff, out):
    runs = []
    for c in CORNERS:
        path = os.path.join(signoff, "skim_core", "spec", "codesweep", c, "codesweep_currents.txt")
        runs.append((c, read_columns(path, 2)))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c, d in runs:
        code, i = d[:, 0], d[:, 1]
        if len(code) != 256:
            raise PlotError(f"codesweep at {c}: {len(code)} codes, not 256")
        lsb = (i[-1] - i[0]) / 255
        a1.plot(code, i * 1e9, label=c)
        a2.plot(code[1:], np.diff(i) / lsb - 1, label=c, lw=0.8)
    a1.set_ylabel("skim (nA)")
    a1.set_title("Trim transfer at INT = 1.0 V, half-LSB off (extracted core)")
    a1.legend(fontsize=7)
    a2.set_ylabel("DNL (LSB)")
    a2.set_xlabel("code")
    fig.tight_layout()
    save(fig, out, "trim.png")


def plot_search(signoff, out):
    path = os.path.join(signoff, "channel", "spec", "channel", "tt_ped_na_50", "run.log")
    frames = read_frames(path)
    n = [f[0] for f in frames]
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(n, [f[2] for f in frames], "o-")
    for f in frames:
        ax.annotate(f"{int(f[1])}", (f[0], f[2]), textcoords="offset points", xytext=(4, 4), fontsize=7)
    ax.axhline(1.0, color="0.5", ls="--", lw=0.8)
    ax.axvspan(1.5, 9.5, color="0.93", zorder=0)
    ax.set_xlabel("frame (1 run, 2-9 search, 10 run)")
    ax.set_ylabel("V(INT) at the strobe (V)")
    ax.set_title("One search at tt, 50 nA: V(INT) and the code of each frame")
    fig.tight_layout()
    save(fig, out, "search.png")


def plot_mc(signoff, out):
    logs = sorted(glob.glob(os.path.join(signoff, "channel", "spec", "mc_trim", "slow_cold_sample_*",
                                         "command.log")))
    if len(logs) < 2:
        raise PlotError("fewer than two mc_trim samples")
    err = np.array([need(read_figures(p), "error_mv", p) for p in logs])
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.hist(err, bins=np.arange(0, max(100, err.max()) + 5, 5), color="C0")
    ax.axvline(100, color="C3", ls="--", label="row: 100 mV")
    ax.set_xlabel("|V(INT) - 1.0 V| after trim (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"Error after trim, {len(err)} mismatch samples at slow_cold (model)")
    finish(fig, ax, out, "mc_error.png")


def plot_noise(signoff, out, parts):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    width = 0.8 / len(CORNERS)
    for k, c in enumerate(CORNERS):
        path = os.path.join(signoff, "channel", "spec", "noise", c, "post.log")
        figs = read_figures(path)
        vals = [need(figs, p, path) for p, _ in parts]
        total = need(figs, "total_mv", path)
        ax.bar(np.arange(len(parts)) + k * width, vals, width, label=f"{c}: total {total:.2f} mV")
    ax.set_xticks(np.arange(len(parts)) + width, [lab for _, lab in parts], rotation=30, ha="right",
                  fontsize=7)
    ax.set_ylabel("rms at INT, 2 ms (mV)")
    ax.set_title("Noise estimate from .noise, by part (model)")
    finish(fig, ax, out, "noise_split.png")


def plot_agree(signoff, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in ("tt", "slow_cold"):
        path = os.path.join(signoff, "channel", "spec", "agree", c, "command.log")
        figs = read_figures(path)
        rows = []
        for n in range(1, 9):
            rows.append(tuple(need(figs, f"frame{n}_{k}", path) for k in ("code", "tr_v", "model_v")))
        rows.sort()
        code = [r[0] for r in rows]
        worst = need(figs, "max_diff_mv", path)
        ax.plot(code, [r[1] for r in rows], "o", label=f"{c}: transistors")
        ax.plot(code, [r[2] for r in rows], "-", label=f"{c}: model (largest difference {worst:.2f} mV)")
    ax.axhline(1.0, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("code (half-LSB on, 50 nA; transistors with the extracted core)")
    ax.set_ylabel("V(INT) at 2 ms (V)")
    ax.set_title("End voltage against code: transistors and the model")
    finish(fig, ax, out, "agreement.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--signoff", default="build/signoff")
    ap.add_argument("--out", default="doc/plots")
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        plot_skim(args.signoff, args.out)
        plot_trim(args.signoff, args.out)
        plot_search(args.signoff, args.out)
        plot_mc(args.signoff, args.out)
        plot_noise(args.signoff, args.out, NOISE_PARTS)
        plot_agree(args.signoff, args.out)
    except PlotError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


# The noise bench's parts, as it prints them (figure name, label).
NOISE_PARTS = [
    ("out_shot_mv", "output legs, shot"),
    ("out_flicker_mv", "output legs, flicker"),
    ("refside_shot_mv", "reference side, shot"),
    ("refside_flicker_mv", "reference side, flicker"),
    ("iref_2qi_mv", "reference's 2qI"),
    ("di_shot_mv", "DI, shot"),
    ("di_flicker_mv", "DI, flicker"),
    ("bolometer_mv", "bolometer"),
    ("ktc_mv", "reset kT/C"),
    ("vrst_mv", "reset level"),
]

if __name__ == "__main__":
    sys.exit(main())
