"""Generated files equal what their generators write now."""

import subprocess
import sys

from conftest import ROOT


def test_ctrl_netlist_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "scripts/gen_ctrl.py", tmp_path / "ctrl.spice"], check=True)
    committed = (ROOT / "netlist/ctrl.spice").read_text()
    assert (tmp_path / "ctrl.spice").read_text() == committed, "run scripts/gen_ctrl.py and commit netlist/ctrl.spice"
