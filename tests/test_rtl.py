"""The trim logic in Icarus: frame timing, the SAR and the TRIM sequences."""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT


def run_bench(tmp_path, sources):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"
    image = tmp_path / "tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", image, *sources], check=True, cwd=ROOT)
    return subprocess.run([vvp, "-n", image], capture_output=True, text=True, cwd=ROOT, timeout=300).stdout


def test_skim_ctrl_bench(tmp_path):
    out = run_bench(tmp_path, ["rtl/skim_ctrl.sv", "tests/cases/tb_skim_ctrl.sv"])
    summary = re.search(r"tb_skim_ctrl: (\d+) checks, (\d+) failed", out)
    assert summary, f"the bench printed no summary:\n{out[-2000:]}"
    errors = [line for line in out.splitlines() if line.startswith("ERROR")]
    assert int(summary[1]) >= 20 and int(summary[2]) == 0 and not errors, "\n".join(errors)


def test_cosim_wrapper_builds(tmp_path):
    run_bench(tmp_path, ["rtl/skim_ctrl.sv", "rtl/skim_ctrl_cosim.sv"])
