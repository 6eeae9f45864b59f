import math

import gdstk

from mos import BAR_FAR, SD, mos, tap_ring, strip_pitch
from tech import MET1, VIA1, MET2, MET3, MET4, VIA2, NSDM, CUTS, rect, cut_array, pin, snap, via

# SIZES (cells/mixsw.spice)
FINGER = 8.0
LENGTH = 0.15
SWITCH_FINGERS = 8
DUMMY_FINGERS = 4
INV_N = 4.0
INV_P = 8.0
ROW_GAP = 0.30         # diffusion to diffusion between the compensation devices and the switch row

# M3 BANDS (y over the 8 um fingers)
BANDS = {"ON": (0.10, 2.50), "X": (2.90, 5.10), "OP": (5.50, 7.90)}

# INVERTER (right of the ring for LO; its half-turn copy serves LOB)
RING_GAP = 0.70        # between neighbouring tie rings, for the implants' spacing
WELL_GAP = 0.60        # the nMOS's substrate tie to the pMOS's n-well
WIRE = 0.30
LANDING = 0.34         # M2 over a via1 on a strip: 0.085 beyond the cut along the strip
OUT_Y = 1.0            # M2 joining the inverter's drains
CLOCK_RISE = 1.0       # the clock's M3 above the LO line


def switch_row():
    """Gate and strip nets of the shared row: MP and MN fingers in pairs around X strips,
    X LO OP LO X LOB ON LOB X ..., so each X strip serves one MP and one MN finger."""
    nf = 2 * SWITCH_FINGERS
    gates = ["LO" if (i // 2) % 2 == 0 else "LOB" for i in range(nf)]
    strips = ["X" if j % 2 == 0 else ("OP" if (j // 2) % 2 == 0 else "ON") for j in range(nf + 1)]
    heads = ["top" if g == "LO" else "bottom" for g in gates]
    return nf, gates, strips, heads


def head_of(device):
    return device["heads"][0]["m1"]


def strip_of(device, net):
    return next(s for s in device["strips"] if s["net"] == net)


def stack(cell, x, y, lower, upper, half=0.2):
    via(cell, lower, upper, x - half, y - half, x + half, y + half)


def inverter(cell, x, clock_line, bar):
    """The LO inverter with its nMOS and pMOS side by side, each in its own tie ring, the left
    ring's outer edge at x. clock_line is the M2 line of LO, bar the M1 bar of the LOX device.
    Returns the pMOS's n-well tie (M1 boxes)."""
    probe = gdstk.Cell("probe")
    trial = mos(probe, "nfet_01v8", INV_N, LENGTH, 1, x=0.0, y=0.0, heads="top", tap="ring")
    nx = snap(x - trial["box"][0])
    n = mos(cell, "nfet_01v8", INV_N, LENGTH, 1, x=nx, y=0.0, gates=["LO"], strips=["VSS", "LOX"],
            heads="top", tap="ring")
    trial = mos(probe, "pfet_01v8", INV_P, LENGTH, 1, x=0.0, y=0.0, heads="top", tap="ring")
    px = snap(n["box"][2] + WELL_GAP - trial["box"][0])
    p = mos(cell, "pfet_01v8", INV_P, LENGTH, 1, x=px, y=0.0, gates=["LO"], strips=["LOX", "VDD"],
            heads="top", tap="ring")

    # SOURCES TO THEIR TIES
    for dev in (n, p):
        s = dev["strips"][0 if dev is n else 1]["box"]
        ring_bottom = min(dev["taps"], key=lambda b: b[1])
        rect(cell, MET1, s[0], ring_bottom[1], s[2], s[1] + 0.3)

    # DRAINS
    # joined low on M2, then up the gap between the rings and over to the LOX device's bar
    dn, dp = strip_of(n, "LOX")["box"], strip_of(p, "LOX")["box"]
    for s in (dn, dp):
        via(cell, MET1, MET2, s[0], OUT_Y - LANDING / 2, s[2], OUT_Y + LANDING / 2)
    gap_x = snap((n["box"][2] + p["box"][0]) / 2)
    rect(cell, MET2, dn[0], OUT_Y - LANDING / 2, dp[2], OUT_Y + LANDING / 2)
    bar_y = snap((bar[1] + bar[3]) / 2)
    rect(cell, MET2, gap_x - WIRE / 2, OUT_Y - WIRE / 2, gap_x + WIRE / 2, bar_y + WIRE / 2)
    rect(cell, MET2, bar[0], bar_y - WIRE / 2, gap_x + WIRE / 2, bar_y + WIRE / 2)
    via(cell, MET1, MET2, bar[0], bar[1], bar[2], bar[3])

    # CLOCK
    # from the end of the LO line up to M3, above the rings, and down to each gate's head
    lx = snap(clock_line[2] - 0.25)
    ly = snap((clock_line[1] + clock_line[3]) / 2)
    stack(cell, lx, ly, MET2, MET3)
    top = snap(max(p["box"][3], clock_line[3]) + CLOCK_RISE)
    heads = [head_of(n), head_of(p)]
    gx = [snap((h[0] + h[2]) / 2) for h in heads]
    rect(cell, MET3, lx - WIRE / 2, ly, lx + WIRE / 2, top + WIRE / 2)
    rect(cell, MET3, lx - WIRE / 2, top - WIRE / 2, max(gx) + WIRE / 2, top + WIRE / 2)
    for h, x in zip(heads, gx):
        # cuts at the head's far end, 0.15 clear of the strips' metal
        y = snap(h[3] - 0.12)
        rect(cell, MET3, x - WIRE / 2, y, x + WIRE / 2, top)
        stack(cell, x, y, MET1, MET3)
    return p["taps"]


def draw(lib):
    cell = lib.new_cell("mixsw")
    pitch = strip_pitch(LENGTH)
    dummy_width = snap(DUMMY_FINGERS * pitch + SD)

    # DEVICES
    # Outward from the row: the output-side dummies, whose bars join the row's clock bars, then
    # the compensation devices, whose own clocks come from the inverters beyond them. The cell
    # maps onto itself under a half turn with LO and LOB, OP and ON, LOX and LOBX exchanged.
    nf, gates, strips, heads = switch_row()
    x = 0.0
    comp_left = mos(cell, "nfet_01v8", DUMMY_FINGERS * FINGER, LENGTH, DUMMY_FINGERS, x=x, y=0.0,
                    gates=["LOBX"] * DUMMY_FINGERS, strips=["X"] * (DUMMY_FINGERS + 1),
                    heads="bottom", top=MET2, bar_gap=BAR_FAR)
    x = snap(x + dummy_width + ROW_GAP)
    dummy_left = mos(cell, "nfet_01v8", DUMMY_FINGERS * FINGER, LENGTH, DUMMY_FINGERS, x=x, y=0.0,
                     gates=["LOB"] * DUMMY_FINGERS, strips=["OP"] * (DUMMY_FINGERS + 1),
                     heads="bottom", top=MET2, bar_gap=BAR_FAR)
    x = snap(x + dummy_width + ROW_GAP)
    row = mos(cell, "nfet_01v8", nf * FINGER, LENGTH, nf, x=x, y=0.0, gates=gates, strips=strips,
              heads=heads, top=MET2, bar_gap=BAR_FAR)
    x = snap(row["diff"][2] + ROW_GAP)
    dummy_right = mos(cell, "nfet_01v8", DUMMY_FINGERS * FINGER, LENGTH, DUMMY_FINGERS, x=x, y=0.0,
                      gates=["LO"] * DUMMY_FINGERS, strips=["ON"] * (DUMMY_FINGERS + 1),
                      heads="top", top=MET2, bar_gap=BAR_FAR)
    x = snap(x + dummy_width + ROW_GAP)
    right = mos(cell, "nfet_01v8", DUMMY_FINGERS * FINGER, LENGTH, DUMMY_FINGERS, x=x, y=0.0,
                gates=["LOX"] * DUMMY_FINGERS, strips=["X"] * (DUMMY_FINGERS + 1), heads="top",
                top=MET2, bar_gap=BAR_FAR)
    left = comp_left
    devices = (comp_left, dummy_left, row, dummy_right, right)

    # one implant over the three rows; the gaps between them are under the nsdm spacing
    rect(cell, NSDM, left["diff"][0] - 0.125, -0.125, right["diff"][2] + 0.125, FINGER + 0.125)

    # BODY TIE
    inner = (min(d["box"][0] for d in devices), min(d["box"][1] for d in devices),
             max(d["box"][2] for d in devices), max(d["box"][3] for d in devices))
    ring = tap_ring(cell, "nfet_01v8", *inner)
    x0 = min(b[0] for b in ring)
    x1 = max(b[2] for b in ring)
    y0 = min(b[1] for b in ring)
    y1 = max(b[3] for b in ring)
    centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))

    # CLOCK LINES
    # M1 bars of the row and its dummies joined, then an M2 line over them for the port. The
    # compensation devices' bars stay apart: their clocks come from the inverters.
    clocks = {}
    for net, side in (("LO", "top"), ("LOB", "bottom")):
        bars = [h["m1"] for d in (dummy_left, row, dummy_right) for h in d["heads"]
                if h["net"] == net and h["side"] == side]
        by0, by1 = bars[0][1], bars[0][3]
        bx0, bx1 = min(b[0] for b in bars), max(b[2] for b in bars)
        rect(cell, MET1, bx0, by0, bx1, by1)
        enc = CUTS[VIA1][2]
        cut_array(cell, VIA1, bx0 + enc, by0 + 0.055, bx1 - enc, by1 - 0.055)
        clocks[net] = (bx0, by0, bx1, by1)

    # OUTPUT AND X BANDS
    for net, (b0, b1) in BANDS.items():
        for d in devices:
            for s in d["strips"]:
                if s["net"] != net:
                    continue
                sx0, _, sx1, _ = s["box"]
                cut_array(cell, VIA2, sx0 + 0.04, b0 + 0.085, sx1 - 0.04, b1 - 0.085)
        rect(cell, MET3, x0, b0, x1, b1)

    # INVERTERS
    # The LO inverter is drawn right of the ring beside the LOX device's bar; the LOB inverter
    # is the same drawing turned half a turn about the ring's centre.
    block = gdstk.Cell("inverter")
    ties = inverter(block, x1 + RING_GAP, clocks["LO"], head_of(right))
    # substrate ties of the ring and the nMOS's ring joined on M1 at mid-height
    rect(block, MET1, x1 - 0.1, centre[1] - 0.3, x1 + RING_GAP + 0.2, centre[1] + 0.3)
    for poly in block.polygons:
        cell.add(poly.copy())
        turned = poly.copy()
        turned.rotate(math.pi, centre)
        cell.add(turned)

    # SUPPLY
    # The two n-well ties meet on M4 across the cell, so VDD is one net inside it.
    side = max(ties, key=lambda b: b[0])
    tx = snap((side[0] + side[2]) / 2)
    ty = centre[1]
    stack(cell, tx, ty, MET1, MET4, half=0.25)
    stack(cell, 2 * centre[0] - tx, ty, MET1, MET4, half=0.25)
    vdd = (2 * centre[0] - tx - 0.3, ty - 0.3, tx + 0.3, ty + 0.3)
    rect(cell, MET4, *vdd)

    # PORTS
    for net, box in clocks.items():
        rect(cell, MET2, *box)
        pin(cell, MET2, net, *box)
    for net, (b0, b1) in BANDS.items():
        pin(cell, MET3, net, x0, b0, x1, b1)
    bottom = min(ring, key=lambda b: b[1])
    pin(cell, MET1, "VSS", *bottom)
    pin(cell, MET4, "VDD", *vdd)
    return cell
