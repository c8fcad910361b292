"""Tests of the model's parts (model/): known answers, both orders where a
worst is picked, and garbled or missing block figures that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks as mb  # noqa: E402
from model.channel import (ModelError, T_FRAME, comparator, sar_search,  # noqa: E402
                           trim_error, v_end, worst)
from model.mc_trim import pedestal_na  # noqa: E402

C = 2.0e-12


# --- the node: C dV/dt = I_net(V)

def test_v_end_constant_current_closed_form():
    # 0.2 nA more skim than detector current for 2 ms on 2 pF: 0.2 V down
    dI = 0.2e-9
    got = v_end(lambda v: -dI, lambda v: C, 1.4)
    assert got == pytest.approx(1.4 - dI * T_FRAME / C, abs=1e-7)
    assert got == pytest.approx(1.2, abs=1e-7)


def test_v_end_sign_of_the_current():
    # more detector current than skim: the node rises by the same amount
    assert v_end(lambda v: 0.2e-9, lambda v: C, 1.0) == pytest.approx(1.2, abs=1e-7)


def test_v_end_voltage_dependent_capacitance_conserves_charge():
    # C(V) = C0 (1 + k V): the charge dQ = C(V) dV over the frame equals I T
    c0, k, i = 2e-12, 0.1, -0.3e-9
    v1 = v_end(lambda v: i, lambda v: c0 * (1 + k * v), 1.4)
    q = c0 * ((v1 - 1.4) + k / 2 * (v1 ** 2 - 1.4 ** 2))
    assert q == pytest.approx(i * T_FRAME, rel=1e-6)


def test_v_end_rejects_a_non_positive_capacitance():
    with pytest.raises(ModelError):
        v_end(lambda v: 0.0, lambda v: 0.0, 1.0)


# --- the search of rtl/skim_ctrl.sv

def linear_v_end(code, half=0, slope=0.05, cross=100.3):
    """A channel whose end voltage falls 50 mV a code and crosses 1.0 V at code
    100.3 (half-LSB: half a code more skim)."""
    return 1.0 + (cross - code - 0.5 * half) * slope


@pytest.mark.parametrize("offset, expected", [(0.0, 100), (0.1, 98), (-0.1, 102),
                                              (0.026, 99), (-0.026, 100)])
def test_sar_with_offset_of_either_sign(offset, expected):
    # CMP = 1 while V_end > 1.0 + offset, i.e. code < 100.3 - offset / 0.05: the
    # search keeps the largest such code
    decide = comparator(1.0, offset)
    final, frames = sar_search(lambda code: decide(linear_v_end(code)))
    assert final == expected
    assert len(frames) == 8
    assert frames[0][0] == 128


def test_sar_frames_follow_the_rtl():
    # the first trials: 128 (CMP 0: too much skim) -> 64 (CMP 1) -> 96 (1) -> 112 (0)
    decide = comparator(1.0, 0.0)
    _, frames = sar_search(lambda code: decide(linear_v_end(code)))
    assert [c for c, _ in frames[:4]] == [128, 64, 96, 112]
    assert [int(b) for _, b in frames[:4]] == [0, 1, 1, 0]


def test_sar_range_ends():
    # a pedestal beyond the range ends on 255 (always too little skim) or 0
    assert sar_search(lambda code: True)[0] == 255
    assert sar_search(lambda code: False)[0] == 0


def test_trim_error_uses_the_half_lsb_in_the_run_frame():
    err, final, v_run, _ = trim_error(linear_v_end, 0.0, 1.0)
    assert final == 100
    # code 100 with the half-LSB on: 1.0 + (100.3 - 100.5) 0.05 = 0.990 V
    assert v_run == pytest.approx(0.990, abs=1e-9)
    assert err == pytest.approx(0.010, abs=1e-9)


# --- picking the worst

def test_worst_in_both_orders():
    assert worst([1.0, 5.0, 3.0]) == (1, 5.0)
    assert worst([5.0, 1.0, 3.0]) == (0, 5.0)
    assert worst([3.0, 1.0, 5.0]) == (2, 5.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ModelError):
        worst([])
    with pytest.raises(ModelError):
        worst([1.0, float("nan")])


# --- one sample's block figures

def synthetic_log(fixed=42e-9, unit=1e-9, idet=50e-9, offset_mv=2.0, cap=2.2e-12):
    """A complete deck log of an ideal array: unary legs of `unit`, ladder
    bits unit/2 .. unit/16, half-LSB unit/32, no dependence on V(INT)."""
    lines = ["fig vrst_v 1.4", "fig vdet_v 1.8", "fig vint_rst_v 1.4",
             f"fig offset_mv {offset_mv}"]
    lines += [f"strobe {x} 1.6" for x in (0, -0.032, -0.016, -0.008, -0.004, -0.002, -0.001)]

    def skim(code, half=0):
        u, n = code >> 4, code & 15
        return fixed + u * unit + n * unit / 16 + half * unit / 32

    for c in list(range(0, 256, 16)) + [129, 130, 132, 136]:
        lines.append(f"leg {c} 0 {skim(c):.9e}")
    lines.append(f"leg 128 1 {skim(128, 1):.9e}")
    for c in (0, 255):
        for v in mb.SWEEP_V:
            lines.append(f"sw {c} {v} {skim(c):.9e} {idet:.9e} 0")
    lines += [f"cac 0.6 {cap}", f"cac 1.4 {cap}"]
    return "\n".join(lines) + "\n"


def blocks(log=None, **kw):
    return mb.read_blocks(log if log is not None else synthetic_log(**kw))


def test_blocks_compose_the_skim_from_the_legs():
    b = blocks()
    assert b.skim(0, 0, 1.0) == pytest.approx(42e-9, rel=1e-9)
    assert b.skim(16 * 3 + 5, 0, 1.2) == pytest.approx(42e-9 + 3e-9 + 5e-9 / 16, rel=1e-9)
    assert b.skim(128, 1, 0.7) == pytest.approx(50e-9 + 1e-9 / 32, rel=1e-9)
    legs = b.leg_figures()
    assert legs["step"] == pytest.approx(1e-9 / 16, rel=1e-6)
    assert legs["range"] == pytest.approx(255e-9 / 16, rel=1e-6)
    assert b.offset == pytest.approx(2e-3)


def test_blocks_end_voltage_in_closed_form():
    # code 128: skim 50 nA, detector 50.1 nA: +0.1 nA for 2 ms on 2.2 pF
    b = blocks(idet=50.1e-9)
    got = v_end(b.i_net(128, 0), b.cap, b.vrst)
    assert got == pytest.approx(1.4 + 0.1e-9 * T_FRAME / 2.2e-12, abs=1e-6)


def test_blocks_trim_known_code():
    # detector 48.0 nA: 42 + 6 = 48 nA at code 96; target 1.0 V from 1.4 V needs
    # 0.4 V x 2.2 pF / 2 ms = 0.44 nA more skim: 7.04 codes above 96 -> 103
    # (V_end 1.0023 V); the run frame adds the half-LSB: 0.46875 nA in all,
    # 1.4 - 0.46875 nA x 2 ms / 2.2 pF = 0.97386 V, 26.1 mV under the target,
    # inside half a step (62.5 pA x 2 ms / 2.2 pF / 2 = 28.4 mV)
    b = blocks(idet=48.0e-9, offset_mv=0.0)
    err, final, v_run, _ = trim_error(lambda c, h: v_end(b.i_net(c, h), b.cap, b.vrst), b.offset)
    assert final == 103
    assert v_run == pytest.approx(1.4 - 0.46875e-9 * T_FRAME / 2.2e-12, abs=1e-6)
    assert err == pytest.approx(0.0261364, abs=1e-6)


@pytest.mark.parametrize("bad", [
    ("fig offset_mv 2.0", "fig offset_mv 2.O"),            # garbled number
    ("fig vrst_v 1.4\n", ""),                                # missing figure
    ("leg 48 0", "leg 48 x"),                                # garbled leg
    ("strobe 0 1.6\n", ""),                                  # a strobe short
    ("cac 1.4", "cac nan"),                                  # not finite
])
def test_garbled_or_missing_figures_fail(bad):
    log = synthetic_log()
    old, new = bad
    assert old in log
    with pytest.raises(mb.BlockError):
        blocks(log=log.replace(old, new, 1))


def test_missing_leg_fails():
    log = "\n".join(ln for ln in synthetic_log().splitlines() if not ln.startswith("leg 136 "))
    with pytest.raises(mb.BlockError):
        blocks(log=log)


def test_missing_or_garbled_sweep_fails():
    log = "\n".join(ln for ln in synthetic_log().splitlines() if not ln.startswith("sw 255 1.0 "))
    with pytest.raises(mb.BlockError):
        blocks(log=log)
    with pytest.raises(mb.BlockError):
        blocks(log=synthetic_log().replace("sw 255 1.4", "sw 255 1.4 1e-9", 1))


def test_false_sink_state_in_a_sweep_fails():
    # a sweep point at 9 uA (an op landed on a false state) is not a figure
    log = synthetic_log()
    line = next(ln for ln in log.splitlines() if ln.startswith("sw 255 1.4 "))
    bad = line.split()
    bad[3] = "8.97e-06"
    with pytest.raises(mb.BlockError):
        blocks(log=log.replace(line, " ".join(bad)))


def test_offset_at_the_bisection_edge_fails():
    with pytest.raises(mb.BlockError):
        blocks(offset_mv=63.5)


def test_unsettled_sink_fails():
    # a sink stuck at a few nA (a false operating point) is not a figure
    with pytest.raises(mb.BlockError):
        blocks(fixed=2e-9)


def test_false_half_lsb_fails():
    # the half-LSB configuration landed on a false state (5 nA): -44 nA of leg
    log = synthetic_log()
    line = next(ln for ln in log.splitlines() if ln.startswith("leg 128 1 "))
    with pytest.raises(mb.BlockError):
        blocks(log=log.replace(line, "leg 128 1 5.09923e-09"))


def test_empty_log_fails():
    with pytest.raises(mb.BlockError):
        blocks(log="")


def test_simulation_errors_are_found():
    assert mb.simulation_errors("ok\nError: no such vector x\n") == ["Error: no such vector x"]
    assert mb.simulation_errors("Note: fine\n") == []


# --- the sample's pedestal

def test_pedestal_uniform_within_ten_percent_and_fixed_by_seed():
    peds = [pedestal_na(s) for s in range(1, 201)]
    assert all(45.0 <= p <= 55.0 for p in peds)
    assert pedestal_na(7) == pedestal_na(7)
    assert len(set(peds)) == len(peds)
    # uniform: both halves of the range are used
    assert min(peds) < 46.0 and max(peds) > 54.0
    assert abs(np.mean(peds) - 50.0) < 0.6
    assert not any(math.isnan(p) for p in peds)


# --- the sample's deck and its second try

def test_false_states_are_told_apart_from_garbled_figures():
    # a false state of the sink earns a second run (sweeps reversed); a
    # garbled or missing figure does not
    with pytest.raises(mb.FalseStateError):
        blocks(fixed=2e-9)
    with pytest.raises(mb.BlockError) as garbled:
        blocks(log=synthetic_log().replace("sw 255 1.4", "sw 255 1.4 1e-9", 1))
    assert not isinstance(garbled.value, mb.FalseStateError)


def test_deck_sweeps_reversed_on_the_second_try(tmp_path, monkeypatch):
    from model import mc_trim
    monkeypatch.setattr(mc_trim, "kit_cells", lambda: "* kit cells\n")
    fwd = mc_trim.write_deck(tmp_path, "h.spice", "n.spice", 50.0).read_text()
    rev = mc_trim.write_deck(tmp_path, "h.spice", "n.spice", 50.0, reversed_sweeps=True).read_text()
    for a, b in zip(mc_trim.SWEEPS_FORWARD, mc_trim.SWEEPS_REVERSED):
        assert f"\n{a}\n" in fwd and f"\n{b}\n" not in fwd
        assert f"\n{b}\n" in rev and f"\n{a}\n" not in rev
    assert fwd.replace("\n", "").count(".include h.spice") == 1


def test_deck_without_its_sweep_lines_fails(tmp_path, monkeypatch):
    from model import mc_trim
    monkeypatch.setattr(mc_trim, "kit_cells", lambda: "* kit cells\n")
    monkeypatch.setattr(mc_trim, "SWEEPS_FORWARD", ("dc vsel 0 99 1", mc_trim.SWEEPS_FORWARD[1]))
    with pytest.raises(ModelError):
        mc_trim.write_deck(tmp_path, "h.spice", "n.spice", 50.0)
