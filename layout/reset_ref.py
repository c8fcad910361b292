"""reset_ref: the reset reference's OTA, its divider of gain 1.4, Rz and the MIM above them."""

from prims import (
    Drawing, GATE_CONT, SDH, cut_array, gate_contacts, hwire, left_edge, mim, mos,
    ntap, ptap, res_high_po, stack, vwire)


# ==========================================================================
# reset_ref
#
# Three bands, from the bottom:
#   devices  one row of vertical diffusion columns (4 gates of L 3 each, 14 um
#            tall): the bias mirror's four NMOS columns, the input pair as an
#            ABBA quad, then in one n-well the LVT load mirror as an ABBA quad
#            and the output stage's four fingers. Every terminal rises in a
#            met2 riser right of its column.
#   channel  met1 tracks, one net a track span (left-edge assignment): the
#            risers land on them from below, the resistor ends drop onto them
#            in li from above, the MIM plates' stacks from above. Port nets run
#            to the left edge and are labelled there.
#   divider  102 res_high_po strips (w 0.35, l 102.5) at one 1 um pitch: seven
#            units of 14 strips (1435 um each) in the order B B T B T B B (T the
#            two top units VRST-FB, B the five bottom units FB-VSS; both legs'
#            centroids on the middle unit), two shorted dummy strips at each
#            end; Rz (4 strips of 62.5 um) beside it.
#   MIM      16 slots of 22.2 um cap_mim_m3_1 over the divider: bottom plates
#            (met3) on VRST, one plane over the divider; tops (met4) on VSS for
#            the ten decoupling units and on NZ for the four Miller units (the
#            right column). Nothing but the plates is above met2.
# FBO (the divider's tap) and FBI (the amplifier's inverting input) are two
# ports on separate tracks: the level above joins them, and the stability
# bench breaks the loop between them.

Y0 = 1.5            # bottom of the device diffusions
LG = 3.0            # gate length of every MOS
NF = 4              # gates a column
GATE_CONT_P = 0.235 + 0.17 + 0.08
RPITCH = 0.6        # riser pitch (met2)
TRK = 0.6           # track pitch (met1) in the channel

# MIM slots (column, row) from the bottom left: (top plate net, bottom plate net)
CAP_SLOTS = {}
for _c, _r in [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 0), (2, 1), (2, 2), (2, 3)]:
    CAP_SLOTS[(_c, _r)] = ("VSS", "VRST")      # decoupling: 10 x 1 pF
for _r in range(4):
    CAP_SLOTS[(3, _r)] = ("NZ", "VRST")        # Miller: 4 x 1 pF, far plate on the output
SLOT = 24.6         # slot pitch: 24.2 um plate + 0.4 um gap
MIM_W = 22.2

# Device columns, left to right: (name, width, kind, region nets bottom..top,
# gate nets bottom..top, side of each gate's contact)
COLUMNS = [
    ("sink1", 2.0, "n", ["VSS", "VRST", "VSS", "VRST", "VSS"], ["IBOTA"] * 4, "llll"),
    ("bias", 2.0, "n", ["VSS", "IBOTA", "VSS", "TAIL", "VSS"], ["IBOTA"] * 4, "llll"),
    ("diode", 2.0, "n", ["VSS", "VSS", "IBOTA", "VSS", "IBOTA"], ["VSS", "IBOTA", "IBOTA", "IBOTA"], "rlll"),
    ("sink2", 2.0, "n", ["VSS", "VRST", "VSS", "VRST", "VSS"], ["IBOTA"] * 4, "llll"),
    ("pair", 1.25, "n", ["N1", "TAIL", "N2", "TAIL", "N1"], ["FBI", "VTGT", "VTGT", "FBI"], "lrrl"),
    ("load", 1.0, "p", ["N1", "VDD", "N2", "VDD", "N1"], ["N1"] * 4, "llll"),
    ("out", 5.5, "p", ["VDD", "VRST", "VDD", "VRST", "VDD"], ["N2"] * 4, "llll"),
]
X_DEV = 27.0        # first column's diffusion


def draw():
    d = Drawing("reset_ref")
    conn = {}            # net -> list of (x, kind) landing on its track: kind riser/drop/stack
    risers = []          # (net, x, y_lowest)

    def add(net, x, kind):
        conn.setdefault(net, []).append((x, kind))

    # ---- device row ------------------------------------------------------------
    x = X_DEV
    pwell_x = []
    nwell_x = []
    for name, w, kind, sdn, gn, side in COLUMNS:
        pk = kind == "p"
        gc = GATE_CONT_P if pk else GATE_CONT
        gl = gc if "l" in side else 0.13
        gr = gc if "r" in side else 0.13
        if pk and not nwell_x:
            x += 1.5                             # n-well edge clear of the NMOS taps
        m = mos(d, x, Y0, w, LG, NF, kind=kind, gl=gl, gr=gr)
        ybot, ytop = m["box"][1], m["box"][3]
        if pk:
            d.box("lvtn", x - gl - 0.18, ybot - 0.18, x + w + gr + 0.18, ytop + 0.18)
        # well tap strip right of the diffusion; supply regions join it in li
        tx1 = x + w + 0.64
        if pk:
            ntap(d, tx1, ybot, tx1 + 0.3, ytop)
        else:
            ptap(d, tx1, ybot, tx1 + 0.3, ytop)
        supply = "VDD" if pk else "VSS"
        nets = []
        for n in list(sdn) + list(gn):
            if n not in nets:
                nets.append(n)
        if not pk and supply not in nets:
            nets.append(supply)                  # the pair's tap
        xr = {n: tx1 + 0.3 + 0.5 + i * RPITCH for i, n in enumerate(nets)}
        ylow = {}
        # source/drain regions: supply ones in li to the tap, every one in
        # met1 to its riser
        for i, (yc, m1) in enumerate(m["sd"]):
            n = sdn[i]
            if n == supply:
                d.box("li", x + 0.3, yc - 0.085, tx1 + 0.15, yc + 0.085)
            d.box("met1", m1[2] - 0.01, yc - 0.115, xr[n] + 0.1, yc + 0.115)
            stack(d, xr[n], yc, "met1", "met2")
            ylow[n] = min(ylow.get(n, 99), yc)
        # gates: contacts on their side, li joining a side's gates of one net,
        # a met1 line at the first gate's centre to the riser
        for s in "lr":
            gs = [(g, gn[i]) for i, g in enumerate(m["gate"]) if side[i] == s]
            if not gs:
                continue
            gx = gate_contacts(d, x, w, [g for g, _ in gs], side=s, kind=kind)
            for net in sorted(set(n for _, n in gs)):
                mine = [g for g, n in gs if n == net]
                d.box("li", gx - 0.085, mine[0][0] + 0.08, gx + 0.085, mine[-1][1] - 0.08)
                if net == supply and s == "r":
                    # a dummy gate: li down to the supply regions beside it
                    i0 = [i for i, g in enumerate(m["gate"]) if g == mine[0]][0]
                    d.box("li", gx - 0.085, m["sd"][i0][0] - 0.085, gx + 0.085, m["sd"][i0 + 1][0] + 0.085)
                    continue
                yg = (mine[0][0] + mine[0][1]) / 2
                stack(d, gx, yg, "li", "met1")
                d.box("met1", min(gx, xr[net]) - 0.16, yg - 0.115, max(gx, xr[net]) + 0.16, yg + 0.115)
                stack(d, xr[net], yg, "met1", "met2")
                ylow[net] = min(ylow.get(net, 99), yg)
        if supply not in sdn:
            # the pair's tap: li to met1 at the third gate's centre (free of lines)
            g = m["gate"][2]
            yg = (g[0] + g[1]) / 2
            stack(d, tx1 + 0.15, yg, "li", "met1")
            d.box("met1", tx1 + 0.15 - 0.16, yg - 0.115, xr[supply] + 0.16, yg + 0.115)
            stack(d, xr[supply], yg, "met1", "met2")
            ylow[supply] = yg
        for n, xx in xr.items():
            risers.append((n, xx, ylow[n]))
            add(n, xx, "riser")
        (nwell_x if pk else pwell_x).append((x - gl, max(xr.values()) + 0.2))
        x = max(xr.values()) + 1.4
    # the n-well around the LVT columns and their taps
    nx1 = nwell_x[0][0] - 1.0
    nx2 = nwell_x[-1][1] + 0.5
    d.box("nwell", nx1, Y0 - 1.2, nx2, Y0 + 14.0 + 1.2)
    x_dev_end = x

    # ---- the divider and Rz: strip ends drop in li to the channel ---------------
    n_units, per_unit, l_strip = 7, 14, 102.5
    order = ["D", "B1", "B2", "T1", "B3", "T2", "B4", "B5", "D"]
    X_RES = 2.0
    # vertical plan: channel tracks from YC0; divider bodies start above them
    YC0 = Y0 + 14.0 + 2.0
    # ends: block -> (x of the left end, x of the right end)
    ends = {}
    xs = X_RES
    blocks = []
    for b in order:
        n = 2 if b == "D" else per_unit
        blocks.append((b, xs, n))
        ends.setdefault(b, []).append((xs + 0.175, xs + (n - 1) * 1.0 + 0.175))
        xs += n * 1.0
    x_res_end = xs - 1.0 + 0.35
    # chain: VRST - T1 - RA - T2 - FB ; FB - B3 - RB - B4 - RC - B5 - RD - B2 - RE - B1 - VSS
    chain = [("VRST", "T1", "L"), ("RA", "T1", "R"), ("RA", "T2", "L"), ("FBO", "T2", "R"),
             ("FBO", "B3", "L"), ("RB", "B3", "R"), ("RB", "B4", "L"), ("RC", "B4", "R"),
             ("RC", "B5", "L"), ("RD", "B5", "R"), ("RD", "B2", "R"), ("RE", "B2", "L"),
             ("RE", "B1", "R"), ("VSS", "B1", "L")]
    drops = []          # (net, x)
    for net, b, e in chain:
        xl, xrr = ends[b][0]
        drops.append((net, xl if e == "L" else xrr))
    for xl, xrr in ends["D"]:
        drops.append(("VSS", xl))
        drops.append(("VSS", xrr))
    # Rz: 4 strips of 62.5 um (250 um), N2 at its left end, NZ at its right
    X_RZ = x_res_end + 2.5
    drops.append(("N2", X_RZ + 0.175))
    drops.append(("NZ", X_RZ + 3.175))
    for n, xx in drops:
        add(n, xx, "drop")

    # ---- MIM plates: groups of one net, each with one stack to its track -------
    PX0 = 2.0
    def slot_box(c, r, y0):
        x1 = PX0 + c * SLOT
        y1 = y0 + r * SLOT
        return x1, y1, x1 + 24.2, y1 + 24.2

    # stacks of the plate groups (x, layer, net); the bottom row's slots
    def group_stacks():
        out = []
        seen = set()
        for (c, r) in sorted(CAP_SLOTS, key=lambda k: (k[1], k[0])):
            top, bot = CAP_SLOTS[(c, r)]
            x1 = PX0 + c * SLOT
            if ("met3", bot) not in seen and r == 0:
                seen.add(("met3", bot))
                out.append((x1 + 4.0, "met3", bot, c))
            if ("met4", top) not in seen and r == 0:
                seen.add(("met4", top))
                out.append((x1 + 12.0, "met4", top, c))
        return out
    gstacks = group_stacks()
    for xx, lay, net, c in gstacks:
        add(net, xx, "stack")

    # port nets run to the left edge
    PORTS = ["VTGT", "VRST", "FBO", "FBI", "IBOTA", "VDD", "VSS"]
    XL = 0.3
    # ---- channel: left-edge track assignment -------------------------------------
    items = []
    for net, lst in conn.items():
        xs_ = [p for p, _ in lst]
        lo = XL if net in PORTS else min(xs_)
        items.append((lo - 0.2, max(xs_) + 0.2, net))
    items.sort()
    tnet = {}
    for t, (lo, hi, net) in zip(left_edge([(lo, hi) for lo, hi, _ in items]), items):
        tnet[net] = (t, lo, hi)
    ntr = max([t for t, _, _ in tnet.values()], default=-1) + 1
    ty = {net: YC0 + t * TRK for net, (t, lo, hi) in tnet.items()}
    for net, (t, lo, hi) in tnet.items():
        hwire(d, "met1", lo + 0.2, hi - 0.2, ty[net])
        if net in PORTS:
            d.label("met1", net, XL + 0.1, ty[net])
    YC1 = YC0 + (ntr - 1) * TRK

    # risers up to their track
    for n, xx, yl in risers:
        vwire(d, "met2", xx, yl, ty[n])
        stack(d, xx, ty[n], "met1", "met2")

    # the resistors, above the channel
    YR = YC1 + 1.0 + 2.36          # strips' body bottom
    for b, xb, n in blocks:
        res_high_po(d, xb, YR, n, l_strip if b != "D" else l_strip, pitch=1.0)
    # one implant and marker region over the whole divider
    e = 0.2
    for k in ("rpm", "psdm", "npc"):
        d.box(k, X_RES - e, YR - 2.16 - e, x_res_end + e, YR + l_strip - 0.16 + 2.16 + e)
    res_high_po(d, X_RZ, YR, 4, 62.5, pitch=1.0)
    for n, xx in drops:
        ytop = YR - 2.16 + 0.08
        d.box("li", xx - 0.085, ty[n] - 0.085, xx + 0.085, ytop + 0.3)
        stack(d, xx, ty[n], "li", "met1")

    # ---- MIM ----------------------------------------------------------------------
    PY0 = YR - 2.36                # plates from the strips' heads up
    plates = {}
    for (c, r), (top, bot) in CAP_SLOTS.items():
        x1, y1, x2, y2 = slot_box(c, r, PY0)
        m3, m4 = mim(d, x1 + 1.0, y1 + 1.0, MIM_W, MIM_W)
        plates[(c, r)] = (m3, m4)
    # bridges between neighbours of one net: met3 bottoms, met4 tops
    for (c, r), (top, bot) in CAP_SLOTS.items():
        for dc, dr in ((1, 0), (0, 1)):
            nb = (c + dc, r + dr)
            if nb not in CAP_SLOTS:
                continue
            ntop, nbot = CAP_SLOTS[nb]
            x1, y1, x2, y2 = slot_box(c, r, PY0)
            if dc:
                if nbot == bot:
                    d.box("met3", x2 - 0.1, y1 + 2.0, x2 + 0.5, y2 - 2.0)
                if ntop == top:
                    d.box("met4", x2 - 1.3, y1 + 10.1, x2 + 1.7, y1 + 14.1)
            else:
                if nbot == bot:
                    d.box("met3", x1 + 2.0, y2 - 0.1, x2 - 2.0, y2 + 0.5)
                if ntop == top:
                    d.box("met4", x1 + 10.1, y2 - 1.3, x1 + 14.1, y2 + 1.7)
    # each group's tongue down to its track, and the stack there
    for xx, lay, net, c in gstacks:
        yb = PY0 + (1.2 if lay == "met4" else 0.1)
        vwire(d, lay, xx, ty[net], yb, w=0.6)
        stack(d, xx, ty[net], "met1", lay)
    return d
