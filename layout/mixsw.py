from mos import BAR_FAR, SD, mos, tap_ring, strip_pitch
from tech import MET1, VIA1, MET2, VIA2, MET3, NSDM, CUTS, rect, cut_array, pin, snap

# SIZES (cells/mixsw.spice)
FINGER = 8.0
LENGTH = 0.15
SWITCH_FINGERS = 8
DUMMY_FINGERS = 4
ROW_GAP = 0.30         # diffusion to diffusion between the dummies and the switch row

# M3 BANDS (y over the 8 um fingers)
BANDS = {"ON": (0.10, 2.50), "X": (2.90, 5.10), "OP": (5.50, 7.90)}


def switch_row():
    """Gate and strip nets of the shared row: MP and MN fingers in pairs around X strips,
    X LO OP LO X LOB ON LOB X ..., so each X strip serves one MP and one MN finger."""
    nf = 2 * SWITCH_FINGERS
    gates = ["LO" if (i // 2) % 2 == 0 else "LOB" for i in range(nf)]
    strips = ["X" if j % 2 == 0 else ("OP" if (j // 2) % 2 == 0 else "ON") for j in range(nf + 1)]
    heads = ["top" if g == "LO" else "bottom" for g in gates]
    return nf, gates, strips, heads


def draw(lib):
    cell = lib.new_cell("mixsw")
    pitch = strip_pitch(LENGTH)
    dummy_width = snap(DUMMY_FINGERS * pitch + SD)

    # DEVICES
    # The dummies flank the row so that the cell maps onto itself under a half turn with LO and
    # LOB, OP and ON exchanged. Both clock lines and both outputs then see the same wiring.
    nf, gates, strips, heads = switch_row()
    x = 0.0
    left = mos(cell, "nfet_01v8", DUMMY_FINGERS * FINGER, LENGTH, DUMMY_FINGERS, x=x, y=0.0,
               gates=["LOB"] * DUMMY_FINGERS, strips=["OP"] * (DUMMY_FINGERS + 1), heads="bottom",
               top=MET2, bar_gap=BAR_FAR)
    x = snap(x + dummy_width + ROW_GAP)
    row = mos(cell, "nfet_01v8", nf * FINGER, LENGTH, nf, x=x, y=0.0, gates=gates, strips=strips,
              heads=heads, top=MET2, bar_gap=BAR_FAR)
    x = snap(row["diff"][2] + ROW_GAP)
    right = mos(cell, "nfet_01v8", DUMMY_FINGERS * FINGER, LENGTH, DUMMY_FINGERS, x=x, y=0.0,
                gates=["LO"] * DUMMY_FINGERS, strips=["ON"] * (DUMMY_FINGERS + 1), heads="top",
                top=MET2, bar_gap=BAR_FAR)
    devices = (left, row, right)

    # one implant over the three rows; the gaps between them are under the nsdm spacing
    rect(cell, NSDM, left["diff"][0] - 0.125, -0.125, right["diff"][2] + 0.125, FINGER + 0.125)

    # BODY TIE
    inner = (min(d["box"][0] for d in devices), min(d["box"][1] for d in devices),
             max(d["box"][2] for d in devices), max(d["box"][3] for d in devices))
    ring = tap_ring(cell, "nfet_01v8", *inner)
    x0 = min(b[0] for b in ring)
    x1 = max(b[2] for b in ring)

    # CLOCK LINES
    # M1 bars of the row and its dummy joined, then an M2 line over the full width for the port
    clocks = {}
    for net, side in (("LO", "top"), ("LOB", "bottom")):
        bars = [h["m1"] for d in devices for h in d["heads"] if h["net"] == net and h["side"] == side]
        by0, by1 = bars[0][1], bars[0][3]
        bx0, bx1 = min(b[0] for b in bars), max(b[2] for b in bars)
        rect(cell, MET1, bx0, by0, bx1, by1)
        enc = CUTS[VIA1][2]
        cut_array(cell, VIA1, bx0 + enc, by0 + 0.055, bx1 - enc, by1 - 0.055)
        clocks[net] = (x0, by0, x1, by1)

    # OUTPUT AND X BANDS
    for net, (b0, b1) in BANDS.items():
        for d in devices:
            for s in d["strips"]:
                if s["net"] != net:
                    continue
                sx0, _, sx1, _ = s["box"]
                cut_array(cell, VIA2, sx0 + 0.04, b0 + 0.085, sx1 - 0.04, b1 - 0.085)
        rect(cell, MET3, x0, b0, x1, b1)

    # PORTS
    for net, box in clocks.items():
        pin(cell, MET2, net, *box)
    for net, (b0, b1) in BANDS.items():
        pin(cell, MET3, net, x0, b0, x1, b1)
    bottom = min(ring, key=lambda b: b[1])
    pin(cell, MET1, "VSS", *bottom)
    return cell

