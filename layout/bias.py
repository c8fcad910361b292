"""bias: the PMOS mirror from the aux leg to the followers' and the OTA's bias diodes."""

from prims import (
    RAIL_GAP, RAIL_H, Dev, Drawing, channel_geometry, draw_rail, draw_row, li_m1_strip, place_row,
    ptap)

# One row of 16 identical units (pfet_01v8 W 2, L 3) between two shorted
# dummies, on one VDD tap rail in one n-well, hanging under a routing channel.
# The diode's six series units (D1-D6, gates on IAUX) sit symmetric about the
# row's centre, the two five-unit outputs interleaved round them, so that a
# gradient along the row moves both outputs alike:
#     dum F O D1 O F D2 F D3 D4 O D5 O F D6 O F dum
# (F: IBSF, O: IBOTA; D1 at VDD, D6's drain is IAUX). A unit with VDD as a
# terminal reaches the rail in li; the series units' lower node goes round
# the unit's side in met1. The port VSS is a p+ tap outside the well: the
# block has no device on VSS, and the port keeps the channel's pin order.

W, L = 2.0, 3.0
ORDER = "F O D O F D F D D O D O F D O F".split()


def draw():
    d = Drawing("bias")
    devs = [Dev("DUM1", "p", W, L, "VDD", "VDD", "VDD")]
    k = {"F": 0, "O": 0, "D": 0}
    for u in ORDER:
        k[u] += 1
        if u == "F":
            devs.append(Dev(f"XMF{k[u]}", "p", W, L, "IBSF", "IAUX", "VDD"))
        elif u == "O":
            devs.append(Dev(f"XMO{k[u]}", "p", W, L, "IBOTA", "IAUX", "VDD"))
        else:
            i = k[u]
            near = "IAUX" if i == 6 else f"ND{i}"
            far = "VDD" if i == 1 else f"ND{i - 1}"
            devs.append(Dev(f"XMD{i}", "p", W, L, near, "IAUX", far))
    devs.append(Dev("DUM2", "p", W, L, "VDD", "VDD", "VDD", flip=True))
    x1, x2 = place_row(devs, 0.0, gap=1.2)

    stubs = [s for dv in devs for s in dv.stubs("VDD")]
    # the ports leave at the channel's left end, beside the well's edge
    xport = {"IAUX": x1 - 1.0, "IBSF": x1 - 1.6, "IBOTA": x1 - 2.2}
    ends = {n: [x] for n, x in xport.items()}

    yrail = 0.0
    rail_y = draw_rail(d, "n", x1 - 0.9, x2 + 0.9, yrail)
    yrow = yrail + RAIL_H + RAIL_GAP
    hrow = 2 * 0.4 + L
    ystub, ty, _, top = channel_geometry(d, stubs, [], ends, yrow + hrow + 0.4, x1,
                                         order=["IBOTA", "IBSF", "IAUX", "ND1+ND3+ND5", "ND2+ND4"])
    draw_row(d, devs, "up", yrow, "VDD", ystub)
    d.box("nwell", x1 - 1.3, yrail - 0.4, x2 + 1.3, top + 0.2)
    for n, x in xport.items():
        d.label("met2", n, x, ty[n])
    # VDD: the rail's met1, labelled at its left end
    d.label("met1", "VDD", x1 - 0.5, rail_y)
    # VSS: a p+ tap outside the well, li, mcon and met1
    xv = x1 - 3.2
    ptap(d, xv, yrail, xv + 0.5, yrail + 1.2)
    li_m1_strip(d, xv + 0.165, yrail + 0.1, xv + 0.335, yrail + 1.1)
    d.label("met1", "VSS", xv + 0.25, yrail + 0.6)
    return d
