"""Drawing primitives for the trope-skim cells on sky130A (klayout.db)."""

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
        # npc 0.1 um around the contacts (licon.15)
        d.box("npc", cb[0] - 0.1, cb[1] - 0.1, cb[2] + 0.1, cb[3] + 0.1)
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


def stack_once(d, x, y, lo, hi):
    """stack, once a place: two stubs of one net may meet at one via."""
    done = d.__dict__.setdefault("stacks_drawn", set())
    k = (round(x, 3), round(y, 3), lo, hi)
    if k not in done:
        done.add(k)
        stack(d, x, y, lo, hi)


# --------------------------------------------------------------------------
# Rows and channels (strongarm, bias).
#
# Every device but the input quad is one finger with its channel vertical,
# placed in a row of devices of one type over a tap rail (ntap on VDD in an
# n-well, ptap on VSS). A row faces a routing channel: the terminal nearest
# the channel (the "near" one) rises straight into it in met1, the gate's
# met1 rises from its poly contact beside the diffusion, and a terminal on
# the rail side (the "far" one) goes to the rail in li, or, if it is a
# signal, round the device's side in met1. In the channel each net has a met2
# track; a net that several channels share has a met3 trunk at the cell's
# side. A dummy has all its terminals on the rail in li.

PSP = 0.235          # poly contact from the diffusion (licon.9 + psdm: both kinds)
GAP = 1.35           # diffusion to diffusion in a row: side stub, gate stub
TRK = 0.6            # met2 track pitch in a channel
RAIL_H = 0.5         # tap rail height
RAIL_GAP = 0.4       # diffusion to rail tap
SIDE = 0.4           # side stub from the diffusion edge


class Dev:
    """One finger: near/gate/far nets, flip puts the gate contact right."""

    def __init__(self, name, kind, w, l, near, gate, far, flip=False):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.near, self.gate, self.far, self.flip = near, gate, far, flip
        self.x0 = None
        self.dummy = near == gate == far

    def gate_x(self):
        c = PSP + 0.085
        return self.x0 + self.w + c if self.flip else self.x0 - c

    def near_x(self):
        # one place for every width, on the gate's side, so that an N and a
        # P device of one column meet their shared nets at one x
        return self.x0 + self.w - 0.21 if self.flip else self.x0 + 0.21

    def far_x(self):
        return self.x0 + 0.21 if self.flip else self.x0 + self.w - 0.21

    def side_x(self):
        return self.x0 - SIDE if self.flip else self.x0 + self.w + SIDE

    def stubs(self, rail):
        """(net, x) of the met1 stubs into the channel."""
        if self.dummy:
            return []
        out = [(self.gate, self.gate_x()), (self.near, self.near_x())]
        if self.far != rail:
            out.append((self.far, self.side_x()))
        return out


def place_row(devs, xc, gap=GAP):
    """Place devices left to right, centred on xc; returns (x_left, x_right)."""
    tot = sum(dv.w for dv in devs) + gap * (len(devs) - 1)
    x = xc - tot / 2
    for dv in devs:
        dv.x0 = x
        x += dv.w + gap
    return devs[0].x0, devs[-1].x0 + devs[-1].w


def row_height(devs):
    return max(2 * 0.4 + dv.l for dv in devs)


def gate_contact(d, dv, gy1, gy2):
    """Poly contact beside one gate (a padded head under 0.27 um of length),
    li over it, an mcon; returns the mcon's centre."""
    gx = dv.gate_x()
    gc = (gy1 + gy2) / 2
    if dv.l < 0.27:
        # head: licon 0.17 with 0.08 of poly round it, 0.075 from the diffusion
        x1, x2 = gx - 0.165, gx + 0.165
        if dv.flip:
            x1 = max(x1, dv.x0 + dv.w + 0.075)
        else:
            x2 = min(x2, dv.x0 - 0.075)
        d.box("poly", x1, gc - 0.165, x2, gc + 0.165)
        d.box("licon", gx - 0.085, gc - 0.085, gx + 0.085, gc + 0.085)
        d.box("npc", gx - 0.185, gc - 0.185, gx + 0.185, gc + 0.185)
        d.box("li", gx - 0.085, gc - 0.165, gx + 0.085, gc + 0.165)
    else:
        gate_contacts(d, dv.x0, dv.w, [(gy1, gy2)], side="r" if dv.flip else "l", kind="p")
    if not dv.dummy:
        d.box("mcon", gx - 0.085, gc - 0.085, gx + 0.085, gc + 0.085)
    return gx, gc


def draw_row(d, devs, orient, yedge, rail, ystub):
    """Draw a row. orient "up": diffusion bottoms at yedge, rail below,
    channel above; "down": tops at yedge, rail above, channel below. ystub:
    net -> {x: track y}. Returns the rail box."""
    h = row_height(devs)
    for dv in devs:
        hd = 2 * 0.4 + dv.l
        y0 = yedge if orient == "up" else yedge - hd
        ext = PSP + 0.17 + 0.08
        gl, gr = (0.13, ext) if dv.flip else (ext, 0.13)
        m = mos(d, dv.x0, y0, dv.w, dv.l, 1, kind=dv.kind, gl=gl, gr=gr, mcon_sd=False)
        (g1, g2) = m["gate"][0]
        (yb, lib), (yt, lit) = m["sd"]
        near_y, far_y = (yt, yb) if orient == "up" else (yb, yt)
        far_li = lib if orient == "up" else lit
        near_li = lit if orient == "up" else lib
        gx, gc = gate_contact(d, dv, g1, g2)
        if dv.dummy:
            # gate, both terminals and the rail joined in li
            ry = yedge - RAIL_GAP - 0.1 if orient == "up" else yedge + RAIL_GAP + 0.1
            d.box("li", gx - 0.085, min(ry, near_y), gx + 0.085, max(ry, near_y))
            for li in (far_li, near_li):
                d.box("li", min(gx - 0.085, li[0]), li[1], max(gx + 0.085, li[2]), li[3])
            continue
        sgn = 1 if orient == "up" else -1
        # gate stub
        ty = ystub[dv.gate][round(gx, 3)]
        vwire(d, "met1", gx, gc - sgn * 0.06, ty)
        stack_once(d, gx, ty, "met1", "met2")
        # near terminal
        xn = dv.near_x()
        d.box("mcon", xn - 0.085, near_y - 0.085, xn + 0.085, near_y + 0.085)
        ty = ystub[dv.near][round(xn, 3)]
        vwire(d, "met1", xn, near_y - sgn * 0.06, ty)
        stack_once(d, xn, ty, "met1", "met2")
        # far terminal: li to the rail, or met1 round the side
        if dv.far == rail:
            ry = yedge - RAIL_GAP - 0.2 if orient == "up" else yedge + RAIL_GAP + 0.2
            d.box("li", far_li[0], min(ry, far_y), far_li[2], max(ry, far_y))
        else:
            xs = dv.side_x()
            xn = dv.far_x()
            d.box("mcon", xn - 0.085, far_y - 0.085, xn + 0.085, far_y + 0.085)
            d.box("met1", xn - 0.115, far_y - 0.145, xn + 0.115, far_y + 0.145)
            hwire(d, "met1", xn, xs, far_y)
            ty = ystub[dv.far][round(xs, 3)]
            vwire(d, "met1", xs, far_y, ty)
            stack_once(d, xs, ty, "met1", "met2")
    return h


def draw_rail(d, kind, x1, x2, y1):
    """A tap rail (y1 .. y1 + RAIL_H) with li and a met1 strip; returns the
    met1 strip's centre y."""
    y2 = y1 + RAIL_H
    d.box("tap", x1, y1, x2, y2)
    d.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cut_array(d, "licon", 0.17, 0.19, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    d.box("li", x1, y1, x2, y2)
    li_m1_strip(d, x1 + 0.1, y1 + 0.165, x2 - 0.1, y2 - 0.165)
    return (y1 + y2) / 2


def route_channel(stubs_b, stubs_t, ends, order):
    """Check a channel's met2 track order and return it. stubs_b/_t: (net,
    x) rising from below / falling from above; ends: net -> extra x's the
    track must reach (trunks, risers). order: the tracks from the bottom,
    each "NET", "NET+NET" (sharing a track) or "shield", written by hand; a
    stub from below near a stub from above of another net needs the lower
    net's track below. Returns (net -> track, n tracks, net -> (lo, hi),
    shield tracks)."""
    span = {}
    for n, x in stubs_b + stubs_t:
        span.setdefault(n, []).append(x)
    for n, xs in ends.items():
        if n in span:
            span[n] += xs
    below = {n: set() for n in span}
    for nb, xb in stubs_b:
        for nt, xt in stubs_t:
            if nb != nt and abs(xb - xt) < 0.47:
                below[nt].add(nb)
    iv = {n: (min(xs), max(xs)) for n, xs in span.items()}
    track, shields = {}, []
    for i, grp in enumerate(order):
        if grp == "shield":
            shields.append(i)
            continue
        last = None
        for n in sorted(grp.split("+"), key=lambda n: iv[n][0]):
            if last is not None and iv[n][0] <= last + 0.8:
                raise RuntimeError(f"channel: {grp} overlap")
            track[n] = i
            last = iv[n][1]
    if set(track) != set(iv):
        raise RuntimeError("channel: order misses " + " ".join(set(iv) - set(track)))
    for n in iv:
        for a in below[n]:
            if track[a] >= track[n]:
                raise RuntimeError(f"channel: {a} must lie below {n}")
    return track, max(list(track.values()) + shields) + 1, iv, shields


def channel_geometry(d, stubs_b, stubs_t, ends, ybot, xvss, order):
    """Route a channel starting at ybot and draw its met2 tracks; a shield
    track runs the channel's width to the VSS trunk at xvss. Returns
    (ystub: net -> {x: y}, track y per net, shield y's, channel top)."""
    track, nt, iv, shields = route_channel(stubs_b, stubs_t, ends, order)
    ty = {n: ybot + 0.5 + TRK * t for n, t in track.items()}
    ystub = {}
    for n, x in stubs_b + stubs_t:
        ystub.setdefault(n, {})[round(x, 3)] = ty[n]
    for n, (lo, hi) in iv.items():
        hwire(d, "met2", lo, hi, ty[n])
    lo = min([v[0] for v in iv.values()] + [xvss]) - 0.3
    hi = max(v[1] for v in iv.values()) + 0.3
    ysh = [ybot + 0.5 + TRK * t for t in shields]
    for ys in ysh:
        hwire(d, "met2", lo, hi, ys)
    return ystub, ty, ysh, ybot + 0.5 + TRK * (nt - 1) + 0.5


def fill_ystub(ystub, extra):
    for n, dct in extra.items():
        ystub.setdefault(n, {}).update(dct)


def left_edge(spans, space=0.8):
    """Tracks for sorted (lo, hi) spans, each on the lowest track whose last
    span ends more than `space` before it; returns the track of each span."""
    tracks, out = [], []
    for lo, hi in spans:
        for t, last in enumerate(tracks):
            if lo > last + space:
                tracks[t] = hi
                break
        else:
            tracks.append(hi)
            t = len(tracks) - 1
        out.append(t)
    return out
