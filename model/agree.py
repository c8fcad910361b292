"""Command bench agree: the model's end voltages against eight transistor frames (row model_agreement)."""

import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.blocks import FalseStateError, number, read_blocks  # noqa: E402
from model.channel import ModelError, V_TARGET, trim_error, v_end  # noqa: E402
from model import mc_trim  # noqa: E402

PED_NA = 50.0
HALF = 1                    # the run frame's half-LSB state, in every frame
CODES_BELOW, CODES_ABOVE = 4, 3
WINDOW = (0.6, 1.4)         # the integrating node's working window (V)
TCK = 62.5e-6               # the 16 kHz clock
FRAME_CYCLES, RESET_CYCLES, INTEG_CYCLES, STROBE_CYCLE = 35, 1, 32, 33
EDGE = 5e-9                 # the sources' edges
TIME_SLACK = 1e-6           # a frame's opening and reading within 1 us of the schedule
VRST_RANGE = (1.2, 1.6)     # a plausible reset level (1.40 V nominal)
VDET_SLACK = 1e-3           # V_DET of the two decks' ops (equal circuits, equal state)
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")
SPICEINIT = mc_trim.SPICEINIT
FRAME_FIELDS = ("dopen_us", "dint_ns", "vrst", "vint_closed", "vint_open", "vend",
                "cmp", "code_seen", "half_seen")


@dataclass
class Frame:
    """One frame of the transistor run (times in s, voltages in V)."""
    n: int
    code: int
    half: int
    topen: float
    tread: float
    vrst: float
    vint_closed: float
    vint_open: float
    vend: float
    cmp: int

    @property
    def t_int(self):
        return self.tread - self.topen


# --- the frames' code sources

def controls(code, half):
    """rtl/skim_ctrl.sv's outputs for a code: therm[i] = (code[7:4] > i),
    b[k] = code[k], half; as {source node: 0 or 1}."""
    code = int(code)
    if not 0 <= code <= 255:
        raise ModelError(f"code {code} outside 0..255")
    if half not in (0, 1):
        raise ModelError(f"half-LSB state {half!r} is not 0 or 1")
    lv = {f"therm{i}_s": int((code >> 4) > i) for i in range(15)}
    lv.update({f"b{k}_s": code >> k & 1 for k in range(4)})
    lv["half_s"] = int(half)
    return lv


def code_sources(schedule):
    """PWL sources for the frames' codes: schedule = [(code, half), ...], one
    a frame; each control stepped at its frame's start (5 ns edges), 0 or
    VDD, for benches/agree.sp's 1 kohm and kit inverters."""
    if not schedule:
        raise ModelError("no frames to run")
    levels = [controls(c, h) for c, h in schedule]
    lines = ["* the frames' codes: " + ", ".join(f"{c} (half {h})" for c, h in schedule)]
    for node in levels[0]:
        pts = [(0.0, levels[0][node])]
        for n in range(1, len(levels)):
            if levels[n][node] != levels[n - 1][node]:
                t = n * FRAME_CYCLES * TCK
                pts += [(t, levels[n - 1][node]), (t + EDGE, levels[n][node])]
        pwl = " ".join(f"{t:.9g} {'{vdd}' if x else 0}" for t, x in pts)
        lines.append(f"V{node} {node} 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def write_frames_deck(run_dir, header, netlist, ped_na, schedule):
    body = (ROOT / "benches/agree.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([
        f"agree frames: the channel's analog blocks at fixed codes, ped_na = {ped_na:.6f}",
        f".include {header}",
        f".include {netlist}",
        mc_trim.kit_cells(KIT_CELLS),
        f".param ped_na={ped_na:.9g}",
        code_sources(schedule),
        body,
    ])
    path = Path(run_dir) / "agree.sp"
    path.write_text(deck)
    (Path(run_dir) / ".spiceinit").write_text(SPICEINIT)
    return path


# ngspice on one deck, as the mismatch bench runs its own.
run_deck = mc_trim.run_ngspice


# --- reading the transistor run

def read_frames(log_text, schedule):
    """The frames of the transistor run, checked against the schedule: every
    frame there once, its times where the schedule puts them, the code and
    half-LSB state on the array's pins those scheduled, V_rst plausible, the
    end voltage inside the window. Returns (frames, vdet_v)."""
    rows, vdet = {}, None
    for ln in log_text.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "frame":
            if len(w) != 2 + len(FRAME_FIELDS):
                raise ModelError(f"garbled frame line: {ln.strip()!r}")
            n = int(number(w[1], "frame number"))
            if n in rows:
                raise ModelError(f"frame {n} twice in the log")
            rows[n] = [number(x, f"frame {n} {f}") for x, f in zip(w[2:], FRAME_FIELDS)]
        elif w[0] == "fig" and len(w) >= 2 and w[1] == "vdet_v":
            if len(w) != 3:
                raise ModelError(f"garbled figure line: {ln.strip()!r}")
            vdet = number(w[2], "vdet_v")
    if vdet is None:
        raise ModelError("figure vdet_v missing from the frames' log")
    if sorted(rows) != list(range(1, len(schedule) + 1)):
        raise ModelError(f"frames {sorted(rows)} in the log, not 1..{len(schedule)}")
    frames = []
    for n, (code, half) in enumerate(schedule, 1):
        d = dict(zip(FRAME_FIELDS, rows[n]))
        t0 = (n - 1) * FRAME_CYCLES * TCK
        topen = t0 + d["dopen_us"] * 1e-6
        tread = topen + INTEG_CYCLES * TCK + d["dint_ns"] * 1e-9
        for what, t, cyc in (("the switch opens", topen, RESET_CYCLES),
                             ("the reading", tread, STROBE_CYCLE)):
            if abs(t - (t0 + cyc * TCK)) > TIME_SLACK:
                raise ModelError(f"frame {n}: {what} at {t:.9g} s, not at cycle {cyc} "
                                 f"({t0 + cyc * TCK:.9g} s): a failed measure or a wrong drive")
        if int(round(d["code_seen"])) != code or int(round(d["half_seen"])) != half:
            raise ModelError(f"frame {n}: the array's pins carried code {d['code_seen']:g} "
                             f"(half {d['half_seen']:g}), not the scheduled {code} (half {half})")
        if not VRST_RANGE[0] <= d["vrst"] <= VRST_RANGE[1]:
            raise ModelError(f"frame {n}: V_rst {d['vrst']:.4f} V outside {VRST_RANGE}")
        if not WINDOW[0] <= d["vend"] <= WINDOW[1]:
            raise ModelError(f"frame {n} (code {code}): V(INT) ends at {d['vend']:.4f} V, "
                             f"outside the {WINDOW[0]}-{WINDOW[1]} V window")
        frames.append(Frame(n=n, code=code, half=half, topen=topen, tread=tread,
                            vrst=d["vrst"], vint_closed=d["vint_closed"],
                            vint_open=d["vint_open"], vend=d["vend"],
                            cmp=int(round(d["cmp"]))))
    return frames, vdet


# --- the comparison

def compare(v_transistor, v_model):
    """Differences transistor - model (V), the index of the largest |difference|
    (the first of equal ones) and that |difference| (V). Raises on curves of
    unequal or zero length or a value that is not a number."""
    a = [float(x) for x in v_transistor]
    b = [float(x) for x in v_model]
    if not a or len(a) != len(b):
        raise ModelError(f"curves of {len(a)} and {len(b)} points")
    if not (all(map(math.isfinite, a)) and all(map(math.isfinite, b))):
        raise ModelError("a curve's value is not a number")
    diffs = [x - y for x, y in zip(a, b)]
    mags = [abs(d) for d in diffs]
    i = int(np.argmax(mags))
    return diffs, i, mags[i]


def choose_codes(trimmed, below=CODES_BELOW, above=CODES_ABOVE):
    """trimmed-below .. trimmed+above, shifted to stay inside 0..255."""
    lo = min(max(trimmed - below, 0), 255 - below - above)
    return list(range(lo, lo + below + above + 1))


def model_v_end(b, frame):
    """The model's end voltage under the frame's conditions."""
    return v_end(b.i_net(frame.code, frame.half), b.cap, frame.vrst, frame.t_int)


def block_figures(run_dir, header, netlist, ped_na):
    """The corner's nominal block figures, as bench mc_trim takes them (its
    sweeps once more from the other end on a false state)."""
    log = mc_trim.run_ngspice(mc_trim.write_deck(run_dir, header, netlist, ped_na))
    try:
        return read_blocks(log), 0
    except FalseStateError as e:
        print(f"agree: {e}; the block sweeps again from the other end", file=sys.stderr)
        log = mc_trim.run_ngspice(mc_trim.write_deck(run_dir, header, netlist, ped_na,
                                                     reversed_sweeps=True))
        return read_blocks(log), 1


def _child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as e:
        print(f"agree: the signoff environment is incomplete: {e}", file=sys.stderr)
        return 2
    try:
        cpu0 = _child_cpu()
        b, reversed_sweeps = block_figures(run_dir, header, netlist, PED_NA)
        cpu1 = _child_cpu()

        def v_end_of(code, half):
            return v_end(b.i_net(code, half), b.cap, b.vrst)

        _err, trimmed, _v_run, _frames = trim_error(v_end_of, b.offset, V_TARGET)
        codes = choose_codes(trimmed)
        for c in codes:
            v = v_end_of(c, HALF)
            if not WINDOW[0] < v < WINDOW[1]:
                raise ModelError(f"code {c}: the model ends at {v:.4f} V, outside the window")
        schedule = [(c, HALF) for c in codes]
        log = run_deck(write_frames_deck(run_dir, header, netlist, PED_NA, schedule))
        cpu2 = _child_cpu()
        frames, vdet_run = read_frames(log, schedule)
        if abs(vdet_run - b.vdet) > VDET_SLACK:
            # R_bol's rail is V_DET + 0.5 V in both decks: the same V_DET, the same pedestal
            raise ModelError(f"V_DET {vdet_run:.5f} V in the frames, {b.vdet:.5f} V in the block "
                             "deck: not the same pedestal")
        v_model = [model_v_end(b, f) for f in frames]
        diffs, worst, max_diff = compare([f.vend for f in frames], v_model)
        # for information: the model alone, as bench mc_trim uses it (the
        # block deck's own V_rst, 32 cycles), against the same frames
        v_own = [v_end_of(f.code, f.half) for f in frames]
        _d, _i, max_diff_own = compare([f.vend for f in frames], v_own)
    except ModelError as e:
        print(f"agree: {e}", file=sys.stderr)
        return 1

    print(f"agree at {corner or 'this corner'}, ped_na {PED_NA:g}, half-LSB {'on' if HALF else 'off'}; "
          f"model trimmed code {trimmed}")
    print("frame code  V_rst(run)  V(INT) open  T_int(ms)  V_end transistor  V_end model  "
          "residual tr/model (mV)  diff (mV)  CMP")
    for f, vm, d in zip(frames, v_model, diffs):
        print(f"{f.n:5d} {f.code:4d}  {f.vrst:.5f}     {f.vint_open:.5f}    {f.t_int * 1e3:.6f}  "
              f"{f.vend:.5f}           {vm:.5f}      {(f.vend - V_TARGET) * 1e3:8.2f} / "
              f"{(vm - V_TARGET) * 1e3:8.2f}      {d * 1e3:7.2f}   {f.cmp}")
    figures = {
        "max_diff_mv": max_diff * 1e3,
        "worst_code": frames[worst].code,
        "max_diff_own_mv": max_diff_own * 1e3,
        "code_trim": trimmed,
        "ped_na": PED_NA,
        "vrst_blocks_v": b.vrst,
        "vdet_blocks_v": b.vdet,
        "vdet_frames_v": vdet_run,
        "c_int_pf": b.cap(1.0) * 1e12,
        "sweeps_reversed": reversed_sweeps,
    }
    for f, vm, d in zip(frames, v_model, diffs):
        figures[f"frame{f.n}_code"] = f.code
        figures[f"frame{f.n}_tr_v"] = f.vend
        figures[f"frame{f.n}_model_v"] = vm
        figures[f"frame{f.n}_diff_mv"] = d * 1e3
    figures["cpu_blocks_s"] = cpu1 - cpu0
    figures["cpu_frames_s"] = cpu2 - cpu1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
