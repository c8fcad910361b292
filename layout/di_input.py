"""di_input: the PMOS direct-injection input, eight 25/5 fingers in one n-well on DET."""

from prims import Drawing, cut_array, li_m1_strip, mos, ntap, stack, vwire


# ==========================================================================
# di_input
#
# One diffusion strip, 25 um wide, crossed by eight L = 5 um gates (the
# schematic's 200/5 um as eight 25/5 fingers, so that the block fits a 34 um
# column pitch). Source and drain strips alternate, sources at both ends:
#   DET | g | INT | g | DET | g | INT | ... | g | DET     (five DET, four INT)
# so INT touches four drain strips of 25 x 0.4 um (40 um2 of junction in
# all), each one contact row high. Over the strip run two met2 straps: INT
# on the right (the integrator's side), DET on the left. The gates are
# contacted on the left and joined in li (no current flows in VTGT). An n+
# ring in the n-well surrounds the device and ties the well to DET.

W, L, NF = 25.0, 5.0, 8
GL = 0.235 + 0.17 + 0.08      # poly past the diffusion on the contact side
RING_GAP = 1.0                # ring's inner edge from the nearest shape
RW = 0.3                      # ring strip width


def draw():
    d = Drawing("di_input")
    x0, y0 = 2.0, 2.0
    m = mos(d, x0, y0, W, L, NF, kind="p", gl=GL, gr=0.13)
    dbox = m["box"]

    # gates: contacts on the left, one li strap joining the eight, a met1 pad
    # below the device for the VTGT port
    sp = 0.235
    cx1, cx2 = x0 - sp - 0.17, x0 - sp
    for (g1, g2) in m["gate"]:
        cb = cut_array(d, "licon", 0.17, 0.19, cx1, g1 + 0.08, cx2, g2 - 0.08)
        d.box("npc", cx1 - 0.1, cb[1] - 0.1, cx2 + 0.1, cb[3] + 0.1)
    yg1 = m["gate"][-1][1] - 0.08
    yvt = dbox[1] - 0.6                   # VTGT pad, below the strip
    d.box("li", cx1, yvt - 0.4, cx2, yg1)
    li_m1_strip(d, cx1, yvt - 0.4, cx2, yvt + 0.4)
    d.label("met1", "VTGT", (cx1 + cx2) / 2, yvt)

    # source / drain straps (met2), vias on each strip's met1 bar
    x_det, x_int = x0 + 3.0, x0 + W - 3.0
    ys = {"DET": [], "INT": []}
    for i, (yc, _) in enumerate(m["sd"]):
        n = "DET" if i % 2 == 0 else "INT"
        x = x_det if n == "DET" else x_int
        stack(d, x, yc, "met1", "met2")
        ys[n].append(yc)
    vwire(d, "met2", x_int, min(ys["INT"]), max(ys["INT"]))
    d.label("met2", "INT", x_int, max(ys["INT"]))

    # the n+ guard ring (DET) and the n-well
    rx1 = cx1 - RING_GAP - RW
    rx2 = dbox[2] + RING_GAP
    ry1 = yvt - 0.4 - RING_GAP - RW
    ry2 = dbox[3] + RING_GAP
    ntap(d, rx1, ry1, rx2 + RW, ry1 + RW)            # bottom
    ntap(d, rx1, ry2, rx2 + RW, ry2 + RW)            # top
    ntap(d, rx1, ry1 + RW, rx1 + RW, ry2)            # left
    ntap(d, rx2, ry1 + RW, rx2 + RW, ry2)            # right
    d.box("nwell", rx1 - 0.4, ry1 - 0.4, rx2 + RW + 0.4, ry2 + RW + 0.4)
    # DET strap from the bottom ring to the top ring, tied to both
    yb, yt = ry1 + RW / 2, ry2 + RW / 2
    vwire(d, "met2", x_det, yb, yt)
    for y in (yb, yt):
        stack(d, x_det, y, "li", "met2")
    d.label("met2", "DET", x_det, yt)
    return d
