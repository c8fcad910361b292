"""Tests of the agreement bench (model/agree.py): the comparison on curves
with known differences, in both orders wherever it picks a worst; the
frames' code drive; the frames' log against its schedule; the whole command
on known-answer logs (tests/cases/agree/: blocks.txt, frames.txt), with missing or garbled
transistor or model figures, which must fail. No ngspice."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import agree  # noqa: E402
from model import mc_trim  # noqa: E402
from model.blocks import read_blocks  # noqa: E402
from model.channel import ModelError  # noqa: E402

CASES = ROOT / "tests/cases/agree"
BLOCKS_LOG = (CASES / "blocks.txt").read_text()
FRAMES_LOG = (CASES / "frames.txt").read_text()
# the known answers of the two logs (their header comments)
SCHEDULE = [(c, 1) for c in range(125, 133)]
OFFSETS_MV = [1.0, -2.0, 3.0, -12.5, 4.0, 0.0, -1.0, 2.0]
C_KA, IDET_KA, VRST_RUN, T_KA = 2.5e-12, 49.6e-9, 1.39, 2e-3 - 20e-9


def skim_ka(code, half):
    return 42e-9 + (code >> 4) * 1e-9 + (code & 15) * 1e-9 / 16 + half * 1e-9 / 32


# --- the comparison

def test_compare_known_difference():
    diffs, i, mx = agree.compare([1.20, 1.10, 1.00], [1.19, 1.13, 1.00])
    assert diffs == pytest.approx([0.01, -0.03, 0.0], abs=1e-12)
    assert i == 1
    assert mx == pytest.approx(0.03, abs=1e-12)


@pytest.mark.parametrize("tr, model, worst_i, worst", [
    ([1.03, 1.00], [1.00, 1.02], 0, 0.03),    # larger positive first, smaller negative after
    ([1.00, 1.03], [1.02, 1.00], 1, 0.03),    # the same, swapped
    ([0.97, 1.00], [1.00, 0.98], 0, 0.03),    # larger negative first, smaller positive after
    ([1.00, 0.97], [0.98, 1.00], 1, 0.03),    # the same, swapped
])
def test_compare_picks_the_largest_magnitude_in_both_orders(tr, model, worst_i, worst):
    _, i, mx = agree.compare(tr, model)
    assert i == worst_i
    assert mx == pytest.approx(worst, abs=1e-12)
    # the curves' roles swapped: the differences change sign, the worst stays
    d2, i2, mx2 = agree.compare(model, tr)
    assert (i2, mx2) == (i, pytest.approx(mx, abs=1e-12))
    assert d2[i2] == pytest.approx(-agree.compare(tr, model)[0][i], abs=1e-12)


@pytest.mark.parametrize("tr, model", [
    ([], []),
    ([1.0, 1.1], [1.0]),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, float("inf")]),
    ([1.0, "x"], [1.0, 1.0]),
])
def test_compare_rejects_missing_or_garbled_curves(tr, model):
    with pytest.raises((ModelError, ValueError)):
        agree.compare(tr, model)


# --- the code drive

def test_controls_follow_the_logic():
    lv = agree.controls(143, 1)   # 0x8F: upper nibble 8, lower 15
    assert [lv[f"therm{i}_s"] for i in range(15)] == [1] * 8 + [0] * 7
    assert [lv[f"b{k}_s"] for k in range(4)] == [1, 1, 1, 1]
    assert lv["half_s"] == 1
    lv = agree.controls(144, 0)   # 0x90: upper nibble 9, lower 0
    assert [lv[f"therm{i}_s"] for i in range(15)] == [1] * 9 + [0] * 6
    assert [lv[f"b{k}_s"] for k in range(4)] == [0, 0, 0, 0]
    assert lv["half_s"] == 0
    lv = agree.controls(5, 0)     # b0 and b2: the bit order
    assert [lv[f"b{k}_s"] for k in range(4)] == [1, 0, 1, 0]


@pytest.mark.parametrize("code, half", [(256, 1), (-1, 0), (100, 2)])
def test_controls_reject_impossible_codes(code, half):
    with pytest.raises(ModelError):
        agree.controls(code, half)


def _pwl(sources, node):
    m = re.search(rf"^V{node} {node} 0 pwl\(([^)]*)\)$", sources, re.M)
    assert m, node
    w = m.group(1).split()
    return [(float(t), x) for t, x in zip(w[0::2], w[1::2])]


def test_code_sources_step_at_each_frames_start():
    src = agree.code_sources([(143, 1), (144, 1), (144, 0)])
    tf = 35 * 62.5e-6
    # therm8 rises at the second frame's start, 5 ns edge
    assert _pwl(src, "therm8_s") == [(0.0, "0"), (pytest.approx(tf), "0"),
                                     (pytest.approx(tf + 5e-9), "{vdd}")]
    # b0 falls there; half falls at the third frame's start
    assert _pwl(src, "b0_s")[1:] == [(pytest.approx(tf), "{vdd}"), (pytest.approx(tf + 5e-9), "0")]
    assert _pwl(src, "half_s")[1:] == [(pytest.approx(2 * tf), "{vdd}"),
                                       (pytest.approx(2 * tf + 5e-9), "0")]
    # therm0 never moves
    assert _pwl(src, "therm0_s") == [(0.0, "{vdd}")]


def test_code_sources_drive_every_node_that_the_deck_has():
    deck = (ROOT / "benches/agree.sp").read_text()
    src = agree.code_sources([(100, 1)])
    nodes = re.findall(r"^V(\S+) \1 0 pwl", src, re.M)
    assert len(nodes) == 20
    for node in nodes:
        assert re.search(rf"^R\S+ {node} ", deck, re.M), node


def test_the_decks_frame_line_has_the_fields_that_are_read():
    deck = (ROOT / "benches/agree.sp").read_text()
    m = re.search(r'^\s*echo "frame \$n ((?:\$&\w+ ?)+)"', deck, re.M)
    assert m
    assert len(m.group(1).split()) == len(agree.FRAME_FIELDS)


def test_choose_codes():
    assert agree.choose_codes(143) == list(range(139, 147))
    assert agree.choose_codes(2) == list(range(0, 8))
    assert agree.choose_codes(254) == list(range(248, 256))


def test_frames_deck_holds_header_netlist_and_sources_once(tmp_path, monkeypatch):
    monkeypatch.setattr(mc_trim, "kit_cells", lambda names=None: "* kit cells\n")
    text = agree.write_frames_deck(tmp_path, "h.spice", "n.spice", 50.0, SCHEDULE).read_text()
    assert text.count(".include h.spice") == 1 and text.count(".include n.spice") == 1
    assert text.count("Vtherm0_s ") == 1 and ".param ped_na=50" in text
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


# --- the transistor run's log

def test_read_frames_known_answer():
    frames, vdet = agree.read_frames(FRAMES_LOG, SCHEDULE)
    assert vdet == pytest.approx(1.8)
    assert [f.code for f in frames] == list(range(125, 133))
    assert all(f.half == 1 for f in frames)
    assert frames[3].vrst == pytest.approx(VRST_RUN)
    assert frames[2].t_int == pytest.approx(T_KA, abs=1e-12)
    assert frames[0].topen == pytest.approx(62.5034e-6, abs=1e-12)
    assert frames[7].topen == pytest.approx(7 * 35 * 62.5e-6 + 62.5034e-6, abs=1e-12)


def _replace_field(log, frame, field, value):
    out = []
    for ln in log.splitlines():
        w = ln.split()
        if w[:2] == ["frame", str(frame)]:
            w[2 + agree.FRAME_FIELDS.index(field)] = value
            ln = " ".join(w)
        out.append(ln)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("bad", [
    lambda s: _replace_field(s, 3, "vend", "1.0x5"),                        # garbled number
    lambda s: _replace_field(s, 3, "vrst", "nan"),                          # not finite
    lambda s: "\n".join(ln for ln in s.splitlines() if not ln.startswith("frame 5 ")),  # missing frame
    lambda s: s + "frame 2 62.5 -20 1.39 1.39 1.3898 1.14 1 126 1\n",       # a frame twice
    lambda s: s.replace("fig vdet_v 1.8\n", ""),                            # missing figure
    lambda s: s.replace("fig vdet_v 1.8", "fig vdet_v"),                    # garbled figure
    lambda s: re.sub(r"^(frame 6 .*) 1$", r"\1", s, flags=re.M),            # a field short
    lambda s: _replace_field(s, 2, "code_seen", "127"),                     # wrong code on the pins
    lambda s: _replace_field(s, 2, "half_seen", "0"),                       # wrong half-LSB
    lambda s: _replace_field(s, 4, "dopen_us", "-125000"),                  # a failed measure's old value
    lambda s: _replace_field(s, 4, "dint_ns", "15625"),                     # read a cycle late
    lambda s: _replace_field(s, 8, "vend", "0.58"),                         # ends outside the window
    lambda s: _replace_field(s, 1, "vrst", "0.9"),                          # implausible V_rst
    lambda s: "",                                                           # empty log
])
def test_garbled_or_missing_transistor_figures_fail(bad):
    with pytest.raises(ModelError):
        agree.read_frames(bad(FRAMES_LOG), SCHEDULE)


# --- the model under the frames' conditions

def test_model_end_voltage_known_answer_uses_the_runs_conditions():
    b = read_blocks(BLOCKS_LOG)
    frames, _ = agree.read_frames(FRAMES_LOG, SCHEDULE)
    for f in frames:
        expect = VRST_RUN + (IDET_KA - skim_ka(f.code, 1)) * T_KA / C_KA
        assert agree.model_v_end(b, f) == pytest.approx(expect, abs=1e-7)
    # V_rst from the run (1.39 V), not the blocks' 1.4 V: 10 mV apart
    assert agree.model_v_end(b, frames[0]) == pytest.approx(1.1950019, abs=1e-6)


def test_max_difference_known_answer():
    b = read_blocks(BLOCKS_LOG)
    frames, _ = agree.read_frames(FRAMES_LOG, SCHEDULE)
    diffs, i, mx = agree.compare([f.vend for f in frames], [agree.model_v_end(b, f) for f in frames])
    assert [d * 1e3 for d in diffs] == pytest.approx(OFFSETS_MV, abs=1e-3)
    assert i == 3 and frames[i].code == 128
    assert mx * 1e3 == pytest.approx(12.5, abs=1e-3)


# --- the whole command on the known-answer logs

@pytest.fixture
def command(tmp_path, monkeypatch):
    """main() with the two ngspice runs replaced by the known-answer logs."""
    logs = {"blocks": BLOCKS_LOG, "frames": FRAMES_LOG, "fail": None}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(mc_trim, "write_deck", lambda d, h, n, p, reversed_sweeps=False: Path(d) / "mc_blocks.sp")

    def blocks_run(_deck):
        if logs["fail"] == "blocks":
            raise ModelError("ngspice exited with 1")
        return logs["blocks"]

    def frames_run(_deck):
        if logs["fail"] == "frames":
            raise ModelError("ngspice exited with 1")
        return logs["frames"]

    def frames_deck(d, h, n, p, schedule):
        assert schedule == SCHEDULE   # the codes around the model's trimmed code 129
        return Path(d) / "agree.sp"

    monkeypatch.setattr(mc_trim, "run_ngspice", blocks_run)
    monkeypatch.setattr(agree, "write_frames_deck", frames_deck)
    monkeypatch.setattr(agree, "run_deck", frames_run)
    return logs


def test_command_prints_the_known_figures(command, capsys):
    assert agree.main() == 0
    out = capsys.readouterr().out
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert float(figs["max_diff_mv"]) == pytest.approx(12.5, abs=1e-3)
    assert int(figs["worst_code"]) == 128
    assert int(figs["code_trim"]) == 129
    # the model alone (V_rst 1.4 V, 2.000 ms): 10 mV more, and 3.5 uV for the
    # 20 ns, at frame 4: |-12.5 - 10 + 0.0035| mV
    assert float(figs["max_diff_own_mv"]) == pytest.approx(22.4966, abs=1e-3)
    for n, off in enumerate(OFFSETS_MV, 1):
        assert float(figs[f"frame{n}_diff_mv"]) == pytest.approx(off, abs=1e-3)
        assert int(figs[f"frame{n}_code"]) == 124 + n


@pytest.mark.parametrize("case", ["garbled frames", "missing frame", "garbled blocks",
                                  "missing block figure", "frames run fails", "blocks run fails",
                                  "another pedestal"])
def test_command_fails_on_missing_or_garbled_figures(command, case, capsys):
    if case == "another pedestal":
        # V_DET 10 mV apart: the frames did not carry the blocks' pedestal
        command["frames"] = FRAMES_LOG.replace("fig vdet_v 1.8", "fig vdet_v 1.81")
    elif case == "garbled frames":
        command["frames"] = _replace_field(FRAMES_LOG, 5, "vend", "0.99.9")
    elif case == "missing frame":
        command["frames"] = "\n".join(ln for ln in FRAMES_LOG.splitlines() if not ln.startswith("frame 8 "))
    elif case == "garbled blocks":
        command["blocks"] = BLOCKS_LOG.replace("leg 48 0", "leg 48 x", 1)
    elif case == "missing block figure":
        command["blocks"] = BLOCKS_LOG.replace("fig vrst_v 1.4\n", "")
    elif case == "frames run fails":
        command["fail"] = "frames"
    else:
        command["fail"] = "blocks"
    assert agree.main() != 0
    assert "max_diff_mv" not in capsys.readouterr().out


def test_command_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agree.main() != 0
