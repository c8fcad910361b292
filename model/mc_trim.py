"""Command bench mc_trim: one mismatch sample's error after trim, on the model (row mismatch_yield)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.blocks import FalseStateError, read_blocks, simulation_errors  # noqa: E402
from model.channel import ModelError, V_TARGET, trim_error, v_end  # noqa: E402

PED_NOMINAL_NA = 50.0
PED_SPREAD = 0.10
ERROR_BOUND_MV = 100.0
KIT_CELLS = ("sky130_fd_sc_hd__buf_1",)
# ngspice's start-up settings for the sample's deck: one thread, ten digits
# in the figures it echoes. Not ngbehavior=hsa nor ng_nomodcheck: with them
# the deck's ops took ~3 times the Newton work and landed on false states of
# the sink in 5 of 50 samples at slow_cold (a skim of 5-9 nA or uA), which
# ngspice's default behaviour, as signoff's own runs have it, did not.
SPICEINIT = "set num_threads=1\nset numdgt=10\n"


def pedestal_na(seed):
    """The sample's pedestal (nA): uniform over 50 nA +-10%, seeded by the
    sample's seed alone, so a sample keeps its pedestal at every corner. A
    nominal run (no sample: seed None) takes the nominal 50 nA."""
    if seed is None:
        return PED_NOMINAL_NA
    rng = np.random.default_rng([int(seed), 0x5C1A])
    return PED_NOMINAL_NA * (1.0 + PED_SPREAD * rng.uniform(-1.0, 1.0))


def kit_cells(names=KIT_CELLS):
    """The kit's SPICE of the standard cells that the deck uses."""
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = lib.read_text().splitlines()
    out = []
    for name in names:
        start = [i for i, ln in enumerate(text) if ln.split()[:2] == [".subckt", name]]
        if len(start) != 1:
            raise ModelError(f"{name} not found once in {lib}")
        i = start[0]
        while not text[i].lower().startswith(".ends"):
            out.append(text[i])
            i += 1
        out.append(text[i])
    return "\n".join(out) + "\n"


# The deck's two dc sweeps, and the same run from the other end. ngspice
# takes each sweep point from the last one's solution; where Newton fails
# there, gmin and source stepping now and then settle on a false state of the
# sink (2 of 50 samples at slow_cold), a state that the same point reached
# from the other side does not take.
SWEEPS_FORWARD = ("dc vsel 0 21 1", "dc vint 0.6 1.4 0.4 vsel 0 22 22")
SWEEPS_REVERSED = ("dc vsel 21 0 -1", "dc vint 1.4 0.6 -0.4 vsel 22 0 -22")


def write_deck(run_dir, header, netlist, ped_na, reversed_sweeps=False):
    body = (ROOT / "benches/mc_blocks.sp").read_text().split("\n", 1)[1]
    for fwd, rev in zip(SWEEPS_FORWARD, SWEEPS_REVERSED):
        if body.count(f"\n{fwd}\n") != 1:
            raise ModelError(f"benches/mc_blocks.sp: the sweep line {fwd!r} is not there once")
        if reversed_sweeps:
            body = body.replace(f"\n{fwd}\n", f"\n{rev}\n")
    deck = "\n".join([
        f"mc_trim sample: every block of the channel, one draw, ped_na = {ped_na:.6f}",
        f".include {header}",
        f".include {netlist}",
        kit_cells(),
        f".include {ROOT / 'benches/code_drive.inc'}",
        f".param ped_na={ped_na:.9g}",
        body,
    ])
    path = Path(run_dir) / "mc_blocks.sp"
    path.write_text(deck)
    (Path(run_dir) / ".spiceinit").write_text(SPICEINIT)
    return path


def run_ngspice(deck):
    """ngspice on one deck in its folder (log in DECK.log, notes in DECK.err);
    a non-zero exit or an error line in either fails the run."""
    run_dir = deck.parent
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log = proc.stdout  # the figures; ngspice's notes and warnings go to stderr
    (run_dir / f"{deck.stem}.log").write_text(log)
    (run_dir / f"{deck.stem}.err").write_text(proc.stderr)
    if proc.returncode != 0:
        raise ModelError(f"ngspice exited with {proc.returncode} on {deck.name} (log: {run_dir / (deck.stem + '.log')})")
    errors = simulation_errors(log) + simulation_errors(proc.stderr)
    if errors:
        raise ModelError(f"ngspice on {deck.name}: " + "; ".join(errors[:3]))
    return log


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        seed_text = os.environ["SIGNOFF_SEED"].strip()
        seed = int(seed_text) if seed_text else None
    except (KeyError, ValueError) as e:
        print(f"mc_trim: the signoff environment is incomplete: {e}", file=sys.stderr)
        return 2
    try:
        ped = pedestal_na(seed)
        reversed_sweeps = 0
        log = run_ngspice(write_deck(run_dir, header, netlist, ped))
        try:
            b = read_blocks(log)
        except FalseStateError as e:
            # once more with the sweeps run from the other end; a second
            # false state fails the sample
            print(f"mc_trim: {e}; the sweeps again from the other end", file=sys.stderr)
            reversed_sweeps = 1
            log = run_ngspice(write_deck(run_dir, header, netlist, ped, reversed_sweeps=True))
            b = read_blocks(log)

        def v_end_of(code, half):
            return v_end(b.i_net(code, half), b.cap, b.vrst)

        err, final, v_run, frames = trim_error(v_end_of, b.offset, V_TARGET)
        legs = b.leg_figures()
    except ModelError as e:
        print(f"mc_trim: {e}", file=sys.stderr)
        return 1
    if not np.isfinite(err):
        print("mc_trim: the error after trim is not a number", file=sys.stderr)
        return 1

    for n, (code, cmp) in enumerate(frames, 1):
        print(f"search frame {n}: code {code}, V_end {v_end_of(code, 0):.4f} V, CMP {int(cmp)}")
    print(f"run frame: code {final}, half-LSB on, V_end {v_run:.4f} V")
    figures = {
        "within": int(err * 1e3 <= ERROR_BOUND_MV),
        "error_mv": err * 1e3,
        "code_final": final,
        "ped_na": ped,
        "offset_mv": b.offset * 1e3,
        "vrst_v": b.vrst,
        "vdet_v": b.vdet,
        "c_int_pf": b.cap(1.0) * 1e12,
        "idet_na": float(np.interp(1.0, b.v, b.idet)) * 1e9,
        "fixed_na": legs["fixed"] * 1e9,
        "unary_min_pa": min(legs["unary"]) * 1e12,
        "unary_max_pa": max(legs["unary"]) * 1e12,
        "leg_b3_pa": legs["bits"][3] * 1e12,
        "leg_b2_pa": legs["bits"][2] * 1e12,
        "leg_b1_pa": legs["bits"][1] * 1e12,
        "leg_b0_pa": legs["bits"][0] * 1e12,
        "leg_half_pa": legs["half"] * 1e12,
        "lsb_pa": legs["step"] * 1e12,
        "range_na": legs["range"] * 1e9,
        "sup255_pa": (legs["i255"] - b.i255_sweep) * 1e12,
        "sweeps_reversed": reversed_sweeps,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
