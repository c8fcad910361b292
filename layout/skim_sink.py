"""skim_sink: the SBC tops, replica, gate-line follower and start-up under C_D."""

from prims import (
    Drawing, GATE_CONT, SDH, cut_array, gate_contacts, hwire, li_m1_strip,
    mim, mos, native_nfet, ntap, ptap, res_high_po, stack, vwire)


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


def draw():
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

    # the follower's tail XRT: 6 strips of 33.89 um (203 um), bottom end VSS
    # (li to a p+ tap), top end VG
    xres = 66.0
    r0, r1 = res_high_po(d, xres, 8.2, 6, 33.89, pitch=1.0)   # 6 x 33.89 = 203.3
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
