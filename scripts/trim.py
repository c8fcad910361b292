#!/usr/bin/env python3
"""The main job: the whole channel, on transistors, trims one pedestal.

    python3 scripts/trim.py --ped 50 [--corner tt]

It refuses a malformed or missing pedestal before any simulation, runs the
channel bench (benches/channel.sp) through `signoff sim` at one corner, prints
each frame's code, V(INT) at the strobe and the comparator's decision as the
run reaches it (with the time since the start), then the table of every frame,
the final code and the error against the 1.0 V target. A pedestal
outside the trim range ends at code 0 or 255 with DONE, and the report says
so. signoff's own verdict on the rows is `signoff run`, not this script.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/channel.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
# Pedestals the bench can bias: R_bol = 10 Mohm x 50 nA / ped must stay a
# resistor that the bias rail V_DET + 0.5 V can drive; far outside the trim
# range (45.4-55.4 nA of need) the channel still ends at code 0 or 255.
PED_MIN_NA, PED_MAX_NA = 10.0, 200.0
TRIM_LOW_NA, TRIM_HIGH_NA = 42.0, 57.97

FRAME = re.compile(r"^frame(\d+): code (\S+) vint (\S+) cmp (\S+) t (\S+)\s*$")
PROGRESS = re.compile(r"^progress frame (\d+) code (\S+) vint (\S+) cmp (\S+) t (\S+)\s*$")
FIGURE = re.compile(r"^(code_final|vint_end_v|error_mv|vdet_v|vsd_max_v|t_done)\s*=\s*(\S+)")


class ReportError(ValueError):
    """The bench's log lacks a line that the report needs, or holds one it can't read."""


def pedestal(text):
    """The pedestal in nA from the user's text; ValueError with the reason when it can't be one."""
    if text is None or not str(text).strip():
        raise ValueError("no pedestal given: say --ped NA, e.g. --ped 50")
    try:
        value = float(str(text).strip())
    except ValueError:
        raise ValueError(f"pedestal {text!r} is not a number of nA") from None
    if not math.isfinite(value):
        raise ValueError(f"pedestal {text!r} is not a finite number")
    if not PED_MIN_NA <= value <= PED_MAX_NA:
        raise ValueError(f"pedestal {value:g} nA is outside what the bench can bias ({PED_MIN_NA:g} to {PED_MAX_NA:g} nA)")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


def parse_log(text):
    """The frames and figures that the channel bench printed.

    Returns (frames, figures): frames is a list of dicts (n, code, vint, cmp, t)
    in frame order, figures a dict. Raises ReportError when a frame is
    missing, repeated or garbled, or a figure is absent."""
    frames, figures = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("frame"):
            match = FRAME.match(line)
            if not match:
                raise ReportError(f"unreadable frame line: {line!r}")
            n = int(match[1])
            if n in frames:
                raise ReportError(f"frame {n} printed twice")
            code = number(match[2], f"frame {n} code")
            if code != int(code) or not 0 <= code <= 255:
                raise ReportError(f"frame {n}: code {match[2]} is not a code of 0 to 255")
            frames[n] = {"n": n, "code": int(code), "vint": number(match[3], f"frame {n} vint"),
                         "cmp": number(match[4], f"frame {n} cmp"), "t": number(match[5], f"frame {n} t")}
        elif match := FIGURE.match(line):
            figures[match[1]] = number(match[2], match[1])
    if sorted(frames) != list(range(1, 11)):
        raise ReportError(f"the log has frames {sorted(frames)}, not 1 to 10")
    for name in ("code_final", "vint_end_v", "error_mv", "t_done"):
        if name not in figures:
            raise ReportError(f"the log has no {name}")
    return [frames[n] for n in sorted(frames)], figures


def report(frames, figures, ped_na, corner):
    """The user's report as lines of text."""
    lines = [f"trope-skim channel, {ped_na:g} nA pedestal, corner {corner} (transistors, search acting)",
             "frame  role      code  V(INT) at strobe  CMP"]
    for frame in frames:
        role = "run" if frame["n"] in (1, 10) else "search"
        cmp = "1" if frame["cmp"] > 0.5 else "0"
        lines.append(f"{frame['n']:>5}  {role:<8} {frame['code']:>5}  {frame['vint']:>13.4f} V  {cmp:>3}")
    code = int(figures["code_final"])
    lines.append(f"DONE rose at {figures['t_done'] * 1e3:.3f} ms; final code {code} (0x{code:02x}); V(INT) at 2 ms in the run frame "
                 f"{figures['vint_end_v']:.4f} V; error {figures['error_mv']:.1f} mV against 1.0 V")
    if code in (0, 255):
        side = "below" if code == 0 else "above"
        lines.append(f"the search ended at code {code}: the pedestal needs a skim {side} the trim range "
                     f"({TRIM_LOW_NA:g} to {TRIM_HIGH_NA:g} nA), so it is outside what the channel can trim")
    return lines


def run_log(out):
    """The run.log of the channel bench under `signoff sim --out OUT`."""
    logs = sorted(Path(out).glob("spec/channel/*/run.log"), key=lambda p: p.stat().st_mtime)
    if not logs:
        raise ReportError(f"signoff sim left no run.log for the channel under {out}")
    return logs[-1]


def progress_line(line, elapsed_s):
    """One frame as the run reaches it, from the bench's progress line; None
    for any other line. A garbled progress line is said, not dropped."""
    match = PROGRESS.match(line.strip())
    if not match:
        return None if not line.startswith("progress") else f"[{clock(elapsed_s)}] unreadable progress line: {line.strip()!r}"
    n, code, vint, cmp, t = match.groups()
    try:
        return (f"[{clock(elapsed_s)}] frame {int(n):>2}  code {int(float(code)):>3}  "
                f"V(INT) {float(vint):.4f} V  CMP {cmp}  (at {float(t) * 1e3:.3f} ms simulated)")
    except ValueError:
        return f"[{clock(elapsed_s)}] unreadable progress line: {line.strip()!r}"


def clock(seconds):
    minutes, seconds = divmod(int(seconds), 60)
    return f"{minutes:2d}m{seconds:02d}s"


def follow(process, out, start, poll_s=2.0):
    """Print each progress line of the channel's run.log while signoff sim runs."""
    offset, shown = 0, 0
    while True:
        finished = process.poll() is not None
        logs = list(Path(out).glob("spec/channel/*/run.log"))
        if logs:
            with open(logs[0], "rb") as f:
                f.seek(offset)
                chunk = f.read()
            # keep a line cut at the file's end for the next read
            whole = chunk[:chunk.rfind(b"\n") + 1]
            offset += len(whole)
            for line in whole.decode(errors="replace").splitlines():
                text = progress_line(line, time.monotonic() - start)
                if text:
                    print(text, flush=True)
                    shown += 1
        if finished:
            return shown
        time.sleep(poll_s)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--ped", help="pedestal in nA (the bolometer's bias current), e.g. 50")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    args = parser.parse_args(argv)
    try:
        ped_na = pedestal(args.ped)
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    out = ROOT / "build" / "trim" / args.corner
    shutil.rmtree(out, ignore_errors=True)  # no earlier run's log to read as this one's
    command = ["signoff", "sim", CONFIG, "channel", "--corner", args.corner, "--at", f"ped_na={ped_na:g}",
               "--out", str(out.relative_to(ROOT))]
    print("running:", " ".join(command), flush=True)
    print("each frame as the run reaches it (a run takes 2 to 4 CPU-minutes at tt):", flush=True)
    start = time.monotonic()
    # signoff sim's own output into files, read once it ends (a pipe left
    # unread while following the log could fill and stall it)
    with tempfile.TemporaryFile("w+") as out_f, tempfile.TemporaryFile("w+") as err_f:
        process = subprocess.Popen(command, cwd=ROOT, text=True, stdout=out_f, stderr=err_f)
        shown = follow(process, out, start)
        out_f.seek(0)
        err_f.seek(0)
        stdout, stderr = out_f.read(), err_f.read()
    print(f"[{clock(time.monotonic() - start)}] the run ended ({shown} frames shown as it went)", flush=True)
    sys.stdout.write(stdout)
    # signoff sim also exits 1 when the run is whole but misses a row (a
    # pedestal outside the trim range does): the report is made whenever the
    # bench's log holds every frame and figure, and only then.
    try:
        frames, figures = parse_log(run_log(out).read_text(errors="replace"))
    except ReportError as error:
        sys.stderr.write(stderr)
        print(f"trim: no report: {error} (signoff sim exit {process.returncode})", file=sys.stderr)
        return 1
    print("\n".join(report(frames, figures, ped_na, args.corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
