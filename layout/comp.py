from tech import (NWELL, LVTN, TAP, NSDM, PSDM, NPC, LI, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, MCON,
                  LICON, STACK, CUTS, rect, cut_array, cut_box, pin, snap)
from mos import KINDS, SD, IMPLANT_ENC, mos, strip_pitch
import mim
import res

NMOS, PMOS, LVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

# WIRES
WIDTH = {MET1: 0.26, MET2: 0.26, MET3: 0.4, MET4: 0.4}
AREA = {MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}
# half sizes (across, along) of the pads below and above a cut
ENCLOSE = {VIA1: ((0.13, 0.16), (0.13, 0.16)), VIA2: ((0.14, 0.185), (0.165, 0.185)),
           VIA3: ((0.16, 0.19), (0.165, 0.165))}
CUT = {MET1: VIA1, MET2: VIA2, MET3: VIA3}
ALONG = {MET1: "y", MET2: "x", MET3: "y", MET4: "y"}

# POWER AND BIAS LINES (x of the right-hand copy or of the line itself)
X_VDD = 8.8            # M3, over the n-well ties
X_VSS = 9.5            # M3, over the substrate ties
X_BP, X_BN, X_SU, X_ENB_LEFT = -8.0, -7.3, -6.6, -5.8          # M4
X_EN, X_VM, X_ENI, X_ENB = 5.8, 6.5, 7.2, 7.9                  # M4
LINES = (X_BP, X_BN, X_SU, X_ENB_LEFT, 0.0, X_EN, X_VM, X_ENI, X_ENB)
RISERS = []
X_LP = -1.0            # M2, and LM at +1.0
Y_SU_JOG = 30.4        # SU's M4 from the axis over to its line, between VB's top and the latch
Y_ENB_STUB = 45.8      # bottom of the left ENB copy, below the drivers


def hline(cell, layer, x0, x1, y, w=None):
    w = w or WIDTH[layer]
    rect(cell, layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def vline(cell, layer, x, y0, y1, w=None):
    w = w or WIDTH[layer]
    rect(cell, layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def stack(cell, x, y, lower, upper, along=None, riser=True):
    """Cuts from lower to upper metal centred on (x, y), each metal with a pad that encloses its
    cuts and meets the minimum area, long side in the direction along[layer]. A stack onto M4 at
    the x of a line joins that line unless riser is False."""
    along = {**ALONG, **(along or {})}
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    half = {layer: [0.0, 0.0] for layer in levels}
    for below, above in zip(levels, levels[1:]):
        cut = CUT[below]
        size = CUTS[cut][0] / 2
        rect(cell, cut, x - size, y - size, x + size, y + size)
        for layer, (across, run) in ((below, ENCLOSE[cut][0]), (above, ENCLOSE[cut][1])):
            half[layer][0] = max(half[layer][0], across)
            half[layer][1] = max(half[layer][1], run)
    for layer in levels:
        across, run = half[layer]
        run = max(run, AREA[layer] / (4 * across) + 0.005)
        hx, hy = (run, across) if along[layer] == "x" else (across, run)
        rect(cell, layer, x - hx, y - hy, x + hx, y + hy)
        if riser and layer == MET3 and upper == MET4 and any(abs(x - line) < 1e-6 for line in LINES):
            RISERS.append((x, y, hy))


def lines(cell):
    """The M4 bias and enable lines through every riser on them; M3 pads closer than their
    spacing are bridged."""
    for line in LINES:
        pads = sorted((y, h) for x, y, h in RISERS if abs(x - line) < 1e-6)
        if not pads:
            continue
        vline(cell, MET4, line, pads[0][0], pads[-1][0])
        for (y0, h0), (y1, h1) in zip(pads, pads[1:]):
            if (y1 - h1) - (y0 + h0) < 0.3:
                rect(cell, MET3, line - 0.165, y0, line + 0.165, y1)


def jog(cell, layer, points):
    """A wire through the points, each piece straight, with square corners."""
    half = WIDTH[layer] / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# DEVICES
def row(cell, kind, wf, l, gates, strips, y, x=None, cx=None, heads="top"):
    """One diffusion row of len(gates) fingers of width wf, placed by its left edge x or its
    centre cx."""
    nf = len(gates)
    width = nf * strip_pitch(l) + SD
    if x is None:
        x = cx - width / 2
    return mos(cell, kind, wf * nf, l, nf, x=x, y=y, gates=gates, strips=strips, heads=heads)


def island(cell, kind, wf, l, gate, strips, y, x, heads="top"):
    return row(cell, kind, wf, l, [gate], strips, y, x=x, heads=heads)


def width_of(nf, l):
    return snap(nf * strip_pitch(l) + SD)


def pair(cell, kind, wf, l, left, right, y, gap, heads=("top", "top")):
    """Two one-finger devices as mirror images about x = 0, gap apart, sources facing: left and
    right are (drain, gate, source)."""
    width = width_of(1, l)
    a = island(cell, kind, wf, l, left[1], [left[0], left[2]], y, -gap / 2 - width, heads[0])
    b = island(cell, kind, wf, l, right[1], [right[2], right[0]], y, gap / 2, heads[1])
    return a, b


def dummies(cell, kind, wf, l, rail, y, inner, heads, gap=0.3):
    """A shorted one-finger dummy on each side of a row whose diffusion spans -inner..inner."""
    width = width_of(1, l)
    a = island(cell, kind, wf, l, rail, [rail, rail], y, -inner - gap - width, heads[0])
    b = island(cell, kind, wf, l, rail, [rail, rail], y, inner + gap, heads[1])
    return a, b


def tap_row(cell, kind, x0, x1, y, inset=0.12):
    """Substrate (nMOS kind) or n-well (pMOS kind) tie from x0 to x1, diffusion from y; inset
    keeps its cuts clear of a standing tie that it meets."""
    rect(cell, TAP, x0, y, x1, y + 0.29)
    implant = KINDS[kind]["tap_implant"]
    rect(cell, implant, x0 - IMPLANT_ENC, y - IMPLANT_ENC, x1 + IMPLANT_ENC, y + 0.29 + IMPLANT_ENC)
    box = cut_box(LICON, x0 + inset, y + 0.06, x1 - inset, y + 0.23)
    cut_array(cell, LICON, *box)
    rect(cell, LI, box[0] - 0.08, box[1], box[2] + 0.08, box[3])
    cut_array(cell, MCON, *cut_box(MCON, *box))
    m1 = (x0, y + 0.03, x1, y + 0.26)
    rect(cell, MET1, *m1)
    return m1


def tap_col(cell, kind, x, y0, y1, gaps=()):
    """The same tie standing, centred on x; its cuts stay out of the y ranges in gaps, where
    rows meet it."""
    x0, x1 = x - 0.145, x + 0.145
    rect(cell, TAP, x0, y0, x1, y1)
    implant = KINDS[kind]["tap_implant"]
    rect(cell, implant, x0 - IMPLANT_ENC, y0 - IMPLANT_ENC, x1 + IMPLANT_ENC, y1 + IMPLANT_ENC)
    edges = [y0 + 0.12] + [v for a, b in sorted(gaps) for v in (a - 0.3, b + 0.3)] + [y1 - 0.12]
    for a, b in zip(edges[::2], edges[1::2]):
        if b - a < 0.17:
            continue
        box = cut_box(LICON, x0 + 0.06, a, x1 - 0.06, b)
        cut_array(cell, LICON, *box)
        rect(cell, LI, box[0], box[1] - 0.08, box[2], box[3] + 0.08)
        cut_array(cell, MCON, *cut_box(MCON, *box))
    m1 = (x - 0.13, y0, x + 0.13, y1)
    rect(cell, MET1, *m1)
    return m1


def strips_of(device, net):
    return [s for s in device["strips"] if s["net"] == net]


def strip_x(device, net, k=0):
    return strips_of(device, net)[k]["x"]


def head(device, net):
    return next(h["m1"] for h in device["heads"] if h["net"] == net)


def strap(cell, device, net, y, x0=None, x1=None):
    """via1 on every strip of net at height y and an M2 line across them, reaching out to x0 and
    x1 where given."""
    xs = [s["x"] for s in strips_of(device, net)]
    for x in xs:
        stack(cell, x, y, MET1, MET2)
    reach = xs + [x for x in (x0, x1) if x is not None]
    hline(cell, MET2, min(reach) - 0.16, max(reach) + 0.16, y)


def extend(cell, device, net, y):
    """M1 of every strip of net carried from the diffusion to height y."""
    y0, y1 = device["diff"][1], device["diff"][3]
    for s in strips_of(device, net):
        box = s["box"]
        if y < y0:
            rect(cell, MET1, box[0], y, box[2], y0 + 0.1)
        else:
            rect(cell, MET1, box[0], y1 - 0.1, box[2], y)


def tie(cell, dummy, rail=None):
    """A shorted dummy's gate joined to its rail strips with one M1 rectangle."""
    pad = head(dummy, rail) if rail else dummy["heads"][0]["m1"]
    boxes = [s["box"] for s in dummy["strips"] if rail is None or s["net"] == rail]
    x0, x1 = min(b[0] for b in boxes), max(b[2] for b in boxes)
    if pad[1] > dummy["diff"][3]:
        rect(cell, MET1, x0, dummy["diff"][3] - 0.1, x1, pad[3])
    else:
        rect(cell, MET1, x0, pad[1], x1, dummy["diff"][1] + 0.1)


def flip(strips, side):
    """Strips listed from the axis outwards, in drawing order for the side."""
    return list(strips) if side > 0 else list(reversed(strips))


def cover(cell, layer, devices, enc=IMPLANT_ENC):
    """One implant or threshold rectangle over the diffusions of the devices, to fill gaps that
    are narrower than the layer's spacing."""
    diffs = [dev["diff"] for dev in devices]
    rect(cell, layer, min(b[0] for b in diffs) - enc, min(b[1] for b in diffs) - enc,
         max(b[2] for b in diffs) + enc, max(b[3] for b in diffs) + enc)


# FLOOR PLAN (y of the diffusions)
Y_SINK, Y_CG, Y_TAIL, Y_PAIR = 1.5, 7.0, 12.6, 16.3
Y_PPAIR, Y_PTAIL = 20.0, 25.1
Y_XP, Y_FP, Y_FN, Y_XN = 31.3, 34.8, 40.45, 43.75
Y_DVSS, Y_DN, Y_DP, Y_DVDD, Y_DP2, Y_SU1, Y_TOP = 45.7, 46.4, 51.3, 55.4, 56.1, 59.6, 60.8
Y_KP, Y_KN, Y_KTAP = 61.65, 63.9, 65.0
Y_VG, Y_VB = 66.0, 66.9
WELLS = ((19.0, 39.2), (50.0, 63.0))


def place(cell):
    d = {}

    # STAGE 1
    gates = ["VSS"] + ["BN"] * 16 + ["VSS"]
    strips = ["VSS" if i % 2 or i in (0, 18) else ("CP" if i < 9 else "CN") for i in range(19)]
    d["MSK"] = row(cell, NMOS, 4.0, 0.5, gates, strips, Y_SINK, cx=0.0,
                   heads=["bottom"] + ["top"] * 16 + ["bottom"])
    d["MCGP"] = row(cell, NMOS, 3.0, 0.15, ["GP"] * 4, ["CP", "XP", "CP", "XP", "CP"], Y_CG, x=-4.975,
                    heads="bottom")
    d["MCGN"] = row(cell, NMOS, 3.0, 0.15, ["GN"] * 4, ["CN", "XN", "CN", "XN", "CN"], Y_CG, x=2.925,
                    heads="bottom")

    # BIAS MIRROR
    d["MB2"] = row(cell, NMOS, 4.0, 0.5, ["BN"] * 2, ["RS", "BP", "RS"], Y_CG, cx=0.0, heads="bottom")
    d["MB1"] = island(cell, NMOS, 2.0, 0.5, "BN", ["VSS", "BN"], Y_CG, 1.335, "bottom")
    d["MSU2"] = island(cell, NMOS, 3.0, 0.5, "BN", ["SU", "VSS"], Y_CG, -2.415, "bottom")

    # PREAMP
    d["MNT"] = row(cell, NMOS, 2.0, 0.15, ["ENI", "VB", "VB", "ENI"] * 2,
                   ["VSS", "SNE", "SN", "SNE"] * 2 + ["VSS"], Y_TAIL, cx=0.0,
                   heads=["bottom", "top", "top", "bottom"] * 2)
    # The input pairs are two mirror images sharing a middle source strip, so OUTM and OUTP see the
    # same drain and neighbours; the preamp's offset is blocked by the latch coupling.
    d["MN"] = row(cell, NMOS, 2.0, 0.15, ["PIP", "PIP", "PIN", "PIN"], ["SN", "OUTM", "SN", "OUTP", "SN"],
                  Y_PAIR, cx=0.0, heads=["bottom", "bottom", "top", "top"])
    d["MN_dummy"] = dummies(cell, NMOS, 2.0, 0.15, "VSS", Y_PAIR, d["MN"]["diff"][2], ("top", "bottom"))
    d["MP"] = row(cell, LVT, 4.0, 0.35, ["PIP", "PIP", "PIN", "PIN"], ["SP", "OUTM", "SP", "OUTP", "SP"],
                  Y_PPAIR, cx=0.0, heads=["bottom", "bottom", "top", "top"])
    d["MP_dummy"] = dummies(cell, LVT, 4.0, 0.35, "VDD", Y_PPAIR, d["MP"]["diff"][2], ("top", "bottom"))
    d["MPT"] = row(cell, LVT, 4.0, 0.35, ["VB"] * 4, ["SPE", "SP", "SPE", "SP", "SPE"], Y_PTAIL, cx=0.0)
    d["MPE"] = tuple(row(cell, PMOS, 3.0, 0.15, ["ENB"] * 4, ["VDD", "SPE", "VDD", "SPE", "VDD"], Y_PTAIL,
                         x=x) for x in (-4.075, 2.025))

    # BIAS AND ENABLE BESIDE THE PREAMP
    d["MSU3"] = island(cell, NMOS, 0.42, 1.0, "SU", ["BP", "VSS"], Y_TAIL, -8.0)
    d["MSU4"] = island(cell, NMOS, 0.42, 0.15, "ENB", ["SU", "VSS"], Y_TAIL, -6.0)
    d["MR"] = island(cell, NMOS, 0.75, 0.15, "VG", ["VG", "VGR"], 14.6, -6.9)
    d["MBE2"] = island(cell, NMOS, 0.5, 0.15, "ENB", ["BN", "VSS"], 14.6, -5.6)
    d["MB35"] = row(cell, PMOS, 4.0, 0.5, ["BP", "BP"], ["VG", "VDD", "BN"], Y_PPAIR, x=-7.0)
    d["MB4"] = island(cell, PMOS, 4.0, 0.5, "BP", ["VDD", "BP"], Y_PPAIR, -4.8)
    d["MBE1"] = island(cell, PMOS, 0.5, 0.15, "ENI", ["BP", "VDD"], Y_PTAIL, -5.5)
    d["MEBn"] = island(cell, NMOS, 0.5, 0.15, "EN", ["VSS", "ENB"], Y_TAIL, 3.4)
    d["MEIn"] = island(cell, NMOS, 1.0, 0.15, "ENB", ["VSS", "ENI"], Y_TAIL, 4.6)
    d["MRMn"] = row(cell, NMOS, 0.5, 0.15, ["ENB", "VM", "ENB"], ["VB", "VSS", "VM", "VSS"], 15.25, x=3.4,
                    heads=["bottom", "top", "bottom"])
    d["MEBp"] = island(cell, PMOS, 1.5, 0.15, "EN", ["VDD", "ENB"], 21.8, 4.0)
    d["MEIp"] = island(cell, PMOS, 3.0, 0.15, "ENB", ["VDD", "ENI"], 21.8, 5.1)
    d["MRME"] = row(cell, PMOS, 2.0, 0.15, ["ENB"] * 2, ["VDD", "RMS", "VDD"], 25.8, x=4.5)
    d["MRMp"] = island(cell, LVT, 1.0, 0.35, "VM", ["RMS", "VM"], 25.8, 6.0)

    # LATCH
    # The forward inverters are mirror-image rows, drains facing across the axis, each with a
    # shorted dummy on its outer source strip.
    d["MXp"] = pair(cell, PMOS, 2.5, 0.15, ("LP", "LM", "XSP"), ("LM", "LP", "XSP"), Y_XP, 0.4,
                    ("top", "bottom"))
    d["MXEP"] = island(cell, PMOS, 2.0, 0.5, "BP", ["XSP", "VDD"], Y_XP, -3.4)
    # a shorted copy in the mirror place gives LM the surroundings LP has
    d["MXEP_dummy"] = island(cell, PMOS, 2.0, 0.5, "VDD", ["VDD", "VDD"], Y_XP, 3.4 - width_of(1, 0.5))
    d["MFp"] = (row(cell, LVT, 4.0, 0.35, ["VDD", "LIM"], ["VDD", "VDD", "LP"], Y_FP, x=-1.87,
                    heads=["bottom", "top"]),
                row(cell, LVT, 4.0, 0.35, ["LIP", "VDD"], ["LM", "VDD", "VDD"], Y_FP, x=0.3,
                    heads=["top", "bottom"]))
    d["MFn"] = (row(cell, NMOS, 2.0, 0.15, ["VSS", "LIM"], ["VSS", "VSS", "LP"], Y_FN, x=-1.62,
                    heads=["top", "bottom"]),
                row(cell, NMOS, 2.0, 0.15, ["LIP", "VSS"], ["LM", "VSS", "VSS"], Y_FN, x=0.45,
                    heads=["bottom", "top"]))
    d["MXn"] = pair(cell, NMOS, 1.0, 0.15, ("LP", "LM", "XS"), ("LM", "LP", "XS"), Y_XN, 0.4,
                    ("top", "bottom"))
    d["MXE"] = island(cell, NMOS, 1.0, 0.5, "BN", ["VSS", "XS"], Y_XN, -5.0)

    # DRIVERS
    # The B line (LOB) is drawn on the left, the A line (LO) as its mirror image on the right;
    # each column of the two rows shares one gate net.
    for side, line, other, source in ((-1, "B", "A", "LP"), (1, "A", "B", "LM")):
        one, two, inner, cross = line + "1", line + "2", "N" + line + "2", other + "2"
        out = "LO" if line == "A" else "LOB"

        def at(x0, width):
            return x0 if side > 0 else -x0 - width
        d[line + "1n"] = island(cell, NMOS, 2.0, 0.15, source, flip(["VSS", one], side), Y_DN,
                                at(0.9, 0.73))
        d[line + "2nb"] = row(cell, NMOS, 3.0, 0.15, [cross] * 2, ["VSS", inner, "VSS"], Y_DN,
                              x=at(2.0, 1.17))
        d[line + "2na"] = row(cell, NMOS, 3.0, 0.15, [one] * 2, [two, inner, two], Y_DN, x=at(3.52, 1.17))
        d[line + "3n"] = row(cell, NMOS, 2.5, 0.15, [two] * 4, ["VSS", out, "VSS", out, "VSS"], Y_DN,
                             x=at(5.04, 2.05))
        d[line + "1p"] = island(cell, LVT, 1.5, 0.35, source, flip(["VDD", one], side), Y_DP,
                                at(0.9, 0.99), "bottom")
        d[line + "2pb"] = island(cell, PMOS, 1.0, 0.15, cross, flip(["VDD", two], side), Y_DP,
                                 at(2.22, 0.73), "bottom")
        d[line + "2pa"] = row(cell, PMOS, 3.75, 0.15, [one] * 2, [two, "VDD", two], Y_DP, x=at(3.52, 1.17),
                              heads="bottom")
        d[line + "3p"] = row(cell, PMOS, 2.5, 0.15, [two] * 4, ["VDD", out, "VDD", out, "VDD"], Y_DP,
                             x=at(5.04, 2.05), heads="bottom")
        d[line + "3q"] = row(cell, PMOS, 2.5, 0.15, [two] * 6, ["VDD", out] * 3 + ["VDD"], Y_DP2,
                             x=at(4.75, 2.93))
    d["MSU1"] = row(cell, PMOS, 0.42, 8.0, ["ENB"], ["SU", "VDD"], Y_SU1, cx=0.0)

    # CROSSING LATCH
    # A1 and B1 cross-coupled above the drivers; the gaps put the n and p gates on one x.
    d["MKp"] = pair(cell, LVT, 0.75, 0.35, ("B1", "A1", "VDD"), ("A1", "B1", "VDD"), Y_KP, 0.6,
                    ("top", "top"))
    d["MKn"] = pair(cell, NMOS, 0.5, 0.15, ("B1", "A1", "VSS"), ("A1", "B1", "VSS"), Y_KN, 0.8,
                    ("bottom", "bottom"))
    return d


# STAGE 1 AND MIRROR
def wire_stage1(cell, d):
    extend(cell, d["MSK"], "VSS", 0.4)
    strap(cell, d["MSK"], "CP", 3.5)
    strap(cell, d["MSK"], "CN", 3.5)
    for name, source, drain, s in (("MCGP", "CP", "XP", -1), ("MCGN", "CN", "XN", 1)):
        strap(cell, d[name], source, 7.55)
        vline(cell, MET2, strip_x(d[name], source, 1), 3.5, 7.55)
        strap(cell, d[name], drain, 9.6, x1=s * 19.3)

    # BN: the mirror's gates to the sinks' bar, the diode, the bar out to its M4 line
    bar = head(d["MSK"], "BN")
    for name in ("MB1", "MB2", "MSU2"):
        m1 = head(d[name], "BN")
        rect(cell, MET1, m1[0], bar[3] - 0.05, m1[2], m1[1] + 0.05)
    diode = strips_of(d["MB1"], "BN")[0]["box"]
    m1 = head(d["MB1"], "BN")
    rect(cell, MET1, m1[0], m1[1], diode[2], m1[3])
    rect(cell, MET1, diode[0], m1[1], diode[2], d["MB1"]["diff"][1] + 0.1)
    rect(cell, MET1, X_BN - 0.2, bar[1], bar[0] + 0.1, bar[3])
    stack(cell, X_BN, (bar[1] + bar[3]) / 2, MET1, MET4, {MET1: "x"})

    # BP, RS, SU
    strap(cell, d["MB2"], "BP", 8.9, x0=X_BP)
    stack(cell, X_BP, 8.9, MET2, MET4)
    strap(cell, d["MB2"], "RS", 10.5, x1=20.7)
    su = strips_of(d["MSU2"], "SU")[0]["box"]
    rect(cell, MET1, su[0], d["MSU2"]["diff"][3] - 0.1, su[2], 10.76)
    x = strip_x(d["MSU2"], "SU")
    stack(cell, x, 10.6, MET1, MET2)
    hline(cell, MET2, X_SU, x + 0.16, 10.6)
    stack(cell, X_SU, 10.6, MET2, MET4)
    rect(cell, MET1, strips_of(d["MB1"], "VSS")[0]["box"][0], d["MB1"]["diff"][3] - 0.1,
         strips_of(d["MB1"], "VSS")[0]["box"][2], 11.45)
    extend(cell, d["MSU2"], "VSS", 11.45)


# PREAMP
def wire_preamp(cell, d):
    strap(cell, d["MNT"], "VSS", 13.0, -2.3, 2.3)
    for x in (-2.3, 2.3):
        vline(cell, MET2, x, 11.5, 16.75)
        stack(cell, x, 11.5, MET1, MET2, {MET1: "x"})
    strap(cell, d["MNT"], "SNE", 13.6)
    strap(cell, d["MNT"], "SN", 14.2)
    strap(cell, d["MN"], "SN", 16.75, -0.88, 0.88)
    for x in (-0.88, 0.88):
        vline(cell, MET2, x, 14.2, 16.75)
    strap(cell, d["MN"], "OUTP", 17.5, x1=2.5)
    strap(cell, d["MN"], "OUTM", 17.5, x0=-2.5)
    for dummy, x in zip(d["MN_dummy"], (-2.3, 2.3)):
        strap(cell, dummy, "VSS", 16.75, x0=x, x1=x)
        tie(cell, dummy)

    strap(cell, d["MP"], "OUTM", 21.0, x0=-2.5)
    strap(cell, d["MP"], "OUTP", 21.0, x1=2.5)
    vline(cell, MET2, -2.5, 17.5, 21.0)
    vline(cell, MET2, 2.5, 17.5, 21.0)
    strap(cell, d["MP"], "SP", 23.5)
    for dummy, x in zip(d["MP_dummy"], (-X_VDD, X_VDD)):
        strap(cell, dummy, "VDD", 22.5, x0=x, x1=x)
        tie(cell, dummy)

    # inputs: PIP on the left, PIN on the right
    low, high = head(d["MN"], "PIP"), head(d["MP"], "PIP")
    rect(cell, MET1, -3.13, low[1], low[2], low[3])
    rect(cell, MET1, -3.13, high[1], high[2], high[3])
    rect(cell, MET1, -3.13, low[1], -2.87, high[3])
    low, high = head(d["MN"], "PIN"), head(d["MP"], "PIN")
    rect(cell, MET1, low[0], low[1], 3.13, low[3])
    rect(cell, MET1, high[0], high[1], 3.13, high[3])
    rect(cell, MET1, 2.87, low[1], 3.13, high[3])

    strap(cell, d["MPT"], "SP", 25.6)
    for x in (-0.64, 0.64):
        vline(cell, MET2, x, 23.5, 25.6)
    spe = [s["x"] for s in strips_of(d["MPE"][0], "SPE") + strips_of(d["MPE"][1], "SPE")]
    strap(cell, d["MPT"], "SPE", 26.4, min(spe), max(spe))
    for x in spe:
        stack(cell, x, 26.4, MET1, MET2)
    strap(cell, d["MPE"][0], "VDD", 27.5, x0=-X_VDD)
    strap(cell, d["MPE"][1], "VDD", 27.5, x1=X_VDD)

    # VB: both tails' gates on an M4 line at the axis, out to the left tower at the top
    stack(cell, 0.0, 15.125, MET1, MET4, {MET1: "x"})
    stack(cell, 0.0, 29.425, MET1, MET4, {MET1: "x"})
    hline(cell, MET2, -19.3, 0.0, 29.425)

    # ENB to both enable switches
    for dev, x in zip(d["MPE"], (-3.0, 3.0)):
        stack(cell, x, 28.42, MET1, MET2, {MET1: "x"})
    hline(cell, MET2, X_ENB_LEFT, X_ENB, 28.42)
    stack(cell, X_ENB_LEFT, 28.42, MET2, MET4)
    stack(cell, X_ENB, 28.42, MET2, MET4)


# BIAS AND ENABLE
def to_line(cell, x0, y, x, lower=MET1):
    """From a pad or strip at (x0, y) along M2 (or M1) to the M4 line at x."""
    if lower == MET1:
        rect(cell, MET1, min(x0, x) - 0.13, y - 0.145, max(x0, x) + 0.13, y + 0.145)
        stack(cell, x, y, MET1, MET4, {MET1: "x"})
    else:
        stack(cell, x0, y, MET1, MET2)
        hline(cell, MET2, min(x0, x), max(x0, x), y)
        stack(cell, x, y, MET2, MET4)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def wire_bias(cell, d):
    # START-UP, LEFT
    to_line(cell, strip_x(d["MSU3"], "BP"), 12.81, X_BP, MET2)
    extend(cell, d["MSU3"], "VSS", 11.45)
    extend(cell, d["MSU4"], "VSS", 11.45)
    su = head(d["MSU3"], "SU")
    to_line(cell, su[0] + 0.2, centre(su)[1], X_SU)
    to_line(cell, strip_x(d["MSU4"], "SU"), 12.81, X_SU, MET2)
    to_line(cell, head(d["MSU4"], "ENB")[2] - 0.2, centre(head(d["MSU4"], "ENB"))[1], X_ENB_LEFT)

    # VG: the replica diode up to the mirror's drain, and out to the left tower
    vg = head(d["MR"], "VG")
    a, b = strips_of(d["MR"], "VG")[0]["box"], strips_of(d["MB35"], "VG")[0]["box"]
    rect(cell, MET1, min(a[0], b[0]), a[3] - 0.1, max(a[2], b[2]), b[1] + 0.1)
    rect(cell, MET1, a[0], vg[1], vg[2], vg[3])
    x = strip_x(d["MB35"], "VG")
    stack(cell, x, 22.0, MET1, MET2)
    hline(cell, MET2, -21.4, x, 22.0)

    # BN: pull-down and pMOS mirror
    extend(cell, d["MBE2"], "BN", 14.0)
    to_line(cell, strip_x(d["MBE2"], "BN"), 14.13, X_BN)
    extend(cell, d["MBE2"], "VSS", 11.45)
    enb = head(d["MBE2"], "ENB")
    to_line(cell, enb[2] - 0.2, centre(enb)[1], X_ENB_LEFT)
    to_line(cell, strip_x(d["MB35"], "BN"), 23.0, X_BN, MET2)
    for name in ("MB35", "MB4"):
        stack(cell, strip_x(d[name], "VDD"), 22.5, MET1, MET2)

    # BP: the pMOS mirror's gates and diode, the enable pull-up
    bp = head(d["MB35"], "BP")
    diode = strips_of(d["MB4"], "BP")[0]["box"]
    rect(cell, MET1, bp[0], bp[1], diode[2], bp[3])
    rect(cell, MET1, diode[0], d["MB4"]["diff"][3] - 0.1, diode[2], bp[3])
    to_line(cell, bp[0], centre(bp)[1], X_BP)
    extend(cell, d["MBE1"], "BP", bp[1] + 0.1)
    x = strip_x(d["MBE1"], "VDD")
    stack(cell, x, 25.35, MET1, MET2)
    jog(cell, MET2, [(x, 25.35), (-4.4, 25.35), (-4.4, 27.5)])

    # ENABLE INVERTERS, RIGHT
    for name in ("MEBn", "MEBp"):
        x, y = centre(head(d[name], "EN"))
        stack(cell, x, y, MET1, MET3, {MET1: "x"})
        hline(cell, MET3, x, X_EN, y)
        stack(cell, X_EN, y, MET3, MET4)
    extend(cell, d["MEBn"], "VSS", 11.45)
    extend(cell, d["MEIn"], "VSS", 11.45)
    to_line(cell, strip_x(d["MEBn"], "ENB"), 12.85, X_ENB, MET2)
    x = strip_x(d["MEBp"], "ENB")
    to_line(cell, x, 22.0, X_ENB, MET2)
    for name in ("MEIn", "MEIp"):
        enb = head(d[name], "ENB")
        to_line(cell, enb[0] + 0.2, centre(enb)[1], X_ENB)
    # the replica's switch joins the enable switches' line above it
    enb = head(d["MRME"], "ENB")
    x = centre(enb)[0]
    rect(cell, MET1, x - 0.13, enb[1], x + 0.13, 28.58)
    stack(cell, x, 28.42, MET1, MET2)
    x, y = centre(head(d["MRMn"], "ENB"))
    to_line(cell, x, y, X_ENB, MET2)
    for name in ("MEBp", "MEIp"):
        stack(cell, strip_x(d[name], "VDD"), 22.5, MET1, MET2)
    for s in strips_of(d["MRME"], "VDD"):
        stack(cell, s["x"], 27.5, MET1, MET2)

    # ENI: both drains, the nMOS tail switches and the bias pull-up
    to_line(cell, strip_x(d["MEIn"], "ENI"), 13.35, X_ENI, MET2)
    to_line(cell, strip_x(d["MEIp"], "ENI"), 23.3, X_ENI, MET2)
    eni = head(d["MNT"], "ENI")
    x, y = eni[2] - 0.2, centre(eni)[1]
    stack(cell, x, y, MET1, MET3, {MET1: "x"})
    hline(cell, MET3, x, X_ENI, y)
    stack(cell, X_ENI, y, MET3, MET4)
    x, y = centre(head(d["MBE1"], "ENI"))
    stack(cell, x, y, MET1, MET3, {MET1: "x"})
    jog(cell, MET3, [(x, y), (x, 27.6), (X_ENI, 27.6)])
    stack(cell, X_ENI, 27.6, MET3, MET4)

    # VB PULL-DOWN
    extend(cell, d["MRMn"], "VB", 16.45)
    stack(cell, strip_x(d["MRMn"], "VB"), 16.3, MET1, MET3)
    hline(cell, MET3, 0.0, strip_x(d["MRMn"], "VB"), 16.3)
    stack(cell, 0.0, 16.3, MET3, MET4)

    # REPLICA: the VM diodes, their switches, up from the VM bus
    vm = head(d["MRMn"], "VM")
    a = strips_of(d["MRMn"], "VM")[0]["box"]
    rect(cell, MET1, a[0], a[3] - 0.1, a[2], vm[3])
    x, y = centre(vm)
    stack(cell, x, y, MET1, MET3, {MET1: "x"})
    hline(cell, MET3, x, X_VM, y)
    stack(cell, X_VM, y, MET3, MET4)
    xs = [s["x"] for s in strips_of(d["MRMn"], "VSS")]
    for x in xs:
        stack(cell, x, 15.5, MET1, MET2)
    hline(cell, MET2, xs[0], xs[1], 15.5)
    outer = strips_of(d["MRMn"], "VSS")[1]["box"]
    rect(cell, MET1, outer[0], outer[3] - 0.1, outer[2], 16.91)
    rms = [strip_x(d["MRME"], "RMS"), strip_x(d["MRMp"], "RMS")]
    for x in rms:
        stack(cell, x, 26.3, MET1, MET2)
    hline(cell, MET2, rms[0], rms[1], 26.3)
    vm = head(d["MRMp"], "VM")
    a = strips_of(d["MRMp"], "VM")[0]["box"]
    rect(cell, MET1, vm[0], vm[1], a[2], vm[3])
    rect(cell, MET1, a[0], d["MRMp"]["diff"][3] - 0.1, a[2], vm[3])
    x = strip_x(d["MRMp"], "VM")
    stack(cell, x, 26.3, MET1, MET3)
    hline(cell, MET3, X_VM, x, 26.3)
    stack(cell, X_VM, 26.3, MET3, MET4)


# LATCH
def rail_tie(cell, device, rail):
    """The dummy finger of a forward-inverter row tied to its rail. Returns the outer strip's x."""
    tie(cell, device, rail)
    return max(strips_of(device, rail), key=lambda s: abs(s["x"]))["x"]


def wire_latch(cell, d):
    lp_top = 49.9
    for side, mine, theirs in ((-1, "LP", "LM"), (1, "LM", "LP")):
        s = side
        x_line = s * abs(X_LP)
        cross_p, cross_n = d["MXp"][0 if s < 0 else 1], d["MXn"][0 if s < 0 else 1]
        fp, fn = d["MFp"][0 if s < 0 else 1], d["MFn"][0 if s < 0 else 1]
        ys = []
        for dev, y in ((cross_p, 33.2), (fp, 37.6), (fn, 41.6), (cross_n, 44.05)):
            x = strip_x(dev, mine)
            stack(cell, x, y, MET1, MET2)
            hline(cell, MET2, min(x, x_line), max(x, x_line), y)
        # the other side's cross-coupled gate
        other_p, other_n = d["MXp"][1 if s < 0 else 0], d["MXn"][1 if s < 0 else 0]
        bottom = []
        for dev in (other_p, other_n):
            x, y = centre(head(dev, mine))
            stack(cell, x, y, MET1, MET2, {MET1: "x"})
            hline(cell, MET2, min(x, x_line), max(x, x_line), y)
            bottom.append(y)
        vline(cell, MET2, x_line, min(bottom + [33.2]), lp_top)

        # the forward inverters' gates, out to the tower on M1 then M2
        gate = "LIM" if s < 0 else "LIP"
        a, b = head(fp, gate), head(fn, gate)
        rect(cell, MET1, min(a[0], b[0]), a[1], max(a[2], b[2]), b[3])
        rect(cell, NPC, min(a[0], b[0]) - 0.1, a[1] - 0.08, max(a[2], b[2]) + 0.1, b[3] + 0.08)
        edge = a[0] if s < 0 else a[2]
        rect(cell, MET1, min(edge, s * 3.13), 39.48, max(edge, s * 3.13), 39.77)
        stack(cell, s * 3.0, 39.625, MET1, MET2, {MET1: "x"})
        hline(cell, MET2, s * 3.0, s * 18.0, 39.625)

        # supplies of the forward inverters through their dummies
        x = rail_tie(cell, fp, "VDD")
        stack(cell, x, 34.6, MET1, MET2)
        hline(cell, MET2, x, s * X_VDD, 34.6)
        x = rail_tie(cell, fn, "VSS")
        stack(cell, x, 42.75, MET1, MET2)
        hline(cell, MET2, x, s * X_VSS, 42.75)

    # tails of the cross-coupled pairs
    strap(cell, d["MXp"][0], "XSP", 31.9, x1=strip_x(d["MXp"][1], "XSP"))
    stack(cell, strip_x(d["MXp"][1], "XSP"), 31.9, MET1, MET2)
    stack(cell, 0.0, 31.9, MET2, MET3)
    # the tails' M3 lines cross both latch nodes' M2, so each node sees the same crossing
    x = strip_x(d["MXEP"], "XSP")
    hline(cell, MET3, x, -x, 31.9)
    stack(cell, strip_x(d["MXEP"], "XSP"), 31.9, MET1, MET3)
    x = strip_x(d["MXEP"], "VDD")
    stack(cell, x, 32.6, MET1, MET2)
    hline(cell, MET2, -X_VDD, x, 32.6)
    dummy = d["MXEP_dummy"]
    tie(cell, dummy)
    x = strips_of(dummy, "VDD")[-1]["x"]
    stack(cell, x, 32.6, MET1, MET2)
    hline(cell, MET2, x, X_VDD, 32.6)
    stack(cell, X_VDD, 32.6, MET2, MET3)
    bp = head(d["MXEP"], "BP")
    to_line(cell, bp[0] + 0.2, centre(bp)[1], X_BP)
    strap(cell, d["MXn"][0], "XS", 44.5, x1=strip_x(d["MXn"][1], "XS"))
    stack(cell, strip_x(d["MXn"][1], "XS"), 44.5, MET1, MET2)
    stack(cell, 0.0, 44.5, MET2, MET3)
    x = strip_x(d["MXE"], "XS")
    hline(cell, MET3, x, -x, 44.5)
    stack(cell, strip_x(d["MXE"], "XS"), 44.5, MET1, MET3)
    x = strip_x(d["MXE"], "VSS")
    stack(cell, x, 44.25, MET1, MET2)
    hline(cell, MET2, -X_VSS, x, 44.25)
    bn = head(d["MXE"], "BN")
    to_line(cell, bn[0] + 0.2, centre(bn)[1], X_BN)


# DRIVERS
def wire_drivers(cell, d):
    for s, line in ((-1, "B"), (1, "A")):
        one, two, out = line + "1", line + "2", "LO" if line == "A" else "LOB"
        n1, nb, na, n3 = d[line + "1n"], d[line + "2nb"], d[line + "2na"], d[line + "3n"]
        p1, pb, pa, p3, q3 = d[line + "1p"], d[line + "2pb"], d[line + "2pa"], d[line + "3p"], d[line + "3q"]
        for dev in (n1, nb, n3):
            extend(cell, dev, "VSS", Y_DVSS + 0.1)
        for dev in (p1, pb, pa, p3):
            extend(cell, dev, "VDD", Y_DVDD + 0.1)
        extend(cell, q3, "VDD", Y_DVDD + 0.2)

        # one gate net to each column, n bar over p bar
        for top, bottom in ((n1, p1), (nb, pb), (na, pa), (n3, p3)):
            a, b = top["heads"][0]["m1"], bottom["heads"][0]["m1"]
            x0, x1 = max(a[0], b[0]), min(a[2], b[2])
            if x1 - x0 > 0.4:
                x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
            rect(cell, MET1, x0, a[1], x1, b[3])
        lp = centre(n1["heads"][0]["m1"])[0]
        a = n1["heads"][0]["m1"]
        x = (max(a[0], p1["heads"][0]["m1"][0]) + min(a[2], p1["heads"][0]["m1"][2])) / 2
        stack(cell, x, 49.9, MET1, MET2)
        hline(cell, MET2, x, s * abs(X_LP), 49.9)

        # first stage out to the NAND inputs
        x_one = s * 1.9
        for dev, y in ((n1, 47.4), (p1, 52.0)):
            x = strip_x(dev, one)
            stack(cell, x, y, MET1, MET2)
            hline(cell, MET2, x, x_one, y)
        vline(cell, MET2, x_one, 47.4, 52.0)
        x = strip_x(na, inner_of(line))
        hline(cell, MET2, x_one, x, 50.2)
        stack(cell, x, 50.2, MET1, MET2)

        # NAND: series node, output to the last stage, the cross-coupled input
        strap(cell, nb, inner_of(line), 47.0, x1=strip_x(na, inner_of(line)))
        stack(cell, strip_x(na, inner_of(line)), 47.0, MET1, MET2)
        x_two = s * 4.85
        strap(cell, na, two, 47.8, x0=x_two, x1=x_two)
        strap(cell, pa, two, 52.3, x0=x_two, x1=strip_x(pb, two))
        x = strip_x(pb, two)
        stack(cell, x, 51.8, MET1, MET2)
        vline(cell, MET2, x, 51.8, 52.3)
        bar = q3["heads"][0]["m1"]
        rect(cell, MET1, min(bar[0], x_two - 0.13), bar[1], max(bar[2], x_two + 0.13), bar[3])
        y_bar = (bar[1] + bar[3]) / 2
        stack(cell, x_two, y_bar, MET1, MET2)
        vline(cell, MET2, x_two, 47.8, y_bar)
        x = s * 6.05
        hline(cell, MET2, x_two, x, 50.2)
        stack(cell, x, 50.2, MET1, MET2)
        y = 50.75 if s < 0 else 49.72
        stack(cell, x_two, y, MET2, MET3)
        hline(cell, MET3, x_two, -s * 2.585, y)
        stack(cell, -s * 2.585, y, MET1, MET3)

        # output
        x_out = strip_x(n3, out, 1 if s < 0 else 0)
        for dev, y in ((n3, 47.7), (p3, 52.8), (q3, 57.4)):
            strap(cell, dev, out, y, x0=x_out, x1=x_out)
            stack(cell, x_out, y, MET2, MET3)
        vline(cell, MET3, x_out, 47.7, 61.6)

    # START-UP PULL-UP
    # SU leaves on M3 to the axis and runs down it on M4 to the bias below the latch, clear of
    # both driver lines: as an M4 line over the LOB line it took 0.47 fF from LOB and 0.20 fF
    # from B2 and none from LO, which it passed on to CP, XP and OUTM. The M3 runs on to a
    # dead-end pad over the VDD strip, so A1 and B1 each cross it once.
    su = d["MSU1"]
    x = strip_x(su, "SU")
    stack(cell, x, 59.81, MET1, MET3)
    hline(cell, MET3, x, -x, 59.81)
    rect(cell, MET3, -x - 0.165, 59.81 - 0.37, -x + 0.165, 59.81 + 0.37)
    stack(cell, 0.0, 59.81, MET3, MET4, riser=False)
    jog(cell, MET4, [(0.0, 59.81), (0.0, Y_SU_JOG), (X_SU, Y_SU_JOG), (X_SU, 12.5)])
    x = strip_x(su, "VDD")
    stack(cell, x, 59.81, MET1, MET2)
    hline(cell, MET2, x, X_VDD, 59.81)
    stack(cell, X_VDD, 59.81, MET2, MET3)

    # ENB to the gate from the right-hand line, with a dead-end M4 copy of that line's reach over
    # the drivers on the left, so LO and LOB (and A2 and B2) load ENB alike
    enb = head(su, "ENB")
    y = centre(enb)[1]
    rect(cell, MET1, -X_ENB - 0.13, enb[1], X_ENB + 0.13, enb[3])
    stack(cell, X_ENB, y, MET1, MET4, {MET1: "x"})
    stack(cell, -X_ENB, y, MET1, MET4, {MET1: "x"})
    vline(cell, MET4, -X_ENB, Y_ENB_STUB, y)


def wire_crossing(cell, d):
    for s, gate, drain in ((-1, "A1", "B1"), (1, "B1", "A1")):
        p, n = d["MKp"][0 if s < 0 else 1], d["MKn"][0 if s < 0 else 1]
        hp, hn = head(p, gate), head(n, gate)
        rect(cell, MET1, max(hp[0], hn[0]), hp[1], min(hp[2], hn[2]), hn[3])

        # each gate across the axis to the other line's M2, A1's at the p heads, B1's at the n heads
        pad = hp if s < 0 else hn
        y = centre(pad)[1]
        x_in = -s * 0.2
        rect(cell, MET1, min(pad[0], x_in - 0.13), pad[1], max(pad[2], x_in + 0.13), pad[3])
        stack(cell, x_in, y, MET1, MET2, {MET2: "y"})
        hline(cell, MET2, x_in, -s * 1.9, y)

        # drains to their own line's M2
        yp, yn = centre(p["diff"])[1], centre(n["diff"])[1]
        xp, xn = strip_x(p, drain), strip_x(n, drain)
        stack(cell, xp, yp, MET1, MET2, {MET2: "y"})
        stack(cell, xn, yn, MET1, MET2, {MET2: "y"})
        jog(cell, MET2, [(xp, yp), (xp, yn), (xn, yn)])
        hline(cell, MET2, xp, s * 1.9, yp)
        vline(cell, MET2, s * 1.9, 52.0, yn if s < 0 else yp + 1.0)

        # supplies
        extend(cell, p, "VDD", Y_TOP + 0.2)
        extend(cell, n, "VSS", Y_KTAP + 0.2)


def inner_of(line):
    return "N" + line + "2"


# TOWERS
# Each side holds its MIM column next to the devices and its resistor bank outside it. The right
# tower is the mirror image of the left one, with the CN-side nets.
CAP_X = 13.0
CAP_W = 3.39           # schematic 3.386, drawn on an even number of grid steps as in caps
OUTER_RIM = 0.5        # bottom-plate rim on the bank side, for the via2 column
PLATE_VIA_X = 15.0
UNIT_PITCH = 4.23      # capm.2a between units on one plate
GROUP_PITCH = 4.87     # capm.2b between plates
BANK_Y = 2.8           # bottom heads clear of the substrate rail


def unit_rows():
    """Centre y of every unit, by group: the cross-coupling, lead and latch couplings."""
    rows, y = {}, 3.2
    for group in ("cc", "cl", "cf"):
        rows[group] = [snap(y + k * UNIT_PITCH) for k in range(4)]
        y = rows[group][-1] + GROUP_PITCH
    return rows


def bank_parts(side):
    parts = {"RG": (16.0, BANK_Y, 0.35, 60.0), "RB": (17.0, BANK_Y, 0.35, 40.0),
             "RF": (18.0, BANK_Y, 0.35, 40.0), "RL": (19.3, 10.7, 1.41, 5.3),
             "RCM": (19.3, 21.7, 0.35, 19.1),
             "RX": (20.7, BANK_Y, 0.35, 16.6) if side < 0 else (20.7, BANK_Y, 0.69, 8.4)}
    return {name: (side * x, y, w, l) for name, (x, y, w, l) in parts.items()}


def tower(cell, side):
    s = side
    half = CAP_W / 2
    for group, ys in unit_rows().items():
        for y in ys:
            field = mim.unit(cell, s * CAP_X, y, CAP_W, band=1.0)["m4"]
        inner = s * (CAP_X - half - mim.CAPM_IN_MET3)
        outer = s * (CAP_X + half + OUTER_RIM)
        rect(cell, MET3, inner, ys[0] - half - mim.CAPM_IN_MET3, outer, ys[-1] + half + mim.CAPM_IN_MET3)
        reach = field[3] - ys[-1]
        rect(cell, MET4, s * CAP_X - 0.5, ys[0] - reach, s * CAP_X + 0.5, ys[-1] + reach)
    names = ("RG", "RB", "RF", "RL", "RCM", "RX")
    parts = bank_parts(side)
    drawn, _ = res.bank(cell, [parts[n] for n in names])
    return dict(zip(names, drawn))


def wire_tower(cell, d, side, heads):
    s = side
    rows = unit_rows()
    plate_x = s * PLATE_VIA_X

    # GP: the common-gate bar, the cross-coupling plate, the bias resistor's foot
    bar = head(d["MCGP"], "GP") if s < 0 else head(d["MCGN"], "GN")
    x = s * 4.5
    stack(cell, x, centre(bar)[1], MET1, MET2, {MET1: "x"})
    y = centre(bar)[1]
    hline(cell, MET2, x, s * 16.0, y)
    stack(cell, plate_x, y, MET2, MET3)
    stack(cell, s * 16.0, y, MET1, MET2)
    vline(cell, MET1, s * 16.0, heads["RG"]["ends"][0][3] - 0.1, y + 0.16)

    # XP: the load resistor, the lead capacitor's top plate
    stack(cell, s * 19.3, 9.6, MET1, MET2)
    stack(cell, s * 16.7, 9.6, MET2, MET4)
    jog(cell, MET4, [(s * 16.7, 9.6), (s * 16.7, rows["cl"][0]), (s * CAP_X, rows["cl"][0])])

    # PIP: the pair's gates, the lead plate, the lead resistor's foot
    hline(cell, MET2, s * 3.0, s * 17.0, 19.3)
    stack(cell, s * 3.0, 19.3, MET1, MET2, {MET1: "x"})
    stack(cell, plate_x, 19.3, MET2, MET3)
    stack(cell, s * 17.0, 19.3, MET1, MET2)
    vline(cell, MET1, s * 17.0, heads["RB"]["ends"][0][3] - 0.1, 19.46)

    # OUTM: the common-mode resistor, the latch coupling's top plate
    hline(cell, MET2, s * 2.5, s * 19.3, 20.6)
    stack(cell, s * 19.3, 20.6, MET1, MET2)
    stack(cell, s * 17.5, 20.6, MET2, MET4)
    jog(cell, MET4, [(s * 17.5, 20.6), (s * 17.5, rows["cf"][0]), (s * CAP_X, rows["cf"][0])])

    # LIM: the latch plate, the latch resistor's head at the top
    stack(cell, plate_x, 39.625, MET2, MET3)
    stack(cell, s * 18.0, 39.625, MET1, MET2)
    vline(cell, MET1, s * 18.0, 39.47, heads["RF"]["ends"][1][1] + 0.1)

    # VDD to the load resistor
    stack(cell, s * 19.3, 17.4, MET1, MET2)
    hline(cell, MET2, s * X_VDD, s * 19.3, 17.4)
    stack(cell, s * X_VDD, 17.4, MET2, MET3)

    # VM bus and the bias buses at the top
    stack(cell, s * 18.0, 1.5, MET1, MET2)
    vline(cell, MET1, s * 16.0, heads["RG"]["ends"][1][1] + 0.1, Y_VG + 0.16)
    stack(cell, s * 16.0, Y_VG, MET1, MET2)
    stack(cell, s * 17.0, Y_VB, MET1, MET2)
    vline(cell, MET1, s * 17.0, heads["RB"]["ends"][1][3] - 0.1, Y_VB + 0.16)
    stack(cell, s * 19.3, Y_VB, MET1, MET2)
    vline(cell, MET1, s * 19.3, heads["RCM"]["ends"][1][1] + 0.1, Y_VB + 0.16)

    # substrate under the bank's VSS heads
    rect(cell, MET1, s * X_VSS, 0.23, s * 21.0, 0.46)
    foot = heads["RX"]["ends"][0]
    if s < 0:
        rect(cell, MET1, foot[0], 0.4, foot[2], foot[1] + 0.1)
        # VGR: the reference resistor's head to the replica's source
        x = -20.7
        stack(cell, x, 14.95, MET1, MET2)
        vline(cell, MET1, x, 14.95, heads["RX"]["ends"][1][1] + 0.1)
        hline(cell, MET2, x, strip_x(d["MR"], "VGR"), 14.95)
        stack(cell, strip_x(d["MR"], "VGR"), 14.95, MET1, MET2)
        # VG up the outside to the top bus
        stack(cell, -21.4, 22.0, MET2, MET3)
        vline(cell, MET3, -21.4, 22.0, Y_VG)
        stack(cell, -21.4, Y_VG, MET2, MET3)
        # VB from the preamp up the common-mode resistor's column
        vline(cell, MET2, -19.3, 29.425, 41.8)
        stack(cell, -19.3, 41.8, MET1, MET2)
    else:
        rect(cell, MET1, foot[0], 0.4, foot[2], foot[1] + 0.1)
        # RS: the beta-multiplier's resistor
        vline(cell, MET2, 20.7, 10.5, 11.8)
        stack(cell, 20.7, 11.8, MET1, MET2)


# BALANCE
# Dead-end stubs on the lighter node of three slow pairs, sized on the extraction: the bias and
# enable blocks beside the preamp and the cross pair's heads are not mirror images.
TRIMS = {"PIN": 1.8, "OUTP": 2.0, "LM": 1.8}


def trims(cell):
    jog(cell, MET2, [(9.8, 19.3), (9.8, 18.35), (9.8 + TRIMS["PIN"], 18.35)])
    vline(cell, MET2, 10.3, 20.6, 20.6 + TRIMS["OUTP"])
    hline(cell, MET2, 1.0, 1.0 + TRIMS["LM"], 36.2)


# POWER, WELLS AND IMPLANTS
def power(cell, d):
    inner = X_VSS - 0.145
    for y in (0.2, 11.35, Y_DVSS):
        tap_row(cell, NMOS, -inner, inner, y, 0.35)
        rect(cell, MET1, -X_VSS, y + 0.03, X_VSS, y + 0.26)
    inner = X_VDD - 0.145
    for y in (Y_DVDD, Y_TOP):
        tap_row(cell, PMOS, -inner, inner, y, 0.35)
        rect(cell, MET1, -X_VDD, y + 0.03, X_VDD, y + 0.26)
    for s in (-1, 1):
        tap_col(cell, NMOS, s * X_VSS, 0.2, 18.4, [(0.2, 0.49), (11.35, 11.64)])
        tap_col(cell, NMOS, s * X_VSS, 39.9, 49.5, [(Y_DVSS, Y_DVSS + 0.29)])
        tap_col(cell, PMOS, s * X_VDD, 19.5, 38.8)
        tap_col(cell, PMOS, s * X_VDD, 50.4, Y_TOP + 0.29, [(Y_DVDD, Y_DVDD + 0.29), (Y_TOP, Y_TOP + 0.29)])
        vline(cell, MET3, s * X_VSS, -0.6, Y_KTAP + 0.5)
        stack(cell, s * X_VSS, Y_KTAP + 0.145, MET1, MET3)
        vline(cell, MET3, s * X_VDD, -0.6, 61.6)
        for y in (0.345, 11.5, 14.0, 42.75, 44.25, Y_DVSS + 0.145, 48.0):
            stack(cell, s * X_VSS, y, MET1 if y not in (42.75, 44.25) else MET2, MET3)
        for y in (22.5, 27.5, 30.0, 34.6, 37.5, 53.0, Y_DVDD + 0.145, Y_TOP + 0.145):
            stack(cell, s * X_VDD, y, MET1 if y not in (22.5, 27.5, 34.6) else MET2, MET3)
    stack(cell, -X_VDD, 32.6, MET2, MET3)
    # the right replica's VSS and the right input dummy share one line
    strap(cell, d["MN_dummy"][1], "VSS", 16.75, x1=X_VSS)
    stack(cell, strips_of(d["MRMn"], "VSS")[1]["x"], 16.75, MET1, MET2)
    stack(cell, X_VSS, 16.75, MET2, MET3)
    tap_row(cell, NMOS, -2.0, 2.0, Y_KTAP)
    rect(cell, MET1, -X_VSS, Y_KTAP + 0.03, X_VSS, Y_KTAP + 0.26)
    for y0, y1 in WELLS:
        rect(cell, NWELL, -9.15, y0, 9.15, y1)


def fills(cell, d):
    groups = {
        NSDM: [[d["MCGP"], d["MCGN"], d["MB1"], d["MB2"], d["MSU2"]],
               [d["MNT"], d["MN"], *d["MN_dummy"]],
               [d["MSU3"], d["MSU4"], d["MR"], d["MBE2"]],
               [d["MEBn"], d["MEIn"], d["MRMn"]],
               [*d["MFn"]], [*d["MXn"], d["MXE"]]],
        PSDM: [[d["MP"], *d["MP_dummy"], d["MPT"], *d["MPE"]],
               [d["MB35"], d["MB4"], d["MBE1"]],
               [d["MEBp"], d["MEIp"], d["MRME"], d["MRMp"]],
               [*d["MXp"], d["MXEP"]], [*d["MFp"]], [d["MSU1"]]],
        LVTN: [],
    }
    for line in "AB":
        groups[NSDM].append([d[line + k] for k in ("1n", "2nb", "2na", "3n")])
        groups[PSDM].append([d[line + k] for k in ("1p", "2pb", "2pa", "3p")])
        groups[PSDM].append([d[line + "3q"]])
    for layer, sets in groups.items():
        for devices in sets:
            cover(cell, layer, devices)
    cover(cell, PSDM, [d["MXEP_dummy"]])
    cover(cell, NSDM, [*d["MKn"]])
    cover(cell, PSDM, [*d["MKp"]])
    diffs = [dev["diff"] for dev in d["MKp"]]
    rect(cell, LVTN, diffs[0][0] - 0.18, diffs[0][1] - 0.18, diffs[1][2] + 0.18,
         max(dev["box"][3] for dev in d["MKp"]))
    cover(cell, LVTN, [d["MP"], *d["MP_dummy"]], 0.18)
    rect(cell, LVTN, -1.605, 23.5, 1.605, 25.5)
    boxes = [dev["box"] for dev in d["MFp"]]
    rect(cell, LVTN, boxes[0][0] - 0.06, min(b[1] for b in boxes), boxes[1][2] + 0.06, max(b[3] for b in boxes))


# PORTS
def ports(cell):
    for name, x, y1 in (("CP", -5.53, 4.4), ("CN", 5.53, 2.6), ("EN", 4.8, 5.3)):
        vline(cell, MET3, x, -0.6, y1)
        pin(cell, MET3, name, x - 0.2, -0.6, x + 0.2, 0.2)
    jog(cell, MET3, [(4.8, 5.3), (X_EN, 5.3)])
    stack(cell, -5.53, 4.4, MET2, MET4)
    vline(cell, MET2, -5.53, 3.5, 4.4)
    hline(cell, MET4, -5.53, CAP_X, 4.4)
    stack(cell, 5.53, 2.6, MET2, MET4)
    vline(cell, MET2, 5.53, 2.6, 3.5)
    hline(cell, MET4, -CAP_X, 5.53, 2.6)
    stack(cell, X_EN, 5.3, MET3, MET4)
    # VM: from the bus at the bottom up to the replica
    hline(cell, MET2, -18.0, 18.0, 1.5)
    stack(cell, X_VM, 1.5, MET2, MET3)
    vline(cell, MET3, X_VM, 1.5, 5.3)
    stack(cell, X_VM, 5.3, MET3, MET4)
    # bias buses across the top
    hline(cell, MET2, -21.4, 16.0, Y_VG)
    hline(cell, MET2, -19.3, 19.3, Y_VB)
    pin(cell, MET3, "VSS", -X_VSS - 0.2, -0.6, -X_VSS + 0.2, 0.2)
    pin(cell, MET3, "VDD", X_VDD - 0.2, 60.8, X_VDD + 0.2, 61.6)
    pin(cell, MET3, "LOB", -5.825, 60.8, -5.425, 61.6)
    pin(cell, MET3, "LO", 5.425, 60.8, 5.825, 61.6)


def draw(lib):
    RISERS.clear()
    cell = lib.new_cell("comp")
    d = place(cell)
    wire_stage1(cell, d)
    wire_preamp(cell, d)
    wire_bias(cell, d)
    wire_latch(cell, d)
    wire_drivers(cell, d)
    wire_crossing(cell, d)
    power(cell, d)
    fills(cell, d)
    for side in (-1, 1):
        wire_tower(cell, d, side, tower(cell, side))
    trims(cell)
    ports(cell)
    lines(cell)
    return cell
