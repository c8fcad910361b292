"""The logic's command bench (rows logic_bench and logic_reset): builds the
self-checking bench (benches/logic/tb_logic.sv) and the reset test
(benches/logic/tb_reset.sv), each with rtl/skim_ctrl.sv and the behavioural
channel (benches/logic/channel_model.sv; benches/logic/harness.svh joins
them), in Icarus (iverilog -g2012), runs
them in vvp and prints

    failures = N          failed checks of the self-checking bench
    unknown_outputs = M   output bits found X or Z after RST_N asserts

with the bench's checks and searches, and each failed check's line. Exits
non-zero, printing no figure, when a build or a run fails, a run times out,
or a summary line it must read is missing, doubled or garbled.

Run from the project's root; the images and logs go in $SIGNOFF_DIR when
signoff runs it, else in build/logic/.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMON = ["rtl/skim_ctrl.sv", "benches/logic/channel_model.sv"]
BENCHES = {
    "logic_bench": "benches/logic/tb_logic.sv",
    "logic_reset": "benches/logic/tb_reset.sv",
}
TIMEOUT_S = 300  # the bench takes about 5 CPU-seconds, the reset test under 1

BENCH_LINE = re.compile(r"logic_bench: checks = (\d+), failures = (\d+), searches = (\d+)")
RESET_LINE = re.compile(r"logic_reset: checks = (\d+), unknown_outputs = (\d+), x_at_start = (\d+)")
SEARCHES_MIN = 100  # the bench runs 235 searches; fewer means it stopped early


class LogicError(RuntimeError):
    """A build, a run or a summary that the bench must read went wrong."""


def _summary(text, pattern, name):
    """The one summary line of a run, as integers; it must end the output."""
    lines = [line for line in text.splitlines() if line.startswith(f"{name}:")]
    if not lines:
        raise LogicError(f"{name} printed no summary line")
    if len(lines) > 1:
        raise LogicError(f"{name} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0].strip())
    if not match:
        raise LogicError(f"{name}'s summary line is garbled: {lines[0]!r}")
    return [int(group) for group in match.groups()]


def read_bench(text):
    """{'checks', 'failures', 'searches', 'fail_lines'} from tb_logic's output."""
    checks, failures, searches = _summary(text, BENCH_LINE, "logic_bench")
    fail_lines = [line for line in text.splitlines() if line.startswith("FAIL:")]
    if any(line.startswith("TIMEOUT:") for line in text.splitlines()):
        raise LogicError("logic_bench ran past its time limit")
    if checks == 0:
        raise LogicError("logic_bench made no checks")
    if failures > checks:
        raise LogicError(f"logic_bench counts {failures} failures in {checks} checks")
    if failures == 0 and fail_lines:
        raise LogicError(f"logic_bench counts no failure but printed {len(fail_lines)} FAIL lines")
    if len(fail_lines) != min(failures, 200):
        raise LogicError(f"logic_bench counts {failures} failures but printed {len(fail_lines)} FAIL lines")
    if failures == 0 and searches < SEARCHES_MIN:
        raise LogicError(f"logic_bench ran {searches} searches, fewer than its {SEARCHES_MIN}")
    return {"checks": checks, "failures": failures, "searches": searches, "fail_lines": fail_lines}


def read_reset(text):
    """{'checks', 'unknown_outputs', 'x_at_start', 'unknown_lines'} from tb_reset's output."""
    checks, unknown, x_at_start = _summary(text, RESET_LINE, "logic_reset")
    unknown_lines = [line for line in text.splitlines() if line.startswith("UNKNOWN:")]
    if checks == 0:
        raise LogicError("logic_reset made no checks")
    if x_at_start == 0:
        raise LogicError("logic_reset did not start from an unknown state (no output was X before RST_N)")
    if unknown > 31 or len(unknown_lines) != unknown:
        raise LogicError(f"logic_reset counts {unknown} unknown outputs but printed {len(unknown_lines)} UNKNOWN lines")
    return {"checks": checks, "unknown_outputs": unknown, "x_at_start": x_at_start,
            "unknown_lines": unknown_lines}


def run_bench(name, bench, work):
    """Build one bench with the logic and the channel model, run it, return its output."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        raise LogicError("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    built = subprocess.run([iverilog, "-g2012", "-I", "benches/logic", "-o", str(image), *COMMON, bench],
                           cwd=ROOT, capture_output=True, text=True)
    (work / f"{name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog could not build {bench}:\n{built.stderr[-2000:]}")
    try:
        ran = subprocess.run([vvp, "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{bench} ran past {TIMEOUT_S} s") from None
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp stopped on {bench} with status {ran.returncode}:\n{ran.stderr[-2000:]}")
    return ran.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        bench = read_bench(run_bench("logic_bench", BENCHES["logic_bench"], work))
        reset = read_reset(run_bench("logic_reset", BENCHES["logic_reset"], work))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in bench["fail_lines"] + reset["unknown_lines"]:
        print(line)
    print(f"checks = {bench['checks']}")
    print(f"searches = {bench['searches']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
