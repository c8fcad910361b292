"""mirror_array: the common-centroid unit grid with its dummy ring and switch bank."""

from prims import (
    Drawing, GATE_CONT, SDH, cut_array, gate_contacts, hwire, li_m1_strip,
    mos, stack, vwire, left_edge)


# The common-centroid grid of netlist/mirror_array.spice, written out: 5 rows
# x 27 columns of units, each unit a column of its three series pieces
# (W 1.42, L 19, channel vertical: drain at the top, source at the bottom),
# a ring of one-piece dummies around it, and the 40 steering switches in a
# bank below the ring. Between the unit columns run p+ tap strips (every
# n-diffusion 0.64 um from one, contacted every 8 um: LU.2), and the VSS
# terminals (unit sources, dummies) land on them in li. Between the rows are
# the routing channels: met2 tracks, the upper ones for the sources of the
# row above, the lower ones for the drains of the row below.

GRID_TABLE = """
r0  A   F   R   R   F   R   F   R   R   F   R  S1  Ha B1a  Ta  S3   F   R   R   F   R   F   R   R   F   R   A
r1  A   F   R   R   F   F   R   R   F   R B3a U10  U6  U2  U8 U12 B2a   F   R   F   F   R   R   F   F   R   A
r2  A   R   F   F   R   R   F   F   R B0a U14  U4  U0  LR  U1  U5 LR3 B0b   R   F   F   R   R   F   F   R   A
r3  A   R   F   F   R   R   F   F   R   F B2b U13  U9  U3  U7 U11 B3b   R   F   R   R   F   F   R   R   F   A
r4  A   R   F   R   R   F   R   F   R   R   F  S4  LU B1b  Hb  S2   R   F   R   R   F   R   F   R   R   F   A
"""

# Ladder units (drain, source), as in the netlist's M-2M divider. b3's shunt
# hangs on its own root NR3 (LR3: three pieces in parallel), the rest of the
# ladder on NL0 (the centre slot's two pieces and the unit LU); the
# termination Ta is one unit.
LADDER = {
    "B3a": ("M3", "NR3"), "B3b": ("NB3", "M3"), "S1": ("N2", "NL0"),
    "B2a": ("M2", "N2"), "B2b": ("NB2", "M2"), "S2": ("N3", "N2"),
    "B1a": ("M1", "N3"), "B1b": ("NB1", "M1"), "S3": ("N4", "N3"),
    "B0a": ("M0", "N4"), "B0b": ("NB0", "M0"), "S4": ("N5", "N4"),
    "Ha": ("MH", "N5"), "Hb": ("NH", "MH"), "Ta": ("DUMPX", "N5"),
    "LU": ("NL0", "VSS"),
}
LEG_DRAIN = {"R": "REFX", "F": "SUMX", "A": "IAUX"}

# Steering switches: leg node -> (skim gate, dump gate), nfet W 0.42 L 1.
STEERED = [(f"NU{k}", f"T{k}", f"TB{k}") for k in range(15)] + \
    [(f"NB{i}", f"B{i}", f"BB{i}") for i in range(4)] + [("NH", "HALF", "HALFB")]

GLOBAL = ["REFX", "SUMX", "IAUX", "DUMPX"]   # nets on the left trunks (met3)

P = 3.0            # column pitch
WU, LU_ = 1.42, 19.0
ROW_H = 4 * SDH + 3 * LU_      # one unit: 58.6
PIECE_H = 2 * SDH + LU_        # one dummy piece: 19.8
TRK = 0.6          # met2 track pitch in the channels
TAPX = (2.06, 2.36)            # tap strip, from the column's diffusion edge
STUB_C = 0.71      # terminal stub (met1) x, from the column's diff edge
STUB_R = 1.72      # right strap / stub x (inner nodes of the root slots)
M3_OFF = [0.2, 0.95, 1.7, 2.45]  # met3 track offsets in a column


def parse_grid():
    slots = {}
    for line in GRID_TABLE.strip().splitlines():
        f = line.split()
        r = int(f[0][1:])
        for c, tag in enumerate(f[1:]):
            slots[(r, c)] = tag
    assert len(slots) == 135
    return slots


def slot_plan(tag):
    """(sd nets bottom..top [4], gate nets [3]) of a unit slot. None: an
    uncontacted node between series pieces."""
    vg3 = ["VG"] * 3
    if tag in LEG_DRAIN:
        return ["VSS", None, None, LEG_DRAIN[tag]], vg3
    if tag.startswith("U"):
        return ["VSS", None, None, "NU" + tag[1:]], vg3
    if tag in LADDER:
        dn, sn = LADDER[tag]
        return [sn, None, None, dn], vg3
    raise ValueError(tag)


def draw():
    d = Drawing("mirror_array")
    slots = parse_grid()
    cols = list(range(-1, 28))
    x0 = {c: 3.0 + (c + 1) * P for c in cols}     # diffusion left edge

    # ---- what each row puts in the channels -------------------------------
    # plans[(r, c)] = (sd nets, gate nets, kind) for r in -1..5
    plans = {}
    for r in range(-1, 6):
        for c in cols:
            if r in (-1, 5) or c in (-1, 27):
                plans[(r, c)] = (["VSS", "VSS"], ["VSS"], "dummy")
    for (r, c), tag in slots.items():
        if tag == "LR" and c == 13:
            # centre slot: the inner dummy piece, then two root pieces
            plans[(r, c)] = (["VSS", "VSS", "NL0", "VSS"], ["VSS", "VG", "VG"], "unit")
        elif tag == "LR3":
            plans[(r, c)] = (["VSS", "NR3", "VSS", "NR3"], ["VG", "VG", "VG"], "unit")
        else:
            sdn, gn = slot_plan(tag)
            plans[(r, c)] = (sdn, gn, "unit")

    # terminals into the channels: channel k lies between row k-1 (above)
    # and row k (below); group "lo" = drains of row k, "up" = sources of row
    # k-1. Each: (net, x of the stub)
    term = {(k, g): [] for k in range(6) for g in ("lo", "up")}
    for (r, c), (sdn, gn, kind) in plans.items():
        if kind != "unit":
            continue
        top, bot = sdn[-1], sdn[0]
        if top != "VSS":
            term[(r, "lo")].append((top, x0[c] + STUB_C))
        if bot != "VSS":
            term[(r + 1, "up")].append((bot, x0[c] + STUB_C))
        inner = [n for n in sdn[1:-1] if n not in (None, "VSS")]
        for n in set(inner):
            if n != top:     # an inner node not joined to the top: own stub up
                term[(r, "lo")].append((n, x0[c] + STUB_R))

    # ---- the switch bank: one pair a column, c4..c23, in the order of the
    # legs' columns so the jogs stay short
    def leg_pos(net):
        for (k, g), lst in term.items():
            for n, x in lst:
                if n == net:
                    return x, k
        raise KeyError(net)
    steered = sorted(STEERED, key=lambda s: (leg_pos(s[0])[0], leg_pos(s[0])[1]))
    bank_cols = list(range(4, 24))
    bank = {s[0]: (bank_cols[i], s) for i, s in enumerate(steered)}
    m3x = {}          # local net -> met3 track x
    m3_used = []      # (x, k_top, k_bottom)
    KB = 7            # "channel index" of the bank
    for net, (c, s) in bank.items():
        x = x0[c] + M3_OFF[1]
        k = leg_pos(net)[1]
        m3x[net] = x
        m3_used.append((x, k, KB))

    # ladder nets (terminals in several channels) get a met3 track near them
    local = {}
    for (k, g), lst in term.items():
        for n, x in lst:
            if n in GLOBAL or n in bank:
                continue
            local.setdefault(n, []).append((k, x))
    cand = sorted(x0[c] + o for c in cols for o in M3_OFF)
    for net in sorted(local, key=lambda n: -len(local[n])):
        ks = [k for k, _ in local[net]]
        k1, k2 = min(ks), max(ks)
        xm = sum(x for _, x in local[net]) / len(local[net])
        for x in sorted(cand, key=lambda v: abs(v - xm)):
            if all(abs(x - ux) > 0.05 or k2 < a - 0.5 or k1 > b + 0.5 for ux, a, b in m3_used):
                m3x[net] = x
                m3_used.append((x, k1, k2))
                break
        else:
            raise RuntimeError("no met3 track for " + net)

    # ---- left trunks (met3) for the global nets, outside the tap ring
    xleft = min(x0.values()) - 1.2         # inner left edge of the tap ring
    trunk = {"DUMPX": xleft - 3.6, "IAUX": xleft - 2.8, "REFX": xleft - 2.0, "SUMX": xleft - 1.2}

    # ---- track assignment in each channel group (left-edge)
    segs = {}
    for (k, g), lst in term.items():
        nets = {}
        for n, x in lst:
            nets.setdefault(n, []).append(x)
        items = []
        for n, xs in nets.items():
            if n in trunk:
                lo, hi = trunk[n], max(xs)
            else:
                lo, hi = min(xs + [m3x[n]]), max(xs + [m3x[n]])
            items.append((lo, hi, n, xs))
        if (k, g) == (0, "up"):
            items.append((xleft - 0.5, max(x0.values()) + 0.5, "VG", []))
        items.sort()
        out = [(t, lo, hi, n, xs) for t, (lo, hi, n, xs)
               in zip(left_edge([(lo, hi) for lo, hi, _, _ in items]), items)]
        segs[(k, g)] = (max([o[0] for o in out], default=-1) + 1, out)

    # ---- vertical placement (y grows upward; built from the top down)
    y = 0.0
    ytop_ring = y
    y -= 2.0                       # top tap ring band
    rows_y = {}                    # row -> (bottom, top) of its diffusion
    chan_y = {}                    # channel -> (bottom, top)
    for r in range(-1, 6):
        h = PIECE_H if r in (-1, 5) else ROW_H
        rows_y[r] = (y - h, y)
        y -= h
        if r < 5:
            k = r + 1
            nu, nl = segs[(k, "up")][0], segs[(k, "lo")][0]
            hc = 0.9 + nu * TRK + 0.6 + nl * TRK + 0.9
            chan_y[k] = (y - hc, y)
            y -= hc
    y_array_bottom = y
    y -= 1.0
    y_sumx = y                      # bank SUMX bus
    y -= 1.2
    pair_top = y
    PAIR_H = 3 * SDH + 2 * 1.0
    pair_bot = pair_top - PAIR_H
    y = pair_bot - 1.2
    y_dumpx = y
    y -= 1.5
    ybot_ring = y - 2.0

    xright = max(x0.values()) + WU + 1.2
    # ---- tap ring and tap strips ------------------------------------------
    RW = 0.5
    ring = [(xleft - RW, ybot_ring, xright + RW, ybot_ring + RW),
            (xleft - RW, ytop_ring - RW, xright + RW, ytop_ring),
            (xleft - RW, ybot_ring, xleft, ytop_ring),
            (xright, ybot_ring, xright + RW, ytop_ring)]
    for i, b in enumerate(ring):
        d.box("tap", *b)
        d.box("psdm", b[0] - 0.125, b[1] - 0.125, b[2] + 0.125, b[3] + 0.125)
        d.box("li", *b)
        if i < 2:   # top and bottom: licons clear of the corners
            cut_array(d, "licon", 0.17, 0.19, b[0] + RW + 0.2, b[1] + 0.12, b[2] - RW - 0.2, b[3] - 0.12)
        else:
            cut_array(d, "licon", 0.17, 0.19, b[0] + 0.12, b[1] + RW + 0.2, b[2] - 0.12, b[3] - RW - 0.2)
    # tap strips right of every column, top ring to bottom ring
    for c in cols[:-1]:
        d.box("tap", x0[c] + TAPX[0], ybot_ring + RW, x0[c] + TAPX[1], ytop_ring - RW)
        d.box("psdm", x0[c] + TAPX[0] - 0.125, ybot_ring + RW - 0.125, x0[c] + TAPX[1] + 0.125, ytop_ring - RW + 0.125)
    # the ring's li to met1 (VSS), on the left side
    vwire(d, "met1", xleft - RW / 2, ybot_ring + 1.0, ytop_ring - 1.0, w=0.3)
    cut_array(d, "mcon", 0.17, 0.21, xleft - RW / 2 - 0.085, ybot_ring + 1.0, xleft - RW / 2 + 0.085, ytop_ring - 1.0)
    d.label("met1", "VSS", xleft - RW / 2, (ybot_ring + ytop_ring) / 2)

    tap_cont = {c: [] for c in cols}

    def tap_contact(c, yc):
        """licon + li on the tap strip right of column c at height yc."""
        tap_cont[c].append(yc)
        tx = x0[c] + (TAPX[0] + TAPX[1]) / 2
        d.box("licon", tx - 0.085, yc - 0.085, tx + 0.085, yc + 0.085)
        d.box("li", tx - 0.085, yc - 0.085 - 0.08, tx + 0.085, yc + 0.085 + 0.08)
        return tx

    def tap_x(c):
        # column -1's left tap is the ring; others use the strip right of c
        return x0[c] + (TAPX[0] + TAPX[1]) / 2 if c < 27 else xright + RW / 2

    # ---- draw the rows --------------------------------------------------------
    vg_strap = {}
    stub_ends = []     # (net, x, y_from, k, group)
    for (r, c), (sdn, gn, kind) in plans.items():
        yb, yt = rows_y[r]
        xa = x0[c]
        if kind == "dummy":
            if r in (-1, 5):
                ys = yb
            else:                    # side dummy: beside the middle piece
                ys = yb + SDH + LU_
            u = mos(d, xa, ys, WU, LU_, 1, gl=0.13, gr=GATE_CONT)
            # gate contact right, li from S, D and G to the tap
            gx = gate_contacts(d, xa, WU, u["gate"], side="r")
            tx = tap_x(c)
            for yc, _ in u["sd"]:
                d.box("li", xa + 0.3, yc - 0.085, tx + 0.085, yc + 0.085)
                if c < 27:
                    tap_contact(c, yc)
            d.box("li", gx - 0.085, u["sd"][0][0], gx + 0.085, u["sd"][1][0])
            continue
        contact = [n is not None for n in sdn]
        gr = GATE_CONT if "VSS" in gn else 0.13
        u = mos(d, xa, yb, WU, LU_, 3, contact=contact, gl=GATE_CONT, gr=gr)
        # VG gates: contacts on the left, li per gate, met1 strap
        vgates = [g for g, n in zip(u["gate"], gn) if n == "VG"]
        gx = gate_contacts(d, xa, WU, vgates, side="l")
        for (g1, g2) in vgates:
            li_m1_strip(d, gx - 0.085, g1 + 0.3, gx + 0.085, g2 - 0.3)
        vg_strap[c] = gx
        # VSS gates (the centre slot's dummy piece): contacts on the right
        sgates = [g for g, n in zip(u["gate"], gn) if n == "VSS"]
        if sgates:
            sx = gate_contacts(d, xa, WU, sgates, side="r")
            d.box("li", sx - 0.085, u["sd"][0][0], sx + 0.085, u["sd"][1][0])
        tx = tap_x(c)
        for i, (yc, m1) in enumerate(u["sd"]):
            n = sdn[i]
            if n == "VSS":
                d.box("li", xa + 0.3, yc - 0.085, tx + 0.085, yc + 0.085)
                tap_contact(c, yc)
        # inner nodes on a net: right met1 strap up to the top, or its stub
        top = sdn[-1]
        inner = [(i, n) for i, n in enumerate(sdn[1:-1], 1) if n not in (None, "VSS")]
        for i, n in inner:
            yc, m1 = u["sd"][i]
            d.box("met1", m1[2] - 0.01, yc - 0.115, xa + STUB_R + 0.115, yc + 0.115)
            if n == top:
                yct, m1t = u["sd"][-1]
                d.box("met1", m1t[2] - 0.01, yct - 0.115, xa + STUB_R + 0.115, yct + 0.115)
                vwire(d, "met1", xa + STUB_R, yc, yct)
            else:
                stub_ends.append((n, xa + STUB_R, yc, r, "lo"))
        if top != "VSS":
            stub_ends.append((top, xa + STUB_C, u["sd"][-1][0], r, "lo"))
        if sdn[0] != "VSS":
            stub_ends.append((sdn[0], xa + STUB_C, u["sd"][0][0], r + 1, "up"))

    # tap strips: a contact at least every 10 um (LU.2 counts contacted taps)
    for c in cols[:-1]:
        yy = ybot_ring + RW + 1.0
        while yy < ytop_ring - RW - 1.0:
            if all(abs(yy - v) > 0.7 for v in tap_cont[c]):
                tap_contact(c, yy)
            yy += 8.0

    # ---- channels: tracks, stubs, vias ---------------------------------------
    def track_y(k, g, t):
        cb, ct = chan_y[k]
        if g == "lo":
            return cb + 0.9 + t * TRK + TRK / 2
        return ct - 0.9 - t * TRK - TRK / 2

    seg_y = {}
    for (k, g), (nt, out) in segs.items():
        for t, lo, hi, n, xs in out:
            yy = track_y(k, g, t)
            hwire(d, "met2", lo, hi, yy)
            seg_y[(k, g, n)] = yy
            if n in trunk:
                stack(d, trunk[n], yy, "met2", "met3")
            elif n != "VG":
                stack(d, m3x[n], yy, "met2", "met3")
    for n, x, yf, k, g in stub_ends:
        yy = seg_y[(k, g, n)]
        vwire(d, "met1", x, yf, yy)
        stack(d, x, yy, "met1", "met2")

    # VG: each unit column's met1 strap runs from the bottom of row 4 up to
    # the VG track in channel 0
    yvg = seg_y[(0, "up", "VG")]
    for c, gx in vg_strap.items():
        vwire(d, "met1", gx, rows_y[4][0] + SDH, yvg)
        stack(d, gx, yvg, "met1", "met2")
    d.label("met2", "VG", xleft - 0.3, yvg)

    # ---- met3: local nets' tracks --------------------------------------------
    ys_of = {}
    for (k, g, n), yy in seg_y.items():
        ys_of.setdefault(n, []).append(yy)
    for n, x in m3x.items():
        yy = ys_of[n]
        if n in bank:
            vwire(d, "met3", x, max(yy), pair_bot + SDH + 1.0 + SDH / 2)
        else:
            vwire(d, "met3", x, min(yy), max(yy))

    # ---- the switch bank ---------------------------------------------------------
    for net, (c, (nn, gs, gd)) in bank.items():
        xa = x0[c] + M3_OFF[1] - 0.21
        u = mos(d, xa, pair_bot, 0.42, 1.0, 2, gl=GATE_CONT, gr=GATE_CONT)
        (g1, g2) = u["gate"]
        # bottom gate: the dump switch (TB), contact right; top gate: skim (T), left
        xl = gate_contacts(d, xa, 0.42, [g2], side="l")
        xr = gate_contacts(d, xa, 0.42, [g1], side="r")
        li_m1_strip(d, xl - 0.085, g2[0] + 0.08, xl + 0.085, g2[1] - 0.08)
        li_m1_strip(d, xr - 0.085, g1[0] + 0.08, xr + 0.085, g1[1] - 0.08)
        ylab = ybot_ring - 0.2
        vwire(d, "met1", xl, ylab, g2[1] - 0.2)
        vwire(d, "met1", xr, ylab, g1[1] - 0.2)
        d.label("met1", gs, xl, ylab)
        d.label("met1", gd, xr, ylab)
        yd, _ = u["sd"][0]
        ym, _ = u["sd"][1]
        ys, _ = u["sd"][2]
        xm = xa + 0.21
        vwire(d, "met1", xm, ys, y_sumx)
        stack(d, xm, y_sumx, "met1", "met2")
        vwire(d, "met1", xm, yd, y_dumpx)
        stack(d, xm, y_dumpx, "met1", "met2")
        stack(d, xm, ym, "met1", "met3")
    bank_x = [x0[c] + M3_OFF[1] for c, _ in bank.values()]
    hwire(d, "met2", trunk["SUMX"], max(bank_x), y_sumx)
    stack(d, trunk["SUMX"], y_sumx, "met2", "met3")
    hwire(d, "met2", trunk["DUMPX"], max(bank_x), y_dumpx)
    stack(d, trunk["DUMPX"], y_dumpx, "met2", "met3")

    # ---- trunks -------------------------------------------------------------------
    for n, x in trunk.items():
        yy = [v for (k, g, nn), v in seg_y.items() if nn == n]
        if n == "SUMX":
            yy.append(y_sumx)
        if n == "DUMPX":
            yy.append(y_dumpx)
        vwire(d, "met3", x, min(yy), ytop_ring + 1.0)
        d.label("met3", n, x, ytop_ring + 0.8)
    return d
