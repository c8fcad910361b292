"""Draw the skimming core of trope-skim on sky130A with klayout.db.

    $PYTHON_EXE layout/draw.py [OUTDIR]      (default build/layout)

writes OUTDIR/skim_sink.gds and OUTDIR/mirror_array.gds, each a flat top cell
with its ports labelled on metal (names as in netlist/skim_sink.spice and
netlist/mirror_array.spice).

Everything is drawn by hand from the kit's rules (libs.tech/magic/sky130A.tech,
sections cifinput, drc and extract): a transistor, a contact stack, a wire, a
tap, and the placement written out below. Units are um; the database unit is
1 nm and every edge sits on the 5 nm grid.

Metal use. li and met1 inside the devices; in the array met1 runs vertically
(gate straps, terminal stubs), met2 horizontally in the routing channels
between the unit rows, met3 vertically (the ladder's inner nodes, the steered
legs down to the switch bank, and the side trunks of the buses).
"""

import os
import sys

import klayout.db as db

# --------------------------------------------------------------------------
# Layers (GDS layer, datatype), from the kit's tech file
LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvntm": (125, 20), "hvi": (75, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "lvid": (81, 60), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawing:
    """One flat top cell and its shapes."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.idx = {}

    def layer(self, key, table=LAY):
        ld = table[key]
        k = (ld, table is LAY)
        if k not in self.idx:
            self.idx[k] = self.layout.layer(ld[0], ld[1])
        return self.idx[k]

    def box(self, key, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty box on {key}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(key)).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, metal, name, x, y, pin_box=None):
        """A port: text on the metal's label layer (and its pin shape)."""
        t = db.DText(name, db.DTrans(db.DVector(snap(x), snap(y))))
        t.size = 0.2
        self.cell.shapes(self.layer(metal, LABEL)).insert(t)
        if pin_box is not None:
            x1, y1, x2, y2 = pin_box
            self.cell.shapes(self.layer(metal, PIN)).insert(
                db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def write(self, path):
        # merge each drawing layer so that abutting boxes become one shape
        for k, li in self.idx.items():
            if not k[1]:
                continue
            reg = db.Region(self.cell.shapes(li))
            if k[0] in (LAY["licon"], LAY["mcon"], LAY["via"], LAY["via2"], LAY["via3"]):
                continue
            reg.merge()
            self.cell.shapes(li).clear()
            self.cell.shapes(li).insert(reg)
        self.layout.write(path)

    def bbox(self):
        return self.cell.dbbox()


# --------------------------------------------------------------------------
# Cuts: arrays of square cuts in a rectangle, centred

def cut_array(d, key, size, space, x1, y1, x2, y2):
    """Fill (x1,y1)-(x2,y2) with as many size x size cuts as fit at `space`."""
    nx = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
    ny = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
    wx = nx * size + (nx - 1) * space
    wy = ny * size + (ny - 1) * space
    ox = snap(x1 + (x2 - x1 - wx) / 2)
    oy = snap(y1 + (y2 - y1 - wy) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = ox + i * (size + space)
            cy = oy + j * (size + space)
            d.box(key, cx, cy, cx + size, cy + size)
    return (ox, oy, ox + wx, oy + wy)


CUT = {  # key: (size, space)
    "licon": (0.17, 0.19), "mcon": (0.17, 0.21), "via": (0.15, 0.2),
    "via2": (0.2, 0.22), "via3": (0.2, 0.22),
}


def cuts(d, key, x1, y1, x2, y2):
    s, sp = CUT[key]
    return cut_array(d, key, s, sp, x1, y1, x2, y2)


# --------------------------------------------------------------------------
# Contact stacks. `stack(d, x, y, lo, hi)` puts one cut of each level from
# `lo` up to `hi` centred at (x, y), with enclosing pads on each metal. The
# levels: "li", "met1", ..., "met4". Pads are sized for the kit's enclosure
# (0.085 on via and via2 edges) and minimum-area (met3, met4: 0.24) rules.

ORDER = ["li", "met1", "met2", "met3", "met4"]
VIA_BELOW = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}


def via_at(d, key, x, y):
    s = CUT[key][0]
    d.box(key, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def stack(d, x, y, lo, hi, pads=True):
    """Cuts from metal `lo` up to `hi` at (x, y), with pads on the inner metals
    (and on both ends when pads is True)."""
    i0, i1 = ORDER.index(lo), ORDER.index(hi)
    for i in range(i0 + 1, i1 + 1):
        via_at(d, VIA_BELOW[ORDER[i]], x, y)
    for i in range(i0, i1 + 1):
        if pads or i0 < i < i1:
            m = ORDER[i]
            if m == "li":
                d.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085 + 0.16)
            elif m == "met1":       # over mcon and under via (via.5a: 0.085)
                d.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            elif m == "met2":       # under via2 (via2.4a: 0.085) / over via
                d.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            else:                   # met3 / met4: 0.4 x 0.6, area 0.24
                d.box(m, x - 0.2, y - 0.3, x + 0.2, y + 0.3)


# --------------------------------------------------------------------------
# Wires

WIDTH = {"li": 0.17, "met1": 0.23, "met2": 0.23, "met3": 0.4, "met4": 0.4}


def hwire(d, metal, x1, x2, y, w=None):
    w = WIDTH[metal] if w is None else w
    return d.box(metal, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def vwire(d, metal, x, y1, y2, w=None):
    w = WIDTH[metal] if w is None else w
    return d.box(metal, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


# --------------------------------------------------------------------------
# A transistor with its channel along y: a vertical strip of diffusion of
# width W (x), crossed by horizontal poly gates of length L (y). Regions from
# the bottom: SD0, G1, SD1, G2, ..., SDnf. `contact` lists which SD regions
# get contacts (licon row, li, mcon row and a met1 bar across the width);
# the others are plain shared diffusion between series pieces. Gate poly
# extends `gl` to the left and `gr` to the right past the diffusion (the
# 0.13 endcap, or more to hold a poly contact).
SDH = 0.40      # height of a source/drain region
GATE_CONT = 0.19 + 0.17 + 0.08  # poly reach past diff for a side poly contact


def mos(d, x0, y0, w, l, nf, kind="n", contact=None, gl=0.13, gr=0.13,
        sdh=SDH, mcon_sd=True):
    """Returns dict: sd = [(y_centre, met1 box or None)], gate = [(y1, y2)],
    box = diff box."""
    if contact is None:
        contact = [True] * (nf + 1)
    h = (nf + 1) * sdh + nf * l
    diff = d.box("diff", x0, y0, x0 + w, y0 + h)
    sd, gates = [], []
    y = y0
    for i in range(nf + 1):
        yc = y + sdh / 2
        m1 = None
        if contact[i]:
            # licon row, centred, diff enclosure >= 0.04 (x); the region
            # height leaves 0.115 to each gate (licon.11: 0.055)
            cuts_box = cut_array(d, "licon", 0.17, 0.19, x0 + 0.04, yc - 0.085, x0 + w - 0.04, yc + 0.085)
            # li: 0.08 past the licons along the row (li.5), 0 across
            lx1 = cuts_box[0] - 0.08
            lx2 = cuts_box[2] + 0.08
            d.box("li", lx1, yc - 0.085, lx2, yc + 0.085)
            if mcon_sd:
                mb = cut_array(d, "mcon", 0.17, 0.21, lx1, yc - 0.085, lx2, yc + 0.085)
                mx1, mx2 = mb[0] - 0.06, mb[2] + 0.06
                if mx2 - mx1 < 0.37:            # met1.6: area >= 0.083
                    mc = (mx1 + mx2) / 2
                    mx1, mx2 = mc - 0.185, mc + 0.185
                m1 = d.box("met1", mx1, yc - 0.115, mx2, yc + 0.115)
            else:
                m1 = (lx1, yc - 0.085, lx2, yc + 0.085)
        sd.append((yc, m1))
        y += sdh
        if i < nf:
            gates.append((y, y + l))
            d.box("poly", x0 - gl, y, x0 + w + gr, y + l)
            y += l
    imp = "nsdm" if kind == "n" else "psdm"
    d.box(imp, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y0 + h + 0.125)
    return {"sd": sd, "gate": gates, "box": diff, "x0": x0, "w": w}


def gate_contacts(d, x0, w, gates, side="l", kind="n", every=None):
    """Poly contacts on the gates' extension to one side, with li over them;
    returns the li strip's x centre. Needs gl (or gr) >= GATE_CONT."""
    sp = 0.19 if kind == "n" else 0.235   # licon.14 / licon.9 + psdm.5a
    if side == "l":
        cx1, cx2 = x0 - sp - 0.17, x0 - sp
    else:
        cx1, cx2 = x0 + w + sp, x0 + w + sp + 0.17
    for (g1, g2) in gates:
        cb = cut_array(d, "licon", 0.17, 0.19, cx1, g1 + 0.08, cx2, g2 - 0.08)
        d.box("npc", cx1 - 0.1, cb[1] - 0.1, cx2 + 0.1, cb[3] + 0.1)
        d.box("li", cx1, cb[1] - 0.08, cx2, cb[3] + 0.08)
    return (cx1 + cx2) / 2


def ptap(d, x1, y1, x2, y2, li=True):
    """A p+ substrate tap (tap + psdm), contacted along its length."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cb = cut_array(d, "licon", 0.17, 0.19, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    if li:
        d.box("li", x1, y1, x2, y2)
    return cb


def ntap(d, x1, y1, x2, y2):
    """An n+ well tap (tap + nsdm) inside an n-well, contacted."""
    d.box("tap", x1, y1, x2, y2)
    d.box("nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cut_array(d, "licon", 0.17, 0.19, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    d.box("li", x1, y1, x2, y2)


def li_m1_strip(d, x1, y1, x2, y2):
    """mcons along an li strip and a met1 strip over them."""
    mb = cut_array(d, "mcon", 0.17, 0.21, x1, y1, x2, y2)
    horiz = (x2 - x1) >= (y2 - y1)
    if horiz:
        return d.box("met1", mb[0] - 0.06, mb[1] - 0.03, mb[2] + 0.06, mb[3] + 0.03)
    return d.box("met1", mb[0] - 0.03, mb[1] - 0.06, mb[2] + 0.03, mb[3] + 0.06)


# ==========================================================================
# mirror_array
#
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
r2  A   R   F   F   R   R   F   F   R B0a U14  U4  U0  LR  U1  U5  LR B0b   R   F   F   R   R   F   F   R   A
r3  A   R   F   F   R   R   F   F   R   F B2b U13  U9  U3  U7 U11 B3b   R   F   R   R   F   F   R   R   F   A
r4  A   R   F   R   R   F   R   F   R   R   F  S4  Tb B1b  Hb  S2   R   F   R   R   F   R   F   R   R   F   A
"""

# Ladder units (drain, source), as in the netlist's M-2M divider.
LADDER = {
    "B3a": ("M3", "NL0"), "B3b": ("NB3", "M3"), "S1": ("N2", "NL0"),
    "B2a": ("M2", "N2"), "B2b": ("NB2", "M2"), "S2": ("N3", "N2"),
    "B1a": ("M1", "N3"), "B1b": ("NB1", "M1"), "S3": ("N4", "N3"),
    "B0a": ("M0", "N4"), "B0b": ("NB0", "M0"), "S4": ("N5", "N4"),
    "Ha": ("MH", "N5"), "Hb": ("NH", "MH"), "Ta": ("MT", "N5"),
    "Tb": ("DUMPX", "MT"),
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


def draw_mirror_array():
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
        elif tag == "LR":
            plans[(r, c)] = (["VSS", "NL0", "VSS", "NL0"], ["VG", "VG", "VG"], "unit")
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
        tracks = []   # last hi on each track
        out = []
        for lo, hi, n, xs in items:
            for t, last in enumerate(tracks):
                if lo > last + 0.8:
                    tracks[t] = hi
                    break
            else:
                tracks.append(hi)
                t = len(tracks) - 1
            out.append((t, lo, hi, n, xs))
        segs[(k, g)] = (len(tracks), out)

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



# ==========================================================================
# skim_sink
#
# Under one MIM plate (C_D, 80 x 80 um: its met3 bottom plate on VSS shields
# everything beneath from the D plate above it):
#   left   the SBC tops in one stack: output (TO) and reference (TR) tops
#          interdigitated in 2-finger units, A B B A A B B A A B, the dump top
#          (TD) below them; p+ tap strips between the units. INT and SUMX
#          leave on the left (met2 straps), REFX and IREF on the right, VG's
#          gate contacts on the right: INT never meets D or VG.
#   right  replica XSR, the follower's tail XRT (res_high_po strips joined
#          in li), the native follower XF in its HVI ring, the clamp XCL, the
#          injector XSI, and the start-up pull-up chain XSP1-4 in its n-well.

def res_high_po(d, x0, y0, n, l, pitch=1.0, w=0.35):
    """n strips of res_high_po (w x l each) side by side, heads at y0 - 2.16
    and y0 + l + 2.16, joined in series by li at alternate ends. Returns the
    li pads (x, y) of the chain's two ends (first strip's bottom, last
    strip's free end)."""
    HEAD = 2.16
    l = l - 0.16          # Magic's length is the marker's: body + 2 x 0.08
    for i in range(n):
        x = x0 + i * pitch
        d.box("poly", x, y0 - HEAD, x + w, y0 + l + HEAD)
        d.box("polyres", x, y0 - 0.08, x + w, y0 + l + 0.08)
        for yb, yt in ((y0 - HEAD + 0.08, y0 - 0.08), (y0 + l + 0.08, y0 + l + HEAD - 0.08)):
            d.box("licon", x + (w - 0.19) / 2, yb, x + (w + 0.19) / 2, yt)
            d.box("li", x, yb - 0.0, x + w, yt + 0.0)
    # series joints: strip i and i+1 at the top for even i, bottom for odd i
    for i in range(n - 1):
        x = x0 + i * pitch
        if i % 2 == 0:
            d.box("li", x, y0 + l + 0.08 + 0.6, x + pitch + w, y0 + l + 0.08 + 1.2)
        else:
            d.box("li", x, y0 - 0.08 - 1.2, x + pitch + w, y0 - 0.08 - 0.6)
    xl = x0 + (n - 1) * pitch
    first = (x0 + w / 2, y0 - HEAD / 2)
    last = (xl + w / 2, (y0 + l + HEAD / 2) if (n - 1) % 2 == 0 else (y0 - HEAD / 2))
    # the implants and the resistor mask over the whole set
    e = 0.2
    for k in ("rpm", "psdm", "npc"):
        d.box(k, x0 - e, y0 - HEAD - e, xl + w + e, y0 + l + HEAD + e)
    return first, last


def native_nfet(d, x0, y0, w=5.0, l=0.9):
    """nfet_03v3_nvt, one finger, as the kit's generator draws it: diff
    (l + 2 x 0.29) x w, gate contacted at both ends, nsdm, lvtn, hvntm, lvid,
    and an HVI ring of p+ tap. Returns (source x, drain x, y centre, gate
    contact y's) for the S/D li strips (source left, drain right)."""
    # local frame of the generator's cell, shifted to (x0, y0)
    def b(k, x1, y1, x2, y2):
        return d.box(k, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
    dx1, dx2 = 0.525, 0.525 + l + 0.58
    dy1, dy2 = 0.965, 0.965 + w
    gx1, gx2 = dx1 + 0.29, dx1 + 0.29 + l
    b("diff", dx1, dy1, dx2, dy2)
    b("poly", gx1, dy1 - 0.44, gx2, dy2 + 0.44)
    b("nsdm", dx1 - 0.125, dy1 - 0.125, dx2 + 0.125, dy2 + 0.125)
    b("lvtn", gx1 - 0.18, dy1 - 0.18, gx2 + 0.18, dy2 + 0.18)
    b("hvntm", dx1 - 0.185, dy1 - 0.185, dx2 + 0.185, dy2 + 0.185)
    b("lvid", gx1 - 0.1, dy1 - 0.1, gx2 + 0.1, dy2 + 0.1)
    W, H = dx2 + 0.525, dy2 + 0.965
    b("hvi", -0.33, -0.33, W + 0.33, H + 0.33)
    # the p+ tap ring (in HVI) with its li
    for (x1, y1, x2, y2) in ((-0.145, -0.145, W + 0.145, 0.145), (-0.145, H - 0.145, W + 0.145, H + 0.145),
                             (-0.145, 0.145, 0.145, H - 0.145), (W - 0.145, 0.145, W + 0.145, H - 0.145)):
        b("tap", x1, y1, x2, y2)
    b("psdm", -0.27, -0.27, W + 0.27, 0.27)
    b("psdm", -0.27, H - 0.27, W + 0.27, H + 0.27)
    b("psdm", -0.27, 0.27, 0.27, H - 0.27)
    b("psdm", W - 0.27, 0.27, W + 0.27, H - 0.27)
    for (x1, y1, x2, y2) in ((-0.085, -0.085, W + 0.085, 0.085), (-0.085, H - 0.085, W + 0.085, H + 0.085),
                             (-0.085, 0.085, 0.085, H - 0.085), (W - 0.085, 0.085, W + 0.085, H - 0.085)):
        b("li", x1, y1, x2, y2)
    cut_array(d, "licon", 0.17, 0.19, x0 + 0.4, y0 - 0.085, x0 + W - 0.4, y0 + 0.085)
    cut_array(d, "licon", 0.17, 0.19, x0 + 0.4, y0 + H - 0.085, x0 + W - 0.4, y0 + H + 0.085)
    cut_array(d, "licon", 0.17, 0.19, x0 - 0.085, y0 + 0.4, x0 + 0.085, y0 + H - 0.4)
    cut_array(d, "licon", 0.17, 0.19, x0 + W - 0.085, y0 + 0.4, x0 + W + 0.085, y0 + H - 0.4)
    # S/D contacts: li columns with licons, mcons, met1
    sx = dx1 + 0.145
    ddx = dx2 - 0.145
    for xc in (sx, ddx):
        cut_array(d, "licon", 0.17, 0.19, x0 + xc - 0.085, y0 + dy1 + 0.06, x0 + xc + 0.085, y0 + dy2 - 0.06)
        b("li", xc - 0.085, dy1 - 0.02, xc + 0.085, dy2 + 0.02)
        li_m1_strip(d, x0 + xc - 0.085, y0 + dy1 + 0.1, x0 + xc + 0.085, y0 + dy2 - 0.1)
    # gate contacts at both ends
    gys = []
    for yc in (dy1 - 0.19 - 0.085, dy2 + 0.19 + 0.085):
        cb = cut_array(d, "licon", 0.17, 0.19, x0 + gx1 + 0.05, y0 + yc - 0.085, x0 + gx2 - 0.05, y0 + yc + 0.085)
        b("npc", gx1 + 0.095, yc - 0.185, gx2 - 0.095, yc + 0.185)
        d.box("li", cb[0] - 0.08, cb[1], cb[2] + 0.08, cb[3])
        gys.append(y0 + yc)
    return {"s": x0 + sx, "d": x0 + ddx, "gx": x0 + (gx1 + gx2) / 2, "gy": gys,
            "y": (y0 + dy1, y0 + dy2), "box": (x0 - 0.33, y0 - 0.33, x0 + W + 0.33, y0 + H + 0.33)}


def mim(d, x0, y0, w, l):
    """cap_mim_m3_1, w x l: capm over a met3 bottom plate (0.14 and more
    around it), via3 array on capm to the met4 top plate. Returns the met3
    plate box and the met4 plate box."""
    m3 = d.box("met3", x0 - 1.0, y0 - 1.0, x0 + w + 1.0, y0 + l + 1.0)
    d.box("capm", x0, y0, x0 + w, y0 + l)
    cut_array(d, "via3", 0.2, 0.8, x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3)
    m4 = d.box("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    return m3, m4


def draw_skim_sink():
    d = Drawing("skim_sink")
    WT, LT = 30.0, 2.0
    UNIT_H = 3 * SDH + 2 * LT              # a 2-finger unit: S G D G S
    GAP = 0.3                              # diff - tap strip - diff
    PITCH = UNIT_H + 3 * GAP
    xs = 8.0                               # the tops' diffusion, left edge
    order = "ABBAABBAAB"                   # A output top, B reference top
    nets = {"A": ("SUMX", "INT"), "B": ("REFX", "IREF"), "D": ("DUMPX", "VDD")}
    # straps (met2, vertical): INT nearest the diffusion on the left, so its
    # li crosses nothing; D (IREF) and VG on the right
    xstrap = {"REFX": 2.2, "SUMX": 3.8, "INT": 5.6, "DUMPX": 3.8, "VDD": 5.6,
              "IREF": xs + WT + 1.2, "VG": xs + WT + 2.4}
    side = {"SUMX": "l", "INT": "l", "DUMPX": "l", "VDD": "l", "IREF": "r", "REFX": "l"}
    units = ["D", "D"] + list(order)       # from the bottom: dump top, then A/B
    y = 6.0
    strap_y = {}
    for k, u in enumerate(units):
        sn, dn = nets[u]
        wu = 20.0 if u == "D" else WT          # dump top: 4 fingers of 20
        m = mos(d, xs, y, wu, LT, 2, gl=0.13, gr=GATE_CONT, mcon_sd=False)
        # gate contacts right, each its own li and met1 pad, a met1 bar to VG
        xg = gate_contacts(d, xs, wu, m["gate"], side="r")
        for (g1, g2) in m["gate"]:
            li_m1_strip(d, xg - 0.085, g1 + 0.3, xg + 0.085, g2 - 0.3)
            d.box("met1", xg - 0.115, (g1 + g2) / 2 - 0.115, xstrap["VG"], (g1 + g2) / 2 + 0.115)
            stack(d, xstrap["VG"], (g1 + g2) / 2, "met1", "met2")
            strap_y.setdefault("VG", []).append((g1 + g2) / 2)
        for i, (yc, _) in enumerate(m["sd"]):
            n = dn if i == 1 else sn
            xt = xstrap[n]
            if side[n] == "l":
                d.box("li", xt - 0.2, yc - 0.085, xs + 0.2, yc + 0.085)
            else:
                d.box("li", xs + wu - 0.2, yc - 0.085, xt + 0.2, yc + 0.085)
            cut_array(d, "mcon", 0.17, 0.21, xt - 0.085, yc - 0.085, xt + 0.085, yc + 0.085)
            stack(d, xt, yc, "met1", "met2")
            strap_y.setdefault(n, []).append(yc)
        # p+ tap strip above the unit (and one below the first)
        for ty in ([y - GAP - 0.3] if k == 0 else []) + [y + UNIT_H + GAP]:
            ptap(d, xs - 0.3, ty, xs + (WT if ty > y else wu) + 0.3, ty + 0.3)
        y += PITCH
    for n in ("SUMX", "INT", "DUMPX", "VDD", "VG", "REFX"):
        ys = strap_y[n]
        vwire(d, "met2", xstrap[n], min(ys), max(ys))
    Y_IREF, Y_VG, Y_SU, Y_VDD, Y_VDDB = 84.5, 45.5, 43.8, 70.5, 3.0
    X_VDDR = 81.0
    vwire(d, "met2", xstrap["IREF"], min(strap_y["IREF"]), 85.8)
    # labels of the stack's ports
    for n in ("SUMX", "INT", "REFX"):
        d.label("met2", n, xstrap[n], max(strap_y[n]))
    for n in ("DUMPX", "VDD"):
        d.label("met2", n, xstrap[n], min(strap_y[n]))
    d.label("met2", "IREF", xstrap["IREF"], Y_IREF)
    d.label("met2", "VG", xstrap["VG"], Y_VG)

    # ---- right block -------------------------------------------------------
    # replica XSR: W 70 as 4 fingers of 17.5, L 8; drain SU, source VSS, gate VG
    xr = 44.0
    m = mos(d, xr, 6.0, 17.5, 8.0, 4, gl=GATE_CONT, gr=0.13, mcon_sd=False)
    xg = gate_contacts(d, xr, 17.5, m["gate"], side="l")
    for (g1, g2) in m["gate"]:
        li_m1_strip(d, xg - 0.085, g1 + 0.3, xg + 0.085, g2 - 0.3)
    vwire(d, "met1", xg, m["gate"][0][0] + 0.3, Y_VG)
    stack(d, xg, Y_VG, "met1", "met2")
    xsu = xr + 17.5 + 1.2
    su_y = []
    xtap = xsu + 0.9
    for i, (yc, _) in enumerate(m["sd"]):
        if i % 2 == 1:     # drains: SU, li to the SU strap
            d.box("li", xr + 17.5 - 0.2, yc - 0.085, xsu + 0.2, yc + 0.085)
            cut_array(d, "mcon", 0.17, 0.21, xsu - 0.085, yc - 0.085, xsu + 0.085, yc + 0.085)
            d.box("met1", xsu - 0.16, yc - 0.16, xsu + 0.16, yc + 0.16)
            su_y.append(yc)
        else:              # sources: VSS, li under the SU strap to the tap
            d.box("li", xr + 17.5 - 0.2, yc - 0.085, xtap + 0.15, yc + 0.085)
    vwire(d, "met1", xsu, min(su_y), Y_SU)
    stack(d, xsu, Y_SU, "met1", "met2")
    ptap(d, xtap, m["box"][1], xtap + 0.3, m["box"][3])
    ptap(d, xr - 1.6, m["box"][1], xr - 1.3, m["box"][3])     # LU.2, left side

    # the follower's tail XRT: 9 strips of 33.89 um (305 um), bottom end VSS
    # (li to a p+ tap), top end VG
    xres = 66.0
    r0, r1 = res_high_po(d, xres, 8.2, 9, 33.89, pitch=1.0)   # 9 x 33.89 = 305.0
    d.box("li", xtap + 0.1, r0[1] - 0.085, r0[0] + 0.1, r0[1] + 0.085)
    stack(d, r1[0], r1[1], "li", "met1")
    vwire(d, "met1", r1[0], r1[1], Y_VG)
    stack(d, r1[0], Y_VG, "met1", "met2")

    # native follower XF: drain VDD, gate D (IREF), source VG
    nf = native_nfet(d, 44.5, 72.0)
    vwire(d, "met1", nf["s"], nf["y"][0] + 0.1, Y_VG)
    stack(d, nf["s"], Y_VG, "met1", "met2")
    vwire(d, "met1", nf["d"], nf["y"][0] + 0.1, Y_VDD)
    stack(d, nf["d"], Y_VDD, "met1", "met2")
    stack(d, nf["gx"], nf["gy"][1], "li", "met1")
    vwire(d, "met1", nf["gx"], nf["gy"][1], Y_IREF)
    stack(d, nf["gx"], Y_IREF, "met1", "met2")

    # clamp XCL: bottom VG (drain, tied to its gate), top IREF (source)
    xc = 51.0
    m = mos(d, xc, 72.0, 0.42, 4.0, 1, gl=GATE_CONT)
    gxc = gate_contacts(d, xc, 0.42, m["gate"], side="l")
    (g1, g2) = m["gate"][0]
    li_m1_strip(d, gxc - 0.085, g1 + 0.2, gxc + 0.085, g2 - 0.2)
    yb, mb = m["sd"][0]
    d.box("met1", gxc - 0.115, yb - 0.115, mb[2], yb + 0.115)
    vwire(d, "met1", gxc, Y_VG, g2 - 0.2)
    stack(d, gxc, Y_VG, "met1", "met2")
    yt, mt = m["sd"][1]
    vwire(d, "met1", xc + 0.21, yt, Y_IREF)
    stack(d, xc + 0.21, Y_IREF, "met1", "met2")
    # injector XSI: bottom VDD (drain), top IREF (source), gate SU
    xi = 55.0
    m = mos(d, xi, 72.0, 0.42, 4.0, 1, gl=GATE_CONT)
    gxi = gate_contacts(d, xi, 0.42, m["gate"], side="l")
    (g1, g2) = m["gate"][0]
    li_m1_strip(d, gxi - 0.085, g1 + 0.2, gxi + 0.085, g2 - 0.2)
    vwire(d, "met1", gxi, Y_SU, g2 - 0.2)
    stack(d, gxi, Y_SU, "met1", "met2")
    yb, mb = m["sd"][0]
    vwire(d, "met1", xi + 0.21, yb, Y_VDD)
    stack(d, xi + 0.21, Y_VDD, "met1", "met2")
    yt, mt = m["sd"][1]
    vwire(d, "met1", xi + 0.21, yt, Y_IREF)
    stack(d, xi + 0.21, Y_IREF, "met1", "met2")
    ptap(d, 53.0, 72.0, 53.3, 76.8)        # LU.2 for the clamp and injector

    # start-up pull-up XSP1-4: four pfet pieces W 0.55 L 20, one a column,
    # gates on D; chain VDD -> SP1 -> SP2 -> SP3 -> SU joined in li
    xp = [64.0, 66.5, 69.0, 71.5]
    yp = 48.0
    cols = []
    for x in xp:
        m = mos(d, x, yp, 0.55, 20.0, 1, kind="p", gl=0.235 + 0.17 + 0.08, gr=0.13)
        gx = gate_contacts(d, x, 0.55, m["gate"], side="l", kind="p")
        (g1, g2) = m["gate"][0]
        li_m1_strip(d, gx - 0.085, g1 + 0.3, gx + 0.085, g2 - 0.3)
        vwire(d, "met1", gx, g1 + 0.3, Y_IREF)
        stack(d, gx, Y_IREF, "met1", "met2")
        cols.append(m)
    (yb0, _), (yt0, _) = cols[0]["sd"]
    # SP1: bottoms of 1 and 2; SP2: tops of 2 and 3; SP3: bottoms of 3 and 4
    d.box("li", xp[0] + 0.2, yb0 - 0.085, xp[1] + 0.35, yb0 + 0.085)
    d.box("li", xp[1] + 0.2, yt0 - 0.085, xp[2] + 0.35, yt0 + 0.085)
    d.box("li", xp[2] + 0.2, yb0 - 0.085, xp[3] + 0.35, yb0 + 0.085)
    # VDD: top of 1; SU: top of 4, down its right side to the SU bus
    vwire(d, "met1", xp[0] + 0.275, yt0, Y_VDD)
    stack(d, xp[0] + 0.275, Y_VDD, "met1", "met2")
    xsu4 = xp[3] + 1.1
    d.box("met1", xp[3] + 0.2, yt0 - 0.115, xsu4 + 0.115, yt0 + 0.115)
    vwire(d, "met1", xsu4, Y_SU, yt0)
    stack(d, xsu4, Y_SU, "met1", "met2")
    # n-well on VDD with an n+ tap strip (contacted along: LU.3)
    xnt = xp[3] + 1.9
    ntap(d, xnt, yp, xnt + 0.3, yt0 + 0.2)
    stack(d, xnt + 0.15, yt0 + 0.2 - 0.3, "li", "met1")
    vwire(d, "met1", xnt + 0.15, yt0 - 0.1, Y_VDD)
    stack(d, xnt + 0.15, Y_VDD, "met1", "met2")
    d.box("nwell", xp[0] - 1.2, yp - 1.0, xnt + 1.0, yt0 + 1.2)

    # buses (met2) of the right block
    hwire(d, "met2", xstrap["VG"], r1[0], Y_VG)
    hwire(d, "met2", gxi, xsu4, Y_SU)      # SU: injector gate, replica, chain
    hwire(d, "met2", xstrap["IREF"], xp[-1] - 0.3, Y_IREF)
    hwire(d, "met2", nf["d"], X_VDDR, Y_VDD)
    vwire(d, "met2", X_VDDR, Y_VDDB, Y_VDD)
    hwire(d, "met2", xstrap["VDD"], X_VDDR, Y_VDDB)
    vwire(d, "met2", xstrap["VDD"], Y_VDDB, min(strap_y["VDD"]))
    # ---- C_D: cap_mim_m3_1 80 x 80, top plate D (IREF), bottom plate VSS ----
    m3, m4 = mim(d, 2.0, 2.0, 80.0, 80.0)
    # top plate to IREF: met4 tongue past the bottom plate, via3, met3, via2
    xi_ = xstrap["IREF"]
    d.box("met4", xi_ - 0.3, 81.5, xi_ + 0.3, 86.1)
    stack(d, xi_, 85.8, "met2", "met4")
    # the replica's and the tail's VSS tap joined to the VSS port in metal:
    # met1 down from the tap, met2 along the bottom edge
    Y_VSS = 1.8
    stack(d, xtap + 0.15, 6.3, "li", "met1")
    vwire(d, "met1", xtap + 0.15, Y_VSS, 6.3)
    stack(d, xtap + 0.15, Y_VSS, "met1", "met2")
    hwire(d, "met2", 1.4, xtap + 0.15, Y_VSS)
    stack(d, 1.4, Y_VSS, "met1", "met2")
    vwire(d, "met1", 1.4, Y_VSS, 5.0)
    # bottom plate to VSS: via stack down to a p+ tap in the plate's margin
    ptap(d, 1.2, 2.5, 1.6, 5.5)
    for yv in (3.0, 4.0, 5.0):
        stack(d, 1.4, yv, "li", "met3")
    d.label("met1", "VSS", 1.4, 4.0)
    return d

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    for fn in (draw_skim_sink, draw_mirror_array):
        d = fn()
        path = os.path.join(out, d.cell.name + ".gds")
        d.write(path)
        b = d.bbox()
        print(f"{path}: {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")


if __name__ == "__main__":
    main()
