import gdstk

from tech import MET1, VIA1, MET2, MET3, MET4, CUTS, rect, cut_array, cut_box, pin, snap
from mos import SD, mos, strip_pitch, tap_ring
import mim

# UNIT AND GRID (um)
# Drawn at 3.39 um, not the schematic's 3.386: an even number of 5 nm steps keeps every plate
# edge on the grid with the unit centred on a grid point, so the array stays exactly symmetric.
W = 3.39
H = W / 2
PITCH = 5.2            # 1.81 um between capms: room for capm.2b beside a via2 rim
STRIP = 1.0            # met4 over a column's top plates
BUS = 1.0
LEAD = 0.6             # met2 from the cluster plates
SHEET_RIM = mim.CAPM_IN_MET3
RING_RIM = snap(PITCH - W - SHEET_RIM - mim.PLATE_SPACE)   # ring edge facing the core
OUTER_RIM = 1.0        # ring edge facing outwards, holds the dummies' plate vias
N = 10                 # dummy ring included
CENTRE = (N - 1) * PITCH / 2

# FLOOR PLAN
# Core columns 0..7 of main rows 0..5. A columns carry LSEN top plates, the others LREF. Turning
# the array by 180 degrees maps every A column onto a B column, so the LSEN and LREF wiring are
# images of each other and Cin and Csoc see the same parasitics.
A_COLUMNS = (0, 3, 5, 6)
# Cbal sits in A columns and Cref in B columns, each the other's image, with their centroids on
# the array's centre; so does Cin, and Csoc as its image. Units of one net stacked in a column
# share one bottom plate.
CLUSTER = {                        # (column, row): bottom net
    (3, 1): "VSS", (3, 2): "VSS", (3, 3): "VSS", (5, 4): "VSS",
    (4, 2): "YB", (4, 3): "YB", (4, 4): "YB", (2, 1): "XR",
}


def at(column, row):
    """Centre of grid position (column, row) of the 10 x 10 array, ring included."""
    return snap(column * PITCH), snap(row * PITCH)


def core(k, m):
    """Centre of core column k, main row m."""
    return at(k + 1, m + 2)


def turn(box):
    x0, y0, x1, y1 = box
    c = 2 * CENTRE
    return (snap(c - x1), snap(c - y1), snap(c - x0), snap(c - y0))


def pair(cell, layer, box):
    """A shape and its image turned by 180 degrees (LSEN side and LREF side)."""
    rect(cell, layer, *box)
    rect(cell, layer, *turn(box))


def box_polygon(box):
    return gdstk.rectangle((box[0], box[1]), (box[2], box[3]))


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def role(column, row):
    """Top net, bottom net and group of the unit at a grid position."""
    if column in (0, N - 1) or row in (0, N - 1):
        return "VSS", "VSS", "dummy"
    if row == 1:
        return "LREF", "CN", "ccomp"
    if row == N - 2:
        return "LSEN", "CP", "ccomp"
    k, m = column - 1, row - 2
    top = "LSEN" if k in A_COLUMNS else "LREF"
    bottom = CLUSTER.get((k, m), "XS")
    if bottom == "XS":
        return top, bottom, "cin" if top == "LSEN" else "csoc"
    return top, bottom, "cbal" if top == "LSEN" else "cref"


def outward(column, row):
    """Direction in which a dummy ties its top plate to the ring."""
    if row == N - 1:
        return (0, 1)
    if row == 0:
        return (0, -1)
    return (-1, 0) if column == 0 else (1, 0)


def draw_units(cell):
    """Every unit with its met4 field; dummies tie their top plate to the ring beside them.
    Returns the half height of a unit's met4 field."""
    for column in range(N):
        for row in range(N):
            x, y = at(column, row)
            boxes = mim.unit(cell, x, y, W, band=STRIP)
            if role(column, row)[2] != "dummy":
                continue
            dx, dy = outward(column, row)
            middle = H + 0.4     # via3 0.3 um off the capm, past capm.5
            if dx:
                vx = x + dx * middle
                mim.plate_via(cell, vx - 0.1, y - 0.3, vx + 0.1, y + 0.3)
                rect(cell, MET4, x, y - 0.2, vx + dx * 0.165, y + 0.2)
            else:
                vy = y + dy * middle
                mim.plate_via(cell, x - 0.3, vy - 0.1, x + 0.3, vy + 0.1)
                rect(cell, MET4, x - 0.2, y, x + 0.2, vy + dy * 0.165)
    return snap(boxes["m4"][3] - y)


# BOTTOM PLATES
def sheet(columns, rows, rim):
    x0, y0 = at(columns[0], rows[0])
    x1, y1 = at(columns[1], rows[1])
    return (snap(x0 - H - rim), snap(y0 - H - rim), snap(x1 + H + rim), snap(y1 + H + rim))


def cluster_plates():
    """One plate for each run of units of one net stacked in a column: its net, box and the cut
    region of its via2 field (in the gap above its lowest unit, or in a widened rim below a lone
    unit)."""
    plates = []
    for (k, m), net in sorted(CLUSTER.items()):
        if CLUSTER.get((k, m - 1)) == net:
            continue
        top = m
        while CLUSTER.get((k, top + 1)) == net:
            top += 1
        column, row = k + 1, m + 2
        if top > m:
            box = sheet((column, column), (row, top + 2), SHEET_RIM)
            field = gap_box(column, row, 0, 1)
        else:
            box = sheet((column, column), (row, row), mim.RIM_FOR_VIA2)
            field = rim_box(column, row)
        plates.append({"net": net, "box": box, "field": field})
    return plates


def draw_plates(cell):
    # dummy ring, one sheet
    outer = sheet((0, N - 1), (0, N - 1), OUTER_RIM)
    inner = sheet((1, N - 2), (1, N - 2), PITCH - W - RING_RIM)
    rect(cell, MET3, outer[0], outer[1], outer[2], inner[1])
    rect(cell, MET3, outer[0], inner[3], outer[2], outer[3])
    rect(cell, MET3, outer[0], inner[1], inner[0], inner[3])
    rect(cell, MET3, inner[2], inner[1], outer[2], inner[3])

    # comparator rows
    rect(cell, MET3, *sheet((1, N - 2), (N - 2, N - 2), SHEET_RIM))
    rect(cell, MET3, *sheet((1, N - 2), (1, 1), SHEET_RIM))

    # XS sheet with the cluster cut out
    plates = cluster_plates()
    xs = box_polygon(sheet((1, N - 2), (2, N - 3), SHEET_RIM))
    holes = [box_polygon(grow(p["box"], mim.PLATE_SPACE)) for p in plates]
    for polygon in gdstk.boolean(xs, holes, "not", layer=MET3[0], datatype=MET3[1]):
        cell.add(polygon)
    for p in plates:
        rect(cell, MET3, *p["box"])
    return plates


# TOP PLATES
def draw_top(cell, left, pad):
    """LSEN bus and strips; pair() draws the LREF side as their image."""
    bus_y = snap((N - 2.5) * PITCH)
    right = at(N - 2, 0)[0] + STRIP / 2
    bus = (left, bus_y - BUS / 2, right, bus_y + BUS / 2)
    pair(cell, MET4, bus)
    _, bottom = core(0, 0)
    for k in A_COLUMNS:
        x, _ = core(k, 0)
        pair(cell, MET4, (x - STRIP / 2, bottom - pad, x + STRIP / 2, bus[3]))
    _, cp_y = at(0, N - 2)
    for column in range(1, N - 1):
        x, _ = at(column, 0)
        pair(cell, MET4, (x - STRIP / 2, bus[1], x + STRIP / 2, cp_y - pad))
    return bus


# LOWER CONNECTIONS
def gap_box(column, row, dx, dy):
    """Cut region of a via2 field in the gap beside grid position (column, row), dx, dy = +-1 or 0
    for the side; it keeps VIA2_TO_CAPM from the capms and 0.065 inside a sheet rim."""
    x, y = at(column, row)
    clear = H + mim.VIA2_TO_CAPM
    inside = H + SHEET_RIM - 0.065
    far = PITCH - clear
    spans = []
    for centre, side in ((x, dx), (y, dy)):
        if side > 0:
            spans.append((centre + clear, centre + far))
        elif side < 0:
            spans.append((centre - far, centre - clear))
        else:
            spans.append((centre - inside, centre + inside))
    return (snap(spans[0][0]), snap(spans[1][0]), snap(spans[0][1]), snap(spans[1][1]))


def rim_box(column, row):
    """Cut region of a via2 row in the widened rim below a single cluster unit."""
    x, y = at(column, row)
    inside = H + mim.RIM_FOR_VIA2 - 0.065
    return (snap(x - inside), snap(y - inside), snap(x + inside), snap(y - H - mim.VIA2_TO_CAPM))


def draw_lower(cell, plates, left, right, bottom):
    """via2 fields and met2 leads of XS, CP, CN and the cluster plates. Returns the ports and the
    cluster leads by net (x0, x1), which end at bottom."""
    ports = {}

    # XS at both sides, CP at the left, CN at the right
    # With XS led out at one side only, Csoc/Cin moved by -0.0017%.
    leads = (("XS", gap_box(1, 4, 1, 1), -1), ("XS_right", turn(gap_box(1, 4, 1, 1)), 1),
             ("CP", gap_box(1, N - 2, 1, 0), -1), ("CN", turn(gap_box(1, N - 2, 1, 0)), 1))
    for name, field, side in leads:
        _, m2 = mim.under_via(cell, *field)
        rect(cell, MET2, *m2)
        y = (m2[1] + m2[3]) / 2
        edge = left if side < 0 else right
        rect(cell, MET2, min(edge, m2[0]), y - 0.5, max(edge, m2[2]), y + 0.5)
        ports[name] = (min(edge, edge - side), y - 0.5, max(edge, edge - side), y + 0.5)

    # cluster plates led down under the array, VSS into the ring on the way
    ends = {}
    ring_y0 = sheet((0, 0), (0, 0), OUTER_RIM)[1]
    for plate in plates:
        _, m2 = mim.under_via(cell, *plate["field"])
        rect(cell, MET2, *m2)
        x = snap((m2[0] + m2[2]) / 2)
        rect(cell, MET2, x - LEAD / 2, bottom, x + LEAD / 2, m2[3])
        ends.setdefault(plate["net"], (x - LEAD / 2, x + LEAD / 2))
        if plate["net"] == "VSS":
            field = (x + LEAD / 2 + 0.3, snap(ring_y0 + 0.065), x + LEAD / 2 + 1.3,
                     snap(-H - mim.VIA2_TO_CAPM))
            _, m2 = mim.under_via(cell, *field)
            rect(cell, MET2, x - LEAD / 2, m2[1], m2[2], m2[3])
    return ports, ends


# RANGE SWITCHES AND INVERTER
SWITCH_FINGER = 4.0    # cells/caps.spice: w = 8, nf = 2
LENGTH = 0.15
ROW_GAP = 2.0          # XSWB diffusion to XSWA diffusion, room for both gate bars


def via1(cell, x0, y0, x1, y1):
    """via1 in the box (cut region) with met1 and met2 around the cuts."""
    enc = CUTS[VIA1][2]
    x0, y0, x1, y1 = cut_box(VIA1, x0, y0, x1, y1)
    cut_array(cell, VIA1, x0, y0, x1, y1)
    rect(cell, MET1, x0 - enc, y0 - enc, x1 + enc, y1 + enc)
    rect(cell, MET2, x0 - enc, y0 - enc, x1 + enc, y1 + enc)


def draw_switches(cell, ends, top):
    """XSWB (YB to XR, gate RANGE) over XSWA (YB to VSS, gate RB), their YB strips under the YB
    lead; the RANGE inverter beside them. top is the lower edge of the array's ring."""
    yb_x = (ends["YB"][0] + ends["YB"][1]) / 2
    x0 = snap(yb_x - SD / 2 - strip_pitch(LENGTH))
    b1 = snap(top - 1.9)
    b0 = snap(b1 - SWITCH_FINGER)
    a1 = snap(b0 - ROW_GAP)
    a0 = snap(a1 - SWITCH_FINGER)
    swb = mos(cell, "nfet_01v8", 2 * SWITCH_FINGER, LENGTH, 2, x=x0, y=b0, gates=["RANGE"] * 2,
              strips=["XR", "YB", "XR"], heads="bottom", top=MET2)
    swa = mos(cell, "nfet_01v8", 2 * SWITCH_FINGER, LENGTH, 2, x=x0, y=a0, gates=["RB"] * 2,
              strips=["VSS", "YB", "VSS"], heads="top", top=MET2)

    # inverter beside XSWB, gate bars in line with its RANGE bar
    xn = snap(swb["diff"][2] + 1.0)
    inn = mos(cell, "nfet_01v8", 0.5, LENGTH, 1, x=xn, y=b0, gates=["RANGE"], strips=["VSS", "RB"],
              heads="bottom", top=MET2)
    xp = snap(inn["diff"][2] + 1.4)
    inp = mos(cell, "pfet_01v8", 1.0, LENGTH, 1, x=xp, y=b0, gates=["RANGE"], strips=["RB", "VDD"],
              heads="bottom", tap=["right"], top=MET2)

    # substrate tap under XSWA, the VSS rail
    left_x = ends["VSS"][0] - 0.3
    ties = tap_ring(cell, "nfet_01v8", left_x, swa["box"][1], inp["box"][2], swa["box"][1],
                    sides=["bottom"])
    rail = ties[0]
    for strip in swa["strips"]:
        if strip["net"] == "VSS":
            x = strip["x"]
            rect(cell, MET1, x - 0.13, rail[1], x + 0.13, swa["diff"][1] + 0.1)

    # YB: lead onto XSWB, on to XSWA
    middle = swb["strips"][1]["box"]
    rect(cell, MET2, middle[0], middle[1], middle[2], top - 1.0)
    rect(cell, MET2, ends["YB"][0], b1 + 0.5, ends["YB"][1], top - 1.0)
    lower = swa["strips"][1]["box"]
    rect(cell, MET2, lower[0], lower[3], lower[2], middle[1])

    # XR: outer strips joined over XSWB, then the lead
    join = (ends["XR"][0], b1 + 0.3, swb["strips"][2]["box"][2], b1 + 0.6)
    rect(cell, MET1, *join)
    for strip in swb["strips"]:
        if strip["net"] == "XR":
            rect(cell, MET1, strip["x"] - 0.13, b1 - 0.1, strip["x"] + 0.13, join[3])
    xr_x = (ends["XR"][0] + ends["XR"][1]) / 2
    via1(cell, xr_x - 0.2, join[1] + 0.075, xr_x + 0.2, join[3] - 0.075)

    # RANGE: gate bars joined, a via down at the left
    bars = [h["m1"] for d in (swb, inp, inn) for h in d["heads"]]
    range_line = (ends["VSS"][1] + 0.8, bars[0][1], max(b[2] for b in bars), bars[0][3])
    rect(cell, MET1, *range_line)
    range_x = ends["VSS"][1] + 1.2
    via1(cell, range_x - 0.1, range_line[1] + 0.06, range_x + 0.1, range_line[3] - 0.06)

    # RB: drains joined over the inverter, down to XSWA's bar
    n_rb, p_rb = inn["strips"][1], inp["strips"][0]
    rect(cell, MET1, n_rb["x"] - 0.13, inp["diff"][3], p_rb["x"] + 0.13, inp["diff"][3] + 0.3)
    rect(cell, MET1, n_rb["x"] - 0.13, inn["diff"][3] - 0.1, n_rb["x"] + 0.13, inp["diff"][3] + 0.3)
    rb_bar = swa["heads"][0]["m1"]
    rect(cell, MET1, rb_bar[0], rb_bar[1], n_rb["x"] + 0.3, rb_bar[3])
    rect(cell, MET2, n_rb["box"][0], rb_bar[1], n_rb["box"][2], n_rb["box"][3])
    via1(cell, n_rb["x"] - 0.075, rb_bar[1] + 0.06, n_rb["x"] + 0.075, rb_bar[3] - 0.06)

    # VSS of the inverter down to the rail
    n_vss = inn["strips"][0]
    rect(cell, MET2, n_vss["box"][0], rail[1], n_vss["box"][2], n_vss["box"][3])
    via1(cell, n_vss["x"] - 0.075, rail[1] + 0.1, n_vss["x"] + 0.075, rail[3] - 0.1)

    # VDD: source to the n-well tie, down past the rail
    well_tie = inp["taps"][0]
    p_vdd = inp["strips"][1]
    rect(cell, MET1, p_vdd["x"] - 0.13, inp["diff"][3] - 0.1, well_tie[2], inp["diff"][3] + 0.3)
    vdd_x = (well_tie[0] + well_tie[2]) / 2

    bottom = snap(rail[1] - 1.0)
    ports = {}
    vss_x = (ends["VSS"][0] + ends["VSS"][1]) / 2
    for name, x in (("XR", xr_x), ("VSS", vss_x), ("RANGE", range_x), ("VDD", vdd_x)):
        ports[name] = (x - 0.3, bottom, x + 0.3, bottom + 1.0)
    rect(cell, MET2, ports["XR"][0], bottom, ports["XR"][2], top - 1.0)
    rect(cell, MET2, ports["VSS"][0], bottom, ports["VSS"][2], top - 1.0)
    x = ends["VSS"][0] + 0.3
    via1(cell, x - 0.1, rail[1] + 0.1, x + 0.1, rail[3] - 0.1)
    rect(cell, MET2, ports["RANGE"][0], bottom, ports["RANGE"][2], range_line[3])
    rect(cell, MET2, ports["VDD"][0], bottom, ports["VDD"][2], well_tie[3])
    via1(cell, vdd_x - 0.075, well_tie[1] + 0.1, vdd_x + 0.075, well_tie[3] - 0.1)
    return ports


def draw(lib):
    if PITCH - W < mim.spacing(mim.RIM_FOR_VIA2, SHEET_RIM):
        raise ValueError("pitch too tight for a via2 rim beside another net's plate")
    cell = lib.new_cell("caps")
    pad = draw_units(cell)
    plates = draw_plates(cell)
    left, lower = sheet((0, 0), (0, 0), OUTER_RIM)[:2]
    right = turn((left, 0, left, 0))[2]
    bus = draw_top(cell, left, pad)
    ports, ends = draw_lower(cell, plates, left, right, lower - 1.0)
    ports.update(draw_switches(cell, ends, lower))

    # PORTS
    pin(cell, MET4, "LSEN", bus[0], bus[1], bus[0] + 1.0, bus[3])
    lref = turn(bus)
    pin(cell, MET4, "LREF", lref[2] - 1.0, lref[1], lref[2], lref[3])
    for name, box in ports.items():
        pin(cell, MET2, name.split("_")[0], *box)
    return cell
