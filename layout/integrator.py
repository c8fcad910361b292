"""integrator: C_int's two MIM plates over the followers, their tails and the reset switch."""

from prims import (
    Drawing, GATE_CONT, cut_array, hwire, li_m1_strip, mim, mos, ntap, ptap,
    stack, vwire)


# ==========================================================================
# integrator
#
# C_int: two 22.21 um cap_mim_m3_1 plates side by side, their met4 top
# plates (INT) joined by a met4 bridge and nothing drawn above them; the
# met3 bottom plate (VSS) is one sheet under both and shields the devices
# beneath it from INT. INT leaves the plates at the top-left corner through
# a met4 tongue, where the reset switch sits: RSTB and VRST stay at that
# corner, away from VOS.
#
# Under the plates, left to right:
#   followers  one nfet_01v8_lvt strip, W 6 um, ten L 2.4 um gates, common
#              drain VDD. Gates from the bottom: D A A B B B B A A D
#              (A signal follower, gate INT; B replica, gate VTGT; D dummy,
#              gate, source and drain on VDD): source strips VOS, VOR, VOR,
#              VOS, so each follower has four 6 um fingers about one centre.
#              INT's gate contacts on the left, VTGT's on the right; VDD,
#              VOS and VOR in met2 straps over the strip.
#   tails      eight nfet_01v8 columns, W 1.25 um, L 10 um, drain at the
#              top, source VSS at the bottom: D C A B B A C D (A signal
#              tail, drain VOS; B replica tail, drain VOR; C the diode,
#              drain IBSF; D dummy on VSS). The six active gates are one
#              poly band (IBSF), contacted in the gaps beside the diodes.
# A p+ tap strip along the followers and under the tails is VSS.

# followers
XF, YF = 10.0, 3.0
WF, LF = 6.0, 2.4
GATES_F = "DAABBBBAAD"
SD_F = ["VDD", "VDD", "VOS", "VDD", "VOR", "VDD", "VOR", "VDD", "VOS", "VDD", "VDD"]
X_STRAP = {"VDD": XF + 1.0, "VOS": XF + 3.0, "VOR": XF + 5.0}
# tails
XT, YT, PT = 20.0, 6.0, 2.0
WT, LT = 1.25, 10.0
COLS_T = "DCABBACD"
DRAIN_T = {"A": "VOS", "B": "VOR", "C": "IBSF"}
# rails and buses
Y_VOS, Y_VOR, Y_VTGT, Y_IBSF = 25.6, 19.0, 13.0, 11.4
Y_TAP = 5.0                     # tails' p+ tap strip (bottom edge)
Y_VSS = 2.4                     # VSS rail (met2) under the cell
Y_VDD = 33.0
X_RIGHT = 38.5                  # right ends of the port wires
# C_int: capm corner, side (1.000 pF a plate: 2 fF/um2 x 22.36^2), gap
XC, YC, SC, GC = 2.0, 4.0, 22.21, 1.2
# reset switch
XR, YR = 4.0, 29.0


def contact_gate(d, x0, w, g, side):
    """Poly contacts on one gate's extension to the left or right (nfet
    spacing), with npc; returns (cx1, cx2)."""
    if side == "l":
        cx1, cx2 = x0 - 0.19 - 0.17, x0 - 0.19
    else:
        cx1, cx2 = x0 + w + 0.19, x0 + w + 0.19 + 0.17
    cb = cut_array(d, "licon", 0.17, 0.19, cx1, g[0] + 0.08, cx2, g[1] - 0.08)
    d.box("npc", cx1 - 0.1, cb[1] - 0.1, cx2 + 0.1, cb[3] + 0.1)
    return cx1, cx2


def followers(d):
    m = mos(d, XF, YF, WF, LF, len(GATES_F), gl=GATE_CONT, gr=GATE_CONT)
    gates, sd = m["gate"], m["sd"]
    b = m["box"]
    d.box("lvtn", b[0] - 0.6, b[1] - 0.3, b[2] + 0.6, b[3] + 0.3)
    # INT: the A gates' contacts on the left, one li strap
    ia = [k for k, t in enumerate(GATES_F) if t == "A"]
    for k in ia:
        cl = contact_gate(d, XF, WF, gates[k], "l")
    d.box("li", cl[0], gates[ia[0]][0], cl[1], gates[ia[-1]][1])
    x_int = (cl[0] + cl[1]) / 2
    # VTGT: the B gates' contacts on the right, one li strap
    ib = [k for k, t in enumerate(GATES_F) if t == "B"]
    for k in ib:
        cr = contact_gate(d, XF, WF, gates[k], "r")
    d.box("li", cr[0], gates[ib[0]][0], cr[1], gates[ib[-1]][1])
    x_vt = (cr[0] + cr[1]) / 2
    # dummies: gate contact on the right, joined in li to the VDD strip
    # inside them
    for k in (0, len(GATES_F) - 1):
        c = contact_gate(d, XF, WF, gates[k], "r")
        j = 1 if k == 0 else len(GATES_F) - 1
        yj = sd[j][0]
        d.box("li", XF + WF - 0.3, yj - 0.085, c[1], yj + 0.085)
        d.box("li", c[0], min(gates[k][0], yj - 0.085), c[1], max(gates[k][1], yj + 0.085))
    # straps over the strip: a via on each strip's met1 bar
    ys = {}
    for i, (yc, _) in enumerate(sd):
        n = SD_F[i]
        stack(d, X_STRAP[n], yc, "met1", "met2")
        ys.setdefault(n, []).append(yc)
    vwire(d, "met2", X_STRAP["VDD"], min(ys["VDD"]), Y_VDD)
    vwire(d, "met2", X_STRAP["VOS"], min(ys["VOS"]), max(ys["VOS"]))
    vwire(d, "met2", X_STRAP["VOR"], min(ys["VOR"]), max(ys["VOR"]))
    # p+ tap strip along the right side (VSS), down to the tails' strip
    xt = XF + WF + 0.9
    ptap(d, xt, YF, xt + 0.3, m["box"][3])
    d.box("tap", xt, Y_TAP, XT - 0.6, Y_TAP + 0.3)
    d.box("li", xt, Y_TAP, XT - 0.6, Y_TAP + 0.3)
    d.box("psdm", xt - 0.125, Y_TAP - 0.125, XT - 0.6 + 0.125, Y_TAP + 0.3 + 0.125)
    return {"x_int": x_int, "x_vt": x_vt, "gates": gates}


def tails(d):
    n = len(COLS_T)
    xs = [XT + i * PT for i in range(n)]
    cols = []
    for i, t in enumerate(COLS_T):
        gl = GATE_CONT if i == 0 else 0.13
        gr = GATE_CONT if i == n - 1 else 0.13
        cols.append(mos(d, xs[i], YT, WT, LT, 1, gl=gl, gr=gr, mcon_sd=False))
    g = cols[0]["gate"][0]
    # the IBSF band across the six active columns
    d.box("poly", xs[1] - 0.13, g[0], xs[n - 2] + WT + 0.13, g[1])
    # band contacts in the gaps beside the diodes (C|A), li, and the IBSF bar
    ym = (g[0] + g[1]) / 2
    for i in (1, n - 3):
        x = xs[i] + WT + (PT - WT) / 2
        cb = cut_array(d, "licon", 0.17, 0.19, x - 0.085, g[0] + 0.08, x + 0.085, g[1] - 0.08)
        d.box("npc", x - 0.185, cb[1] - 0.1, x + 0.185, cb[3] + 0.1)
        d.box("li", x - 0.085, cb[1] - 0.08, x + 0.085, cb[3] + 0.08)
        li_m1_strip(d, x - 0.085, ym - 0.4, x + 0.085, ym + 0.4)
    xb1, xb2 = xs[1] + WT / 2, xs[n - 2] + WT / 2
    hwire(d, "met1", xb1, xb2, Y_IBSF)
    stack(d, xb2 + 0.9, Y_IBSF, "met1", "met2")
    hwire(d, "met1", xb2, xb2 + 0.9, Y_IBSF)
    hwire(d, "met2", xb2 + 0.9, X_RIGHT, Y_IBSF)
    d.label("met2", "IBSF", X_RIGHT, Y_IBSF)
    # sources: li down to the p+ tap strip
    ptap(d, XT - 0.6, Y_TAP, xs[-1] + WT + 2.0, Y_TAP + 0.3)
    for c in cols:
        yb = c["sd"][0][0]
        d.box("li", c["x0"] + 0.1, Y_TAP + 0.1, c["x0"] + WT - 0.1, yb + 0.085)
    # drains: mcon and met1 on each top strip, then to its net
    xv = {}
    for i, t in enumerate(COLS_T):
        c = cols[i]
        yt = c["sd"][1][0]
        xc = c["x0"] + WT / 2
        if t == "D":
            # dummy: drain and gate joined to VSS by li on the outer side
            side = "l" if i == 0 else "r"
            cl = contact_gate(d, c["x0"], WT, g, side)
            xo = cl[0] if side == "l" else cl[1]
            xi = c["x0"] + 0.1 if side == "l" else c["x0"] + WT - 0.1
            d.box("li", min(xo, xi), yt - 0.085, max(xo, xi), yt + 0.085)
            d.box("li", cl[0], Y_TAP + 0.1, cl[1], yt + 0.085)
            continue
        cut_array(d, "mcon", 0.17, 0.21, xc - 0.3, yt - 0.085, xc + 0.3, yt + 0.085)
        d.box("met1", xc - 0.35, yt - 0.115, xc + 0.35, yt + 0.115)
        net = DRAIN_T[t]
        if net == "IBSF":
            vwire(d, "met1", xc, Y_IBSF, yt)
        else:
            yb = Y_VOS if net == "VOS" else Y_VOR
            vwire(d, "met1", xc, yt, yb)
            stack(d, xc, yb, "met1", "met2")
            xv.setdefault(net, []).append(xc)
    # VSS: the tap strip down to a met2 rail under the cell, which meets the
    # met3 plate at C_int's bottom-left corner (via2 only in the plate's
    # margin, clear of the capm: capm.8)
    x_v = xs[-1] + WT + 1.1
    d.box("li", x_v - 0.15, Y_VSS - 0.085, x_v + 0.15, Y_TAP + 0.3)
    stack(d, x_v, Y_VSS, "li", "met2")
    hwire(d, "met2", XC - 0.5, x_v, Y_VSS)
    vwire(d, "met2", XC - 0.5, Y_VSS, YC - 0.6)
    stack(d, XC - 0.5, YC - 0.6, "met2", "met3")
    d.label("met2", "VSS", x_v, Y_VSS)
    return xv


def reset_switch(d):
    """pfet 0.42/0.15 in its n-well (VDD): drain INT at the bottom, source
    VRST at the top, gate RSTB contacted on a poly pad to the left."""
    m = mos(d, XR, YR, 0.42, 0.15, 1, kind="p", gl=0.2, gr=0.13)
    (g1, g2) = m["gate"][0]
    gc = (g1 + g2) / 2
    # poly pad and contact, 0.235 from the diffusion (licon to psdm 0.11)
    cx2 = XR - 0.235
    cx1 = cx2 - 0.17
    d.box("poly", cx1 - 0.08, gc - 0.135, cx2 + 0.08, gc + 0.135)
    d.box("licon", cx1, gc - 0.085, cx2, gc + 0.085)
    d.box("npc", cx1 - 0.1, gc - 0.185, cx2 + 0.1, gc + 0.185)
    # RSTB: li (0.08 past the contact left and right), mcon, met1 out
    # to the left edge
    d.box("li", cx1 - 0.6, gc - 0.085, cx2 + 0.08, gc + 0.085)
    cut_array(d, "mcon", 0.17, 0.21, cx1 - 0.6, gc - 0.085, cx1 - 0.1, gc + 0.085)
    hwire(d, "met1", 0.6, cx1 - 0.25, gc)
    d.label("met1", "RSTB", 0.6, gc)
    (yd, md), (ys, _) = m["sd"]
    xm = (md[0] + md[2]) / 2
    # VRST: via on the source bar, met2 to the left edge
    stack(d, xm, ys, "met1", "met2")
    hwire(d, "met2", 0.6, xm, ys)
    d.label("met2", "VRST", 0.6, ys)
    # n+ tap to VDD on the right, the n-well
    xn = XR + 0.42 + 0.6
    ntap(d, xn, YR - 0.2, xn + 0.3, YR + 1.2)
    stack(d, xn + 0.15, YR + 0.9, "li", "met2")
    vwire(d, "met2", xn + 0.15, YR + 0.9, Y_VDD)
    d.box("nwell", XR - 1.0, YR - 0.7, xn + 0.3 + 0.5, YR + 1.7)
    return xm, yd


def draw():
    d = Drawing("integrator")
    f = followers(d)
    xv = tails(d)
    xm, yd = reset_switch(d)

    # ---- C_int --------------------------------------------------------------
    mim(d, XC, YC, SC, SC)
    mim(d, XC + SC + GC, YC, SC, SC)
    # top plates joined by a met4 bridge across the gap
    ym = YC + SC / 2
    d.box("met4", XC + SC - 0.5, ym - 1.0, XC + SC + GC + 0.5, ym + 1.0)
    # INT: met4 tongue up past the bottom plate, via3 and via2 to met2
    x_t, y_t = 8.0, YR + 0.2
    d.box("met4", x_t - 0.3, YC + SC - 0.5, x_t + 0.3, y_t + 0.3)
    stack(d, x_t, y_t, "met2", "met4")
    # INT in met2: the switch's drain, the tongue, the followers' INT strap
    stack(d, xm, yd, "met1", "met2")
    hwire(d, "met2", xm, x_t, yd)
    vwire(d, "met2", x_t, 27.0, y_t)
    stack(d, f["x_int"], 27.0, "li", "met2")
    hwire(d, "met2", x_t, f["x_int"], 27.0)
    d.label("met2", "INT", x_t, y_t)

    # ---- buses and ports --------------------------------------------------
    # VTGT from the replica's gate strap, out to the right
    stack(d, f["x_vt"], Y_VTGT, "li", "met2")
    hwire(d, "met2", f["x_vt"], X_RIGHT, Y_VTGT)
    d.label("met2", "VTGT", X_RIGHT, Y_VTGT)
    # VOS and VOR from the follower straps to the tails' drains
    hwire(d, "met2", X_STRAP["VOS"], max(xv["VOS"]) + 1.0, Y_VOS)
    hwire(d, "met2", X_STRAP["VOR"], max(xv["VOR"]) + 1.0, Y_VOR)
    d.label("met2", "VOS", max(xv["VOS"]) + 1.0, Y_VOS)
    d.label("met2", "VOR", max(xv["VOR"]) + 1.0, Y_VOR)
    # VDD along the top: the switch's well tap to the followers' drain strap
    hwire(d, "met2", XR + 0.42 + 0.75, X_STRAP["VDD"], Y_VDD)
    d.label("met2", "VDD", X_STRAP["VDD"], Y_VDD)
    return d
