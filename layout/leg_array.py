#!/usr/bin/env python3
"""Heltra leg array, step 2 of 2: one output's 47 pull-up and 47 pull-down legs.

Reads the kit devices that layout/devices.py made from IHP's PCells
(build/gds/leg_devices.gds: pu_sw, pu_r, pd_sw, pd_r), places them and wires
them with gdstk, and writes build/gds/leg_array.gds (cell leg_array, ports as
in analog/leg_array.sp: VDRV VSS OUT PG0..PG5 NG0..NG5).

Plan (um; y = 0 is the middle of the OUT bus), 49 columns at a 3.0 um pitch:

   y 21.3..  M3 gate buses PG0, PG5, PG4, PG3, PG2, PG1 outward, one M2 riser a leg to its group's bus
   y 20.5    N+ tap strip in the well, M1, tied to the switch sources: VDRV
   y 18.3    gate poly bar and contact of each pull-up switch
   y 13..18  pull-up switch, sg13_lv_pmos 10/0.13 ng=2, in one NWell;
             M2 VDRV strap over the row, vias on both source strips
   y 1.2..      pull-up rppd (vertical, 2 x 10.2 um today); drain strip to its top head
   y -1.1..1.1  OUT bus, M1 and M2, which takes every rppd's inner head
   y ..-1.2     pull-down rppd (2 x 12.2 um today)
   y -19..-15  pull-down switch, sg13_lv_nmos 8/0.13 ng=2; M2 VSS strap
   y -20.5   P+ tap strip, M1: VSS (the substrate: switch and rppd bulk)
   y ..-21.3  M3 gate buses NG0, NG5, NG4, NG3, NG2, NG1 outward

Columns 1..47 are legs, columns 0 and 48 dummies (same devices, every terminal
shorted: pull-up dummy to VDRV, pull-down dummy to VSS, so that LVS drops them
and the end legs see the same neighbours as the inner ones). Every rppd has one
size and orientation in its row: the sizes are read from the legs' netlists
(analog/leg_pu.sp, analog/leg_pd.sp: the pull-up's larger switch takes the
difference), the one place they are set, so the layout follows a change of
length there; it stops if the kit cells that layout/devices.py drew differ.

Groups (matching): the centre column 24 is the 1-leg group; the other 46 legs are
23 pairs at distances 1..23 from it, mirrored about the centre, so every group's
centroid is the array's centre. PAIRS gives each distance's group: the 16-leg base
(0) and the code groups interleave, and each group's mean distance is 12, so a
code step adds legs from both halves at the same spread as the base.
"""
import pathlib
import re
import sys

import gdstk

ANALOG = pathlib.Path(__file__).resolve().parent.parent / "analog"


def rppd_size(netlist):
    """(w, l) in um of the one rppd in a leg's netlist under analog/."""
    found = []
    for line in (ANALOG / netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or "rppd" not in words:
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        size = []
        for key in ("w", "l"):
            m = re.fullmatch(r"([0-9.]+)u", params.get(key, ""))
            if not m:
                sys.exit(f"leg_array: {netlist}: rppd {key}={params.get(key)!r} is not in um")
            size.append(float(m.group(1)))
        found.append(tuple(size))
    if len(found) != 1:
        sys.exit(f"leg_array: {netlist} holds {len(found)} rppd, not one")
    return found[0]


PU_R_W, PU_R_L = rppd_size("leg_pu.sp")   # pull-up resistor (um)
PD_R_W, PD_R_L = rppd_size("leg_pd.sp")   # pull-down resistor (um)

# kit layers (sg13g2.map)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

PITCH = 3.0                 # column pitch: rppd 2 um + its SalBlock space (Sal.b 0.42) and margin
NCOL = 49                   # 47 legs + a dummy at each end
CENTRE = 24
PAIRS = (0, 5, 4, 0, 5, 3, 0, 5, 4, 0, 5, 2, 5, 0, 4, 5, 0, 3, 5, 0, 4, 5, 0)  # distance 1..23
GROUP_SIZE = (16, 1, 2, 4, 8, 16)

# vertical plan (um)
OUT_Y = (-1.1, 1.1)         # OUT bus, M1 and M2
PU_R_Y = 1.2                # pull-up rppd origin (body from here up PU_R_L, heads 0.43 beyond)
PU_SW_Y = 13.0              # pull-up switch active 13.0..18.0
PD_R_Y = -1.2 - PD_R_L      # pull-down rppd origin (body up to -1.2)
PD_SW_Y = -19.0             # pull-down switch active -19.0..-15.0
SW_X = 0.34                 # switch origin in a column: its active centred on the rppd
# switch M1 strips in column coordinates: sources (outer), drain SW (middle)
SRC_X = ((0.36, 0.62), (1.38, 1.64))   # source strips widened from 0.16 to 0.26 um for Via1
DRN_X = (0.92, 1.08)
TAP_Y = 20.5                # tap strip centre line, +- for the two rows
BUS_Y0, BUS_STEP, BUS_W = 21.3, 1.4, 0.4   # 1 um apart: neighbour coupling ~halved against 0.5 um
# gate bus slots outward from the row: the big groups nearest, so fewest risers cross other buses
BUS_SLOT = {0: 0, 5: 1, 4: 2, 3: 3, 2: 4, 1: 5}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, layer, xs, ys, size=0.19):
    for x in xs:
        for y in ys:
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port(cell, layer, name, x0, y0, x1, y1):
    """A port: its pin shape and label on the metal's pin purpose, in the top cell."""
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                         layer=PIN[layer][0], texttype=PIN[layer][1]))


def groups():
    """Group of each column 1..47 (0 and 48: dummies, None)."""
    g = [None] * NCOL
    g[CENTRE] = 1
    for d, grp in enumerate(PAIRS, 1):
        g[CENTRE - d] = g[CENTRE + d] = grp
    legs = [g.count(k) for k in range(6)]
    if tuple(legs) != GROUP_SIZE:
        sys.exit(f"leg_array: groups hold {legs} legs, not {GROUP_SIZE}")
    return g


def switch_wiring(cell, x, up, group, dummy):
    """Gate bar, gate pad, drain link, source strips and vias of one switch.

    up: the pull-up row (mirror of the pull-down row in y, with its own lengths)."""
    s = 1 if up else -1
    act0 = PU_SW_Y if up else PD_SW_Y + 4.0          # active edge nearest OUT
    act1 = PU_SW_Y + 5.0 if up else PD_SW_Y          # active edge at the gate side
    head = PU_R_Y + PU_R_L + 0.33 if up else PD_R_Y - 0.33   # inner edge of the rppd's outer head
    # gate: a poly bar over both fingers beyond the active, one contact, an M1 pad
    rect(cell, GATPOLY, x + 0.68, act1 + s * 0.10, x + 1.32, act1 + s * 0.48)
    rect(cell, CONT, x + 0.92, act1 + s * 0.25, x + 1.08, act1 + s * 0.41)
    rect(cell, M1, x + 0.82, act1 + s * 0.19, x + 1.18, act1 + s * 0.47)
    # drain (SW) to the rppd's outer head
    rect(cell, M1, x + DRN_X[0], head - s * 0.07, x + DRN_X[1], act0 + s * 0.2)
    # sources: widened strips from the active to the tap strip, Via1 to the M2 rail strap
    tap = s * TAP_Y
    for x0, x1 in SRC_X:
        rect(cell, M1, x + x0, act0, x + x1, tap)
    vy = [act0 + s * (0.5 + 0.7 * k) for k in range(6 if up else 5)]   # under the rail strap
    vias(cell, V1, [x + 0.49, x + 1.51], vy)
    if dummy:
        # gate and drain tied to the sources
        rect(cell, M1, x + 1.18, act1 + s * 0.19, x + SRC_X[1][0], act1 + s * 0.47)
        bar = act0 - s * 0.5
        rect(cell, M1, x + SRC_X[0][0], bar, x + SRC_X[1][1], bar - s * 0.3)
        for x0, x1 in SRC_X:
            rect(cell, M1, x + x0, bar, x + x1, act0)
        return
    # gate riser: Via1 on the pad, M2 out to the group's M3 bus, Via2 there
    vias(cell, V1, [x + 1.0], [act1 + s * 0.33])
    bus_lo = s * (BUS_Y0 + BUS_STEP * BUS_SLOT[group])
    bus_mid = bus_lo + s * BUS_W / 2
    rect(cell, M2, x + 0.85, act1 + s * 0.15, x + 1.15, bus_mid + s * 0.15)
    vias(cell, V2, [x + 1.0], [bus_mid])


def dummy_resistor_short(cell, x, y_in, y_out):
    """Both heads of a dummy rppd on one net: an M2 strap with Via1 at each head."""
    rect(cell, M2, x + 0.5, min(y_in, y_out) - 0.2, x + 1.5, max(y_in, y_out) + 0.2)
    vias(cell, V1, [x + 0.75, x + 1.25], [y_in, y_out])


def check_sizes(dev):
    """Stop unless the kit's rppd cells are the netlists' and fit the plan."""
    if (PU_R_W, PD_R_W) != (2.0, 2.0):
        sys.exit("leg_array: the column pitch and the head wiring are drawn for rppd w 2 um")
    if PU_R_Y + PU_R_L + 0.6 > PU_SW_Y or PD_R_Y - 0.6 < PD_SW_Y + 4.0:
        sys.exit("leg_array: an rppd no longer fits between the OUT bus and its switch row")
    # the PCell's bounding box: the body plus 0.61 um of head at each end, 0.2 um of
    # SalBlock at each side (layout/devices.py draws the cells from its own sizes)
    for name, w, length in (("pu_r", PU_R_W, PU_R_L), ("pd_r", PD_R_W, PD_R_L)):
        (x0, y0), (x1, y1) = dev[name].bounding_box()
        if abs((y1 - y0) - (length + 1.22)) > 1e-3 or abs((x1 - x0) - (w + 0.4)) > 1e-3:
            sys.exit(f"leg_array: {name} in the devices' GDS is not rppd w {w} l {length} um "
                     "as in the netlist (layout/devices.py differs)")


def build(devices_gds, out_gds):
    dev = {c.name: c for c in gdstk.read_gds(devices_gds).cells}
    check_sizes(dev)
    lib = gdstk.Library("heltra_leg_array", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("leg_array")
    for name in ("pu_sw", "pu_r", "pd_sw", "pd_r"):
        lib.add(dev[name])
    lib.add(top)
    grp = groups()
    xs = [PITCH * i for i in range(NCOL)]
    x_lo, x_hi = xs[0] - 0.6, xs[-1] + 2.6

    for i, x in enumerate(xs):
        dummy = grp[i] is None
        top.add(gdstk.Reference(dev["pu_r"], (x, PU_R_Y)))
        top.add(gdstk.Reference(dev["pu_sw"], (x + SW_X, PU_SW_Y)))
        top.add(gdstk.Reference(dev["pd_r"], (x, PD_R_Y)))
        top.add(gdstk.Reference(dev["pd_sw"], (x + SW_X, PD_SW_Y)))
        switch_wiring(top, x, True, grp[i], dummy)
        switch_wiring(top, x, False, grp[i], dummy)
        if dummy:
            dummy_resistor_short(top, x, PU_R_Y - 0.28, PU_R_Y + PU_R_L + 0.28)
            dummy_resistor_short(top, x, PD_R_Y + PD_R_L + 0.28, PD_R_Y - 0.28)

    # OUT bus: M1 under every leg's inner rppd head, M2 over it (the pad's current,
    # ~9 mA at the driven level), Via1 in two rows in each column; not under the dummies
    ox0, ox1 = xs[1], xs[-2] + 2.0
    rect(top, M1, ox0, OUT_Y[0], ox1, OUT_Y[1])
    rect(top, M2, ox0, OUT_Y[0], ox1, OUT_Y[1])
    for x in xs[1:-1]:
        vias(top, V1, [x + 0.4, x + 1.0, x + 1.6], [-0.5, 0.5])
    # rail straps (M2) over the switches: VDRV over the pull-up row, VSS over the pull-down row
    rect(top, M2, x_lo, PU_SW_Y + 0.2, x_hi, PU_SW_Y + 4.7)
    rect(top, M2, x_lo, PD_SW_Y + 0.3, x_hi, PD_SW_Y + 3.8)
    # tap strips: N+ in the well (VDRV), P+ in the substrate (VSS); a row of contacts
    for s in (1, -1):
        y0, y1 = s * (TAP_Y - 0.3), s * (TAP_Y + 0.3)
        rect(top, ACTIV, x_lo, y0, x_hi, y1)
        rect(top, M1, x_lo, s * (TAP_Y - 0.35), x_hi, s * (TAP_Y + 0.35))
        n = int((x_hi - x_lo - 0.3) / 0.34)
        for k in range(n):
            cx = x_lo + 0.23 + 0.34 * k
            rect(top, CONT, cx, s * TAP_Y - 0.08, cx + 0.16, s * TAP_Y + 0.08)
    rect(top, PSD, x_lo - 0.1, -(TAP_Y + 0.4), x_hi + 0.1, -(TAP_Y - 0.4))
    # one NWell over the pull-up switches and the N+ tap (0.31 beyond the P+ active)
    rect(top, NWELL, x_lo - 0.5, PU_SW_Y - 0.31, x_hi + 0.5, TAP_Y + 0.8)
    # gate buses (M3), one a group and row, each only as long as its legs' spread
    # (the 1-leg group's is a stub at the centre), fed and labelled at the centre
    # column so that the edge reaches mirrored legs together
    xc = xs[CENTRE] + 1.0
    for k in range(6):
        cols = [xs[i] for i in range(NCOL) if grp[i] == k]
        b0, b1 = min(cols[0] + 0.6, xc - 1.5), max(cols[-1] + 1.4, xc + 1.5)
        for s, name in ((1, "PG"), (-1, "NG")):
            y0 = s * (BUS_Y0 + BUS_STEP * BUS_SLOT[k])
            rect(top, M3, b0, y0, b1, y0 + s * BUS_W)
            port(top, M3, f"{name}{k}", xc - 0.5, y0, xc + 0.5, y0 + s * BUS_W)

    port(top, M2, "VDRV", x_lo, PU_SW_Y + 0.2, x_lo + 1.0, PU_SW_Y + 4.7)
    port(top, M2, "VSS", x_lo, PD_SW_Y + 0.3, x_lo + 1.0, PD_SW_Y + 3.8)
    port(top, M2, "OUT", xc - 0.5, OUT_Y[0], xc + 0.5, OUT_Y[1])
    lib.write_gds(out_gds)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/leg_devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/leg_array.gds")
