from tech import POLY, LICON, LI, MCON, MET1, NPC, PSDM, RPM, POLYRES, rect, cut_array, snap

# RES_HIGH_PO RULES (um), as the kit's own generator draws them
SLOT = (0.19, 2.0)     # licon on a resistor head: one 0.19 x 2.0 um slot (licon.1b)
SLOT_ENC = 0.08        # poly beyond the slot's end
SLOT_PITCH = 0.71      # slots across a wide head
HEAD = snap(SLOT[1] + SLOT_ENC)
PSDM_ENC = 0.11
NPC_ENC = 0.095
RPM_ENC = 0.2
RPM_MIN = 1.27
SPACE = 0.48           # body or head to other poly and to diffusion (poly.9)


def slots(w):
    """Number of head slots across a body of width w."""
    return max(1, int((w - 0.35) / SLOT_PITCH) + 1)


def body(cell, w, l, x, y):
    """Poly of a vertical res_high_po centred on x, body from y to y + l, with a contacted head at
    each end. Returns the poly outline and the M1 of the bottom and the top head."""
    h = snap(w / 2)
    y0, y1 = snap(y), snap(y + l)
    poly = (x - h, y0 - HEAD, x + h, y1 + HEAD)
    rect(cell, POLY, *poly)
    rect(cell, POLYRES, x - h, y0, x + h, y1)
    n = slots(w)
    ends = []
    for edge, sign in ((y0, -1), (y1, 1)):
        far = edge + sign * SLOT[1]
        for k in range(n):
            cx = x + (k - (n - 1) / 2) * SLOT_PITCH
            rect(cell, LICON, cx - SLOT[0] / 2, edge, cx + SLOT[0] / 2, far)
        rect(cell, LI, x - h, edge - sign * 0.08, x + h, far + sign * SLOT_ENC)
        inner = min(h - 0.04, (n - 1) * SLOT_PITCH / 2 + 0.085)
        lo, hi = sorted((edge, far))
        cut_array(cell, MCON, x - inner, lo, x + inner, hi)
        m1 = (x - inner - 0.04, lo - 0.055, x + inner + 0.04, hi + 0.05)
        rect(cell, MET1, *m1)
        ends.append(tuple(snap(v) for v in m1))
    return {"poly": tuple(snap(v) for v in poly), "ends": ends}


def implants(cell, x0, y0, x1, y1):
    """p+ implant, nitride cut and resistor marker over the poly outline (x0, y0)-(x1, y1) of one
    resistor or of a bank. Returns the marker's outline."""
    rect(cell, PSDM, x0 - PSDM_ENC, y0 - PSDM_ENC, x1 + PSDM_ENC, y1 + PSDM_ENC)
    rect(cell, NPC, x0 - NPC_ENC, y0 - NPC_ENC, x1 + NPC_ENC, y1 + NPC_ENC)
    grow = max(RPM_ENC, (RPM_MIN - (x1 - x0)) / 2)
    box = tuple(snap(v) for v in (x0 - grow, y0 - RPM_ENC, x1 + grow, y1 + RPM_ENC))
    rect(cell, RPM, *box)
    return box


def resistor(cell, w, l, x, y):
    """One sky130_fd_pr__res_high_po of width w and body length l, vertical, centred on x with its
    body from y to y + l. Returns ends (M1 boxes of the bottom and the top head), poly and box (the
    marker's outline; other poly and diffusion keep SPACE from the poly)."""
    out = body(cell, w, l, x, y)
    out["box"] = implants(cell, *out["poly"])
    return out


def bank(cell, parts):
    """Resistors side by side or end to end with one implant and marker over all: parts is a list
    of (x, y, w, l), body from y. Returns each one's body() and the marker's outline."""
    drawn = [body(cell, w, l, x, y) for x, y, w, l in parts]
    outline = (min(d["poly"][0] for d in drawn), min(d["poly"][1] for d in drawn),
               max(d["poly"][2] for d in drawn), max(d["poly"][3] for d in drawn))
    return drawn, implants(cell, *outline)
