"""Short tests of the datasheet plots' readers (scripts/plots.py): a known
log gives its figures, and a missing or garbled one stops the script."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


def test_frames_known_log():
    frames = plots.read_frames(os.path.join(CASES, "channel_frames.txt"))
    assert [int(f[1]) for f in frames] == [128, 128, 192, 160, 144, 136, 140, 142, 143, 143]
    assert frames[9][2] == pytest.approx(1.0074)
    assert frames[2][3] == 0 and frames[5][3] == 1


def test_frames_missing_frame_fails(tmp_path):
    lines = open(os.path.join(CASES, "channel_frames.txt")).read().splitlines()
    p = tmp_path / "run.log"
    p.write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_frames(str(p))


def test_missing_files_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_frames(str(tmp_path / "none.log"))
    with pytest.raises(plots.PlotError):
        plots.read_figures(str(tmp_path / "none.log"))
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(tmp_path / "none.txt"), 2)


def test_figures_and_need(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("* a comment\ntotal_mv = 3.8712\nktc_mv = nan\nnoise: x = 1, y = 2\n")
    figs = plots.read_figures(str(p))
    assert figs["total_mv"] == pytest.approx(3.8712)
    with pytest.raises(plots.PlotError):
        plots.need(figs, "ktc_mv", str(p))
    with pytest.raises(plots.PlotError):
        plots.need(figs, "out_shot_mv", str(p))


def test_columns_garbled_fails(tmp_path):
    p = tmp_path / "sweep.txt"
    p.write_text("0.6 5.0e-8\n0.7 five\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(p), 2)
