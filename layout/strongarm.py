"""strongarm: the PMOS-input StrongARM comparator, its NOR SR latch and logic."""

from prims import (
    GAP, PSP, RAIL_GAP, RAIL_H, Dev, Drawing, channel_geometry, draw_rail, draw_row, fill_ystub,
    gate_contacts, hwire, li_m1_strip, mos, place_row, row_height, vwire)
from prims import stack_once as stack


# From the bottom (VOS and VOR enter at the bottom edge; STB and CMP leave at
# the top, on the far side):
#   n-well A  rail, dummies, the input quad, dummies; channel Q; the latch PMOS
#             row (dummy, XM3, tail XMT, XM4, dummy) hanging from its rail
#   p-sub     the latch NMOS and reset row (dummy, XM5, XMR1, XMR3 | XMR4,
#             XMR2, XM6, dummy); channel C; the logic NMOS row; channel L
#   n-well B  the logic PMOS row hanging from its rail
# The latch halves are mirrored about the quad's centre line (XM4, XM6, XMR2,
# XMR4 drawn flipped), and the nets of the two sides leave to mirrored trunks:
# OS and XS on the left, OR and XR on the right, each latch node's trunk
# beside a supply trunk, and the channels' tracks ordered so that each side's
# nets have mirror-image neighbours and crossings (see the orders below).
#
# The quad: two strips 13.5 um wide side by side, each with two gates of
# L 2.2 um: left from the bottom A B (regions XS | T | XR), right
# B A (XR | T | XS), A = XM1a/XM1b on VOS, B = XM2a/XM2b on VOR. The two
# sides share one centroid in x and in y, and each side's drain is two end
# regions alike (one strip drawn as A B B A would give XS two end regions and
# XR one shared middle region: twice XS's junction). A dummy strip
# (13.5/2.2, all on VDD) below and above each strip. The gates are contacted
# in the gap between the strips, where VOS and VOR run down to the bottom
# edge in met2; met1 straps over the diffusion take XS, T and XR up into
# channel Q.

WQ, LQ = 13.5, 2.2


def draw():
    d = Drawing("strongarm")
    cx = 0.0                                  # the mirror axis
    QGAP = 2.6                                # between the strips: gate contacts, VOS, VOR
    xL, xR = cx - QGAP / 2 - WQ, cx + QGAP / 2

    # ---- rows (x placement) -------------------------------------------------
    p2 = [Dev("DP1", "p", 3.2, 0.6, "VDD", "VDD", "VDD"),
          Dev("XM3", "p", 3.2, 0.6, "XS", "OR", "OS"),
          Dev("XMT", "p", 0.42, 2.5, "T", "STBB", "VDD"),
          Dev("XM4", "p", 3.2, 0.6, "XR", "OS", "OR", flip=True),
          Dev("DP2", "p", 3.2, 0.6, "VDD", "VDD", "VDD", flip=True)]
    n1 = [Dev("DN1", "n", 1.5, 0.6, "VSS", "VSS", "VSS"),
          Dev("XM5", "n", 1.5, 0.6, "OS", "OR", "VSS"),
          Dev("XMR1", "n", 0.42, 0.15, "OS", "STBB", "VSS"),
          Dev("XMR3", "n", 0.42, 0.15, "XS", "STBB", "VSS"),
          Dev("XMR4", "n", 0.42, 0.15, "XR", "STBB", "VSS", flip=True),
          Dev("XMR2", "n", 0.42, 0.15, "OR", "STBB", "VSS", flip=True),
          Dev("XM6", "n", 1.5, 0.6, "OR", "OS", "VSS", flip=True),
          Dev("DN2", "n", 1.5, 0.6, "VSS", "VSS", "VSS", flip=True)]
    # logic: one column an N/P pair, the OS path left, the OR path right;
    cols = [("XMC1", "XMC2", "OS", "OSN", "OSN"),      # (N, P, gate, N drain, P near)
            ("XMC3", "XMC4", "OSN", "OSP", "OSP"),
            ("XMA3", "XMA1", "OSP", "Q", "NA"),
            ("XMA4", "XMA2", "QB", "Q", "Q"),
            ("XMO3", "XMO4", "Q", "QD", "QD"),
            ("XMI1", "XMI2", "STB", "STBB", "STBB"),
            ("XMO1", "XMO2", "QB", "CMP", "CMP"),
            ("XMB4", "XMB2", "Q", "QB", "QB"),
            ("XMB3", "XMB1", "ORP", "QB", "NB"),
            ("XMD3", "XMD4", "ORN", "ORP", "ORP"),
            ("XMD1", "XMD2", "OR", "ORN", "ORN")]
    wn = {"XMO1": 0.84, "XMO3": 0.84}
    wp = {"XMO2": 1.2, "XMO4": 1.2}
    lp = {}
    far_p = {"XMA2": "NA", "XMB2": "NB"}
    n2, p3, colw = [], [], []
    x = None
    pairs = []
    for k, (nn, pn, g, dn, dp) in enumerate(cols):
        fl = k > len(cols) // 2                  # the OR half mirrored
        a = Dev(nn, "n", wn.get(nn, 0.42), 0.15, dn, g, "VSS", flip=fl) if nn else None
        b = Dev(pn, "p", wp.get(pn, 0.84), lp.get(pn, 0.3), dp, g, far_p.get(pn, "VDD"),
                flip=fl) if pn else None
        pairs.append((a, b))
        n2 += [a] if a else []
        p3 += [b] if b else []
    # columns: the wider of the pair sets the pitch; N and P share the edge
    # on their gate's side
    widths = [max(dv.w for dv in pr if dv) for pr in pairs]
    x = cx - (sum(widths) + GAP * (len(cols) - 1)) / 2
    for pr, wc in zip(pairs, widths):
        for dv in pr:
            if dv:
                dv.x0 = x + wc - dv.w if dv.flip else x
        x += wc + GAP
    byname = {dv.name: dv for dv in n2 + p3}
    place_row(n1, cx)
    # latch PMOS row: the tail alone in the middle, XM3 and XM4 2 um from it,
    # so that the tail's STBB stub stands apart from both latch nodes
    place_row(p2[:2], cx - 0.21 - 2.0 - (3.2 + GAP + 3.2) / 2)
    place_row(p2[3:], cx + 0.21 + 2.0 + (3.2 + GAP + 3.2) / 2)
    p2[2].x0 = cx - 0.21
    # trunk columns mirrored about the axis
    xr = max(xR + WQ + 1.0, n2[-1].x0 + n2[-1].w + 1.6, p2[-1].x0 + p2[-1].w + 1.0,
             n1[-1].x0 + n1[-1].w + 1.0, -(n2[0].x0 - 1.6))
    xl = -xr

    # trunks (met3): the two sides' nets mirrored, each latch node beside a
    # supply trunk (OS by VSS, OR by VDD), STBB outermost, away from OR
    trunk = {"XS": xl - 1.0, "OS": xl - 2.0, "VSS": xl - 3.0,
             "XR": xr + 1.0, "OR": xr + 2.0, "VDD": xr + 3.0, "STBB": xr + 4.0}
    trunk2 = {"STBB": xl - 4.0}                 # STBB mirrored: it crosses OS and OR alike
    # quad straps (x) over the diffusion
    # left strip A B (regions XS T XR from the bottom), right strip B A
    # (XR T XS): the right strip is the left one mirrored, XS and XR
    # exchanged, straps included, so XS's two straps mirror XR's
    nets_sd = (["XS", "T", "XR"], ["XR", "T", "XS"])
    sx = ({"XS": xL + 3.0, "T": xL + WQ / 2, "XR": xL + WQ - 2.0},
          {"XS": xR + 2.0, "T": xR + WQ / 2, "XR": xR + WQ - 3.0})
    xdq = (xL + 0.6, xR + WQ - 0.6)             # top dummies' VDD stubs

    # ---- channels: stubs ------------------------------------------------------
    stQ_b = [(n, x) for k in (0, 1) for n, x in sx[k].items()] + [("VDD", x) for x in xdq]
    stQ_t = [s for dv in p2 for s in dv.stubs("VDD")]
    stC_b = [s for dv in n1 for s in dv.stubs("VSS")]
    stL_b = [s for dv in n2 for s in dv.stubs("VSS")]
    stL_t = [s for dv in p3 for s in dv.stubs("VDD")]
        # risers off the stubs' vias, on their own x
    riser = {"STB": byname["XMI1"].gate_x() + 0.55, "CMP": byname["XMO1"].near_x() + 0.65}

    def ends(stubs):
        nets = {n for n, _ in stubs}
        e = {n: [trunk[n]] + ([trunk2[n]] if n in trunk2 else []) for n in nets if n in trunk}
        for n in nets & set(riser):
            e[n] = [riser[n]]
        return e

    # ---- vertical build, bottom up ----------------------------------------------
    y = 0.0
    # bottom rail (VDD) of well A
    rail_q = draw_rail(d, "n", xL - 0.9, xR + WQ + 0.9, y)
    rails = [("VDD", rail_q, xL - 0.9)]
    y += RAIL_H + RAIL_GAP
    # bottom dummies, the quad's two strips, top dummies
    ext = PSP + 0.17 + 0.08
    xs_ = (xL, xR)
    dmb = [mos(d, x_, y, WQ, LQ, 1, kind="p", gl=ext if k == 0 else 0.13,
               gr=0.13 if k == 0 else ext, mcon_sd=False) for k, x_ in enumerate(xs_)]
    y = dmb[0]["box"][3] + 0.6
    quad = [mos(d, xL, y, WQ, LQ, 2, kind="p", gl=0.13, gr=ext, mcon_sd=False),
            mos(d, xR, y, WQ, LQ, 2, kind="p", gl=ext, gr=0.13, mcon_sd=False)]
    y = quad[0]["box"][3] + 0.6
    dmt = [mos(d, x_, y, WQ, LQ, 1, kind="p", gl=ext if k == 0 else 0.13,
               gr=0.13 if k == 0 else ext, mcon_sd=False) for k, x_ in enumerate(xs_)]
    ytopq = dmt[0]["box"][3]
    # one implant and one LVT mark over the quad and its dummies
    d.box("psdm", xL - 0.125, dmb[0]["box"][1] - 0.125, xR + WQ + 0.125, ytopq + 0.125)
    d.box("lvtn", xL - ext - 0.2, dmb[0]["box"][1] - 0.2, xR + WQ + ext + 0.2, ytopq + 0.2)
    # dummies: gate contact on the outer side, li joining gate and both terminals
    for k, dm in enumerate(dmb + dmt):
        x_, side = xs_[k % 2], "l" if k % 2 == 0 else "r"
        (g1, g2) = dm["gate"][0]
        gx = gate_contacts(d, x_, WQ, [(g1, g2)], side=side, kind="p")
        (yb, lib), (yt, lit) = dm["sd"]
        ylo = 0.1 if k < 2 else yb          # bottom ones: down to the rail
        d.box("li", gx - 0.085, ylo, gx + 0.085, yt + 0.085)
        for li in (lib, lit):
            if side == "l":
                d.box("li", gx - 0.085, li[1], li[0] + 0.1, li[3])
            else:
                d.box("li", li[2] - 0.1, li[1], gx + 0.085, li[3])
        if k < 2:   # bottom terminal also straight down to the rail
            d.box("li", lib[0], 0.1, lib[2], lib[3])

    # channel Q
    yQ = ytopq + 0.4
    # track order for mirror-image surroundings: each of XS, XR, OS, OR
    # between a supply, a shield, T or the other side's twin, and the stubs
    # of each side crossing the same nets (OS and OR, reached from above
    # only, on top; XS and XR below them)
    ystubQ, tyQ, shQ, topQ = channel_geometry(
        d, stQ_b, stQ_t, ends(stQ_b + stQ_t), yQ, trunk["VSS"],
        order=["VDD", "XS", "T", "XR", "shield", "OS", "OR", "shield", "STBB"])
    # quad terminals: mcons on the regions at the straps, straps up to the tracks
    for k, q in enumerate(quad):
        low = {}
        for (yc, li), n in zip(q["sd"], nets_sd[k]):
            x_ = sx[k][n]
            d.box("mcon", x_ - 0.085, yc - 0.085, x_ + 0.085, yc + 0.085)
            low[n] = min(low.get(n, yc), yc)
        for n, x_ in sx[k].items():
            vwire(d, "met1", x_, low[n] - 0.06, tyQ[n])
            stack(d, x_, tyQ[n], "met1", "met2")
    # top dummies' VDD stubs
    for k, dm in enumerate(dmt):
        yt = dm["sd"][1][0]
        x_ = xdq[k]
        d.box("mcon", x_ - 0.085, yt - 0.085, x_ + 0.085, yt + 0.085)
        vwire(d, "met1", x_, yt - 0.06, tyQ["VDD"])
        stack(d, x_, tyQ["VDD"], "met1", "met2")
    # quad gates, contacted in the gap: met1 jogs to the VOS and VOR straps
    # (met2) in the gap's middle, which run down to the bottom edge. At the
    # upper gates the two jogs pass at different heights.
    gl_, gr_ = quad[0]["gate"], quad[1]["gate"]
    xgl = gate_contacts(d, xL, WQ, gl_, side="r", kind="p")
    xgr = gate_contacts(d, xR, WQ, gr_, side="l", kind="p")
    xvos, xvor = cx - 0.4, cx + 0.4
    ybot = -0.6
    jogs = [(xgl, gl_[0], 0.0, xvos), (xgr, gr_[1], 0.5, xvos),     # A: VOS
            (xgl, gl_[1], -0.5, xvor), (xgr, gr_[0], 0.0, xvor)]    # B: VOR
    for xg, (g1, g2), dy, xt in jogs:
        li_m1_strip(d, xg - 0.085, g1 + 0.3, xg + 0.085, g2 - 0.3)
        yj = (g1 + g2) / 2 + dy
        hwire(d, "met1", xg, xt, yj)
        stack(d, xt, yj, "met1", "met2")
    ytopg = max(g[1] for g in gl_ + gr_)
    for xt, name in ((xvos, "VOS"), (xvor, "VOR")):
        vwire(d, "met2", xt, ybot, (gl_[1][0] + gl_[1][1]) / 2 + 0.5)
        d.label("met2", name, xt, ybot + 0.2)

    # row P2, hanging from its VDD rail
    ystub = {}
    fill_ystub(ystub, ystubQ)
    yP2 = topQ + 0.4
    hP2 = row_height(p2)
    draw_row(d, p2, "down", yP2 + hP2, "VDD", ystub)
    yr = yP2 + hP2 + RAIL_GAP
    rails.append(("VDD", draw_rail(d, "n", p2[0].x0 - 0.9, p2[-1].x0 + p2[-1].w + 0.9, yr), p2[0].x0 - 0.9))
    # well A: from the bottom rail to the P2 rail
    wa = (min(xL - 1.3, p2[0].x0 - 1.3), -0.4, max(xR + WQ + 1.3, p2[-1].x0 + p2[-1].w + 1.3),
          yr + RAIL_H + 0.4)
    d.box("nwell", *wa)
    # row N1 on its VSS rail
    yr = wa[3] + 0.5
    rails.append(("VSS", draw_rail(d, "p", n1[0].x0 - 0.9, n1[-1].x0 + n1[-1].w + 0.9, yr), n1[0].x0 - 0.9))
    yN1 = yr + RAIL_H + RAIL_GAP
    hN1 = row_height(n1)
    yC = yN1 + hN1 + 0.4
    ystubC, tyC, shC, topC = channel_geometry(
        d, stC_b, [], ends(stC_b), yC, trunk["VSS"],
        order=["shield", "XS+XR", "shield", "OS", "OR", "shield", "STBB"])
    fill_ystub(ystub, ystubC)
    draw_row(d, n1, "up", yN1, "VSS", ystub)
    # row N2 on its VSS rail
    yr = topC + 0.3
    x1n, x2n = n2[0].x0 - 0.9, n2[-1].x0 + n2[-1].w + 0.9
    rails.append(("VSS", draw_rail(d, "p", x1n, x2n, yr), x1n))
    yN2 = yr + RAIL_H + RAIL_GAP
    hN2 = row_height(n2)
    yL = yN2 + hN2 + 0.4
    ystubL, tyL, shL, topL = channel_geometry(
        d, stL_b, stL_t, ends(stL_b + stL_t), yL, trunk["VSS"], order=["OS+OR", "OSN+Q+ORP", "OSP+QB+ORN", "NA+QD+STB+CMP", "NB", "shield", "STBB"])
    fill_ystub(ystub, ystubL)
    draw_row(d, n2, "up", yN2, "VSS", ystub)
    yP3 = topL + 0.4
    hP3 = row_height(p3)
    draw_row(d, p3, "down", yP3 + hP3, "VDD", ystub)
    yr = yP3 + hP3 + RAIL_GAP
    rails.append(("VDD", draw_rail(d, "n", x1n, x2n, yr), x1n))
    d.box("nwell", x1n - 0.4, yP3 - 0.6, x2n + 0.4, yr + RAIL_H + 0.4)
    ytop = yr + RAIL_H + 0.8

    # ---- rails to their trunks, trunks, risers --------------------------------
    tys = {}
    for yy in shQ + shC + shL:
        tys.setdefault("VSS", []).append(yy)
        stack(d, trunk["VSS"], yy, "met2", "met3")
    for ch in (tyQ, tyC, tyL):
        for n, yy in ch.items():
            if n in trunk:
                tys.setdefault(n, []).append(yy)
                stack(d, trunk[n], yy, "met2", "met3")
                if n in trunk2:
                    stack(d, trunk2[n], yy, "met2", "met3")
    for n, yy, x1 in rails:
        hwire(d, "met1", x1 + 0.2, trunk[n], yy, w=0.3)
        stack(d, trunk[n], yy, "met1", "met3")
        tys.setdefault(n, []).append(yy)
    for n, x_ in list(trunk.items()) + list(trunk2.items()):
        ys = tys[n]
        vwire(d, "met3", x_, min(ys), max(ys), w=0.4)
    d.label("met3", "VDD", trunk["VDD"], max(tys["VDD"]))
    d.label("met3", "VSS", trunk["VSS"], max(tys["VSS"]))
    for n, x_ in riser.items():
        stack(d, x_, tyL[n], "met2", "met3")
        vwire(d, "met3", x_, tyL[n], ytop, w=0.4)
        d.label("met3", n, x_, ytop - 0.2)
    return d
