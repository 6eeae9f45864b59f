from tech import (DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, NWELL, NSDM, PSDM, NPC, LVTN,
                  HVTP, CUTS, rect, cut_array, cut_box, snap)

# DEVICES
KINDS = {
    "nfet_01v8": {"implant": NSDM, "tap_implant": PSDM, "well": None, "vt": None},
    "nfet_01v8_lvt": {"implant": NSDM, "tap_implant": PSDM, "well": None, "vt": LVTN},
    "pfet_01v8": {"implant": PSDM, "tap_implant": NSDM, "well": NWELL, "vt": None},
    "pfet_01v8_lvt": {"implant": PSDM, "tap_implant": NSDM, "well": NWELL, "vt": LVTN},
    "pfet_01v8_hvt": {"implant": PSDM, "tap_implant": NSDM, "well": NWELL, "vt": HVTP},
}

# RULES (um)
SD = 0.29              # source/drain strip: licon 0.17 with 0.06 to the gate and to the edge
CUT_END = 0.06         # diffusion beyond the last licon along a strip
POLY_END = 0.13        # gate end past the diffusion where it has no contact
POLY_SPACE = 0.21
PAD = 0.27             # poly head: licon with 0.05 at the sides
PAD_HEIGHT = 0.33      # and 0.08 at the ends
BAR_NEAR = 0.16        # poly bar beyond the diffusion when every gate meets it (licon 0.235 from pdiff)
BAR_FAR = POLY_END + POLY_SPACE + 0.02   # when some gates stop short of it
PAD_NEAR = 0.20        # head pad above the diffusion: keeps its li 0.17 from the strips' li
NPC_ENC = 0.10
IMPLANT_ENC = 0.125
WELL_ENC = 0.18
WELL_MIN = 0.84
VT_ENC = 0.18
TAP_WIDTH = 0.29
TAP_CUT_END = 0.12     # tap beyond the last licon along a tap strip
TAP_SPACE = 0.30       # ring to any diffusion, poly or metal of the devices
M1_WIDTH = 0.26        # strip metal, wide enough for via1 with 0.055 at its sides
M2_WIDTH = 0.28        # and for via2 with 0.04


def strip_pitch(l):
    return snap(l + SD)


def _heads_per_gate(heads, nf):
    if isinstance(heads, str):
        return [heads] * nf
    if len(heads) != nf:
        raise ValueError("one head side per gate")
    return list(heads)


def _strip_metal(cell, x0, x1, y0, y1, top):
    """li, M1 and optionally M2 over one contacted strip; returns the top metal's box."""
    cx = (x0 + x1) / 2
    lx0, ly0, lx1, ly1 = cut_box(LICON, x0, y0 + CUT_END, x1, y1 - CUT_END)
    cut_array(cell, LICON, lx0, ly0, lx1, ly1)
    rect(cell, LI, lx0, ly0 - 0.08, lx1, ly1 + 0.08)
    mx0, my0, mx1, my1 = cut_box(MCON, lx0, ly0, lx1, ly1)
    cut_array(cell, MCON, mx0, my0, mx1, my1)
    box = (cx - M1_WIDTH / 2, min(y0, my0 - 0.06), cx + M1_WIDTH / 2, max(y1, my1 + 0.06))
    rect(cell, MET1, *box)
    if top == MET2:
        enc = CUTS[VIA1][2]
        cut_array(cell, VIA1, box[0] + 0.055, box[1] + enc, box[2] - 0.055, box[3] - enc)
        box = (cx - M2_WIDTH / 2, box[1], cx + M2_WIDTH / 2, box[3])
        rect(cell, MET2, *box)
    return tuple(snap(v) for v in box)


def _bar(cell, side, net, x0, x1, edge, gap):
    """A poly bar joining the gates over x0..x1 beyond the diffusion edge, contacted along its length."""
    s = 1 if side == "top" else -1
    width = max(x1 - x0, PAD)
    cx = (x0 + x1) / 2
    bx0, bx1 = cx - width / 2, cx + width / 2
    p0, p1 = edge + s * gap, edge + s * (gap + PAD_HEIGHT)
    rect(cell, POLY, bx0, p0, bx1, p1)
    c0, c1 = sorted((p0 + s * 0.08, p1 - s * 0.08))
    lx0, ly0, lx1, ly1 = cut_box(LICON, bx0 + 0.05, c0, bx1 - 0.05, c1)
    cut_array(cell, LICON, lx0, ly0, lx1, ly1)
    rect(cell, NPC, lx0 - NPC_ENC, ly0 - NPC_ENC, lx1 + NPC_ENC, ly1 + NPC_ENC)
    rect(cell, LI, lx0 - 0.08, ly0, lx1 + 0.08, ly1)
    mx0, my0, mx1, my1 = cut_box(MCON, lx0 - 0.08, ly0, lx1 + 0.08, ly1)
    cut_array(cell, MCON, mx0, my0, mx1, my1)
    box = tuple(snap(v) for v in (min(mx0 - 0.06, lx0 - 0.08), my0 - 0.06,
                                  max(mx1 + 0.06, lx1 + 0.08), my1 + 0.06))
    rect(cell, MET1, *box)
    return {"net": net, "side": side, "kind": "bar", "m1": box, "poly": (bx0, min(p0, p1), bx1, max(p0, p1))}


def _pad(cell, side, net, xc, l, edge, gap):
    """One gate's own head: poly pad, licon, li and an M1 pad reaching away from the diffusion."""
    s = 1 if side == "top" else -1
    width = max(l, PAD)
    p0, p1 = edge + s * gap, edge + s * (gap + PAD_HEIGHT)
    rect(cell, POLY, xc - width / 2, p0, xc + width / 2, p1)
    c0, c1 = sorted((p0 + s * 0.08, p1 - s * 0.08))
    lx0, ly0, lx1, ly1 = cut_box(LICON, xc - width / 2 + 0.05, c0, xc + width / 2 - 0.05, c1)
    cut_array(cell, LICON, lx0, ly0, lx1, ly1)
    rect(cell, LI, lx0, ly0 - 0.08, lx1, ly1 + 0.08)
    cut_array(cell, MCON, lx0, ly0, lx1, ly1)
    # M1 grows away from the strips to reach its minimum area
    near, far = (ly0 - 0.06, ly1 + 0.14) if s > 0 else (ly1 + 0.06, ly0 - 0.14)
    box = tuple(snap(v) for v in (lx0 - 0.03, min(near, far), lx1 + 0.03, max(near, far)))
    rect(cell, MET1, *box)
    return {"net": net, "side": side, "kind": "pad", "m1": box, "cut": (lx0, ly0, lx1, ly1),
            "poly": (xc - width / 2, min(p0, p1), xc + width / 2, max(p0, p1))}


def mos(cell, kind, w, l, nf=1, x=0.0, y=0.0, gates=None, strips=None, heads="top", tap=None,
        top=MET1, bar_gap=None):
    """Draw nf fingers of width w/nf and length l as one diffusion row, lower left corner of the
    diffusion at (x, y), gates running vertically.

    gates: nf gate nets (default all "G"); strips: nf + 1 strip nets (default S, D, S, ...), so
    several devices can share one row. heads: "top", "bottom", "both" or one of these per gate.
    Gates contacted on a side that all carry one net are joined by a contacted poly bar; otherwise
    each gets its own pad, staggered in two levels where the pitch is too tight. tap: None, "ring"
    or a list of sides ("left", "right", "top", "bottom") for a substrate or well tie. top: MET1 or
    MET2, the highest metal stacked on every strip. bar_gap: distance of the poly bars from the
    diffusion (default: the least the row allows), to line bars of neighbouring rows up.

    Returns a dict: strips (net, box of the top metal), gates (net, poly box), heads (net, side,
    kind, m1 box), diff, box (everything drawn) and taps (M1 boxes of the tie)."""
    spec = KINDS[kind]
    gates = list(gates) if gates else ["G"] * nf
    strips = list(strips) if strips else [("S", "D")[i % 2] for i in range(nf + 1)]
    if len(gates) != nf or len(strips) != nf + 1:
        raise ValueError("gates needs nf nets and strips nf + 1")
    sides = _heads_per_gate(heads, nf)
    wf = snap(w / nf)
    l = snap(l)
    pitch = strip_pitch(l)
    x0, y0 = snap(x), snap(y)
    x1, y1 = snap(x0 + nf * pitch + SD), snap(y0 + wf)
    out = {"strips": [], "gates": [], "heads": [], "diff": (x0, y0, x1, y1), "taps": []}

    # DIFFUSION AND STRIPS
    rect(cell, DIFF, x0, y0, x1, y1)
    for i, net in enumerate(strips):
        sx = x0 + i * pitch
        box = _strip_metal(cell, sx, sx + SD, y0, y1, top)
        out["strips"].append({"net": net, "box": box, "x": snap(sx + SD / 2)})

    # GATES AND HEADS
    gate_x = [snap(x0 + SD + i * pitch) for i in range(nf)]
    reach = {"top": [], "bottom": []}
    for i, side in enumerate(sides):
        for s in ("top", "bottom"):
            if side in (s, "both"):
                reach[s].append(i)
    bx = [x0, x1]
    by = [y0, y1]
    ends = {}
    for s, edge in (("top", y1), ("bottom", y0)):
        sign = 1 if s == "top" else -1
        idx = reach[s]
        nets = {gates[i] for i in idx}
        ends[s] = edge + sign * POLY_END
        if not idx:
            continue
        if len(nets) == 1:
            gap = max(bar_gap or 0, BAR_NEAR if len(idx) == nf else BAR_FAR)
            a, b = gate_x[idx[0]], gate_x[idx[-1]] + l
            head = _bar(cell, s, gates[idx[0]], a, b, edge, gap)
            out["heads"].append(head)
            for i in idx:
                ends.setdefault((s, i), edge + sign * (gap + 0.08))
        else:
            # pads of neighbouring gates clash below L = 0.19: every second one moves out a level
            level = {}
            for i in idx:
                level[i] = 1 if l < 0.19 and level.get(i - 1) == 0 else 0
                gap = PAD_NEAR + level[i] * (PAD_HEIGHT + POLY_SPACE)
                head = _pad(cell, s, gates[i], gate_x[i] + l / 2, l, edge, gap)
                out["heads"].append(head)
                ends[(s, i)] = edge + sign * (gap + 0.08)
            # one nitride cut over all pads of the side, as separate ones would sit too close
            cuts = [h["cut"] for h in out["heads"] if h["side"] == s]
            rect(cell, NPC, min(c[0] for c in cuts) - NPC_ENC, min(c[1] for c in cuts) - NPC_ENC,
                 max(c[2] for c in cuts) + NPC_ENC, max(c[3] for c in cuts) + NPC_ENC)
        for h in out["heads"]:
            if h["side"] == s:
                bx += [h["poly"][0], h["poly"][2], h["m1"][0], h["m1"][2]]
                by += [h["poly"][1], h["poly"][3], h["m1"][1], h["m1"][3]]
    for i, gx in enumerate(gate_x):
        top_end = ends.get(("top", i), ends["top"])
        bottom_end = ends.get(("bottom", i), ends["bottom"])
        rect(cell, POLY, gx, bottom_end, gx + l, top_end)
        out["gates"].append({"net": gates[i], "box": (gx, snap(bottom_end), snap(gx + l), snap(top_end))})
        by += [bottom_end, top_end]

    # IMPLANTS, THRESHOLD AND WELL
    rect(cell, spec["implant"], x0 - IMPLANT_ENC, y0 - IMPLANT_ENC, x1 + IMPLANT_ENC, y1 + IMPLANT_ENC)
    if spec["vt"]:
        rect(cell, spec["vt"], x0 - VT_ENC, min(min(by), y0 - VT_ENC), x1 + VT_ENC, max(max(by), y1 + VT_ENC))
    box = (min(bx) - IMPLANT_ENC, min(by), max(bx) + IMPLANT_ENC, max(by))
    if tap:
        out["taps"] = tap_ring(cell, kind, *box, sides=tap)
        box = _grow(box, TAP_SPACE + TAP_WIDTH + IMPLANT_ENC)
    elif spec["well"]:
        # the cell must tie this well itself
        grow = max(WELL_ENC, (WELL_MIN - wf) / 2)
        rect(cell, spec["well"], x0 - WELL_ENC, y0 - grow, x1 + WELL_ENC, y1 + grow)
    out["box"] = tuple(snap(v) for v in box)
    return out


def _grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def tap_ring(cell, kind, x0, y0, x1, y1, sides="ring"):
    """Body tie around the box (x0, y0)-(x1, y1), TAP_SPACE away from it: a substrate tap for nMOS,
    an n-well tap for pMOS with the well over the box and the tie. Returns the M1 boxes."""
    spec = KINDS[kind]
    if sides == "ring":
        sides = ("bottom", "top", "left", "right")
    ox0, oy0, ox1, oy1 = _grow((x0, y0, x1, y1), TAP_SPACE + TAP_WIDTH)
    ix0, iy0, ix1, iy1 = _grow((x0, y0, x1, y1), TAP_SPACE)
    horizontal = {"bottom": (ox0, oy0, ox1, iy0), "top": (ox0, iy1, ox1, oy1)}
    vertical = {"left": (ox0, oy0, ix0, oy1), "right": (ix1, oy0, ox1, oy1)}
    m1 = []
    for s in sides:
        px0, py0, px1, py1 = horizontal.get(s) or vertical[s]
        rect(cell, TAP, px0, py0, px1, py1)
        rect(cell, spec["tap_implant"], px0 - IMPLANT_ENC, py0 - IMPLANT_ENC, px1 + IMPLANT_ENC,
             py1 + IMPLANT_ENC)
        if s in horizontal:
            lx0, ly0, lx1, ly1 = cut_box(LICON, px0 + TAP_CUT_END, py0 + 0.06, px1 - TAP_CUT_END, py1 - 0.06)
            li = (lx0 - 0.08, ly0, lx1 + 0.08, ly1)
            box = (px0, py0 + 0.03, px1, py1 - 0.03)
        else:
            # clear of the corner cuts of a top or bottom side
            lx0, ly0, lx1, ly1 = cut_box(LICON, px0 + 0.06, iy0 + 0.14, px1 - 0.06, iy1 - 0.14)
            li = (lx0, oy0 + 0.06, lx1, oy1 - 0.06)
            box = (px0 + 0.03, py0, px1 - 0.03, py1)
        cut_array(cell, LICON, lx0, ly0, lx1, ly1)
        rect(cell, LI, *li)
        cut_array(cell, MCON, *cut_box(MCON, lx0, ly0, lx1, ly1))
        rect(cell, MET1, *box)
        m1.append(tuple(snap(v) for v in box))
    if spec["well"]:
        rect(cell, spec["well"], ox0 - WELL_ENC, oy0 - WELL_ENC, ox1 + WELL_ENC, oy1 + WELL_ENC)
    return m1
