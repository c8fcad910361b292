"""Summary of an mc_trim run folder: yield, the error's spread and the worst samples.

    python3 model/mc_summary.py build/mm/mc_trim_sc
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.channel import ModelError, worst  # noqa: E402

FIELDS = ("within", "error_mv", "code_final", "ped_na", "offset_mv")


def read_sample(log_text, name):
    figs = {}
    for key in FIELDS:
        m = re.search(rf"^{key} = (\S+)\s*$", log_text, re.M)
        if not m:
            raise ModelError(f"{name}: {key} missing")
        try:
            figs[key] = float(m.group(1))
        except ValueError:
            raise ModelError(f"{name}: {key} = {m.group(1)!r} is not a number") from None
    return figs


def summary(run_dir):
    logs = sorted(Path(run_dir).glob("spec/mc_trim/*/command.log"))
    if not logs:
        raise ModelError(f"no mc_trim samples under {run_dir}")
    samples = [(p.parent.name, read_sample(p.read_text(), p.parent.name)) for p in logs]
    err = np.array([s["error_mv"] for _, s in samples])
    within = np.array([s["within"] for _, s in samples])
    order = np.argsort(-err, kind="stable")
    i, _ = worst(err)
    lines = [f"samples {len(samples)}, yield {within.mean():.3f} ({int(within.sum())} within 100 mV)",
             "error after trim (mV): median {:.1f}, 90% {:.1f}, max {:.1f}, mean {:.1f}, sigma {:.1f}".format(
                 np.median(err), np.percentile(err, 90), err.max(), err.mean(), err.std(ddof=1) if len(err) > 1 else 0.0),
             f"worst: {samples[i][0]}: " + ", ".join(f"{k} {samples[i][1][k]:.4g}" for k in FIELDS)]
    for j in order[1:3]:
        lines.append(f"next: {samples[j][0]}: " + ", ".join(f"{k} {samples[j][1][k]:.4g}" for k in FIELDS))
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__)
        sys.exit(2)
    try:
        print(summary(sys.argv[1]))
    except ModelError as e:
        print(f"mc_summary: {e}", file=sys.stderr)
        sys.exit(1)
