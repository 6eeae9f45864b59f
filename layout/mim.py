from tech import CAPM, MET3, MET4, VIA2, VIA3, CUTS, rect, cut_array, cut_box, snap

# CAPM RULES (um)
CAPM_WIDTH = 1.0       # capm.1
CAPM_SPACE = 0.84      # capm.2a
PLATE_SPACE = 1.2      # capm.2b, between bottom plates of different nets
CAPM_IN_MET3 = 0.14    # capm.3
VIA3_IN_CAPM = 0.14    # capm.4, and capm.5 for a via3 beside the plate
OTHER_MET3 = 1.34      # Magic's capm.11: a capm to met3 that does not hold it
# Magic grows a via2 cut by 0.04 before it checks capm.8 (0.1), so the cut itself keeps 0.14.
VIA2_TO_CAPM = 0.14
RIM_FOR_VIA2 = 0.42    # bottom-plate rim that takes a via2 row beside the capm


def spacing(rim, other_rim):
    """Least capm-to-capm gap between units of two nets whose plates have these rims."""
    return max(CAPM_SPACE, rim + other_rim + PLATE_SPACE, max(rim, other_rim) + OTHER_MET3)


def unit(cell, x, y, w, rim=CAPM_IN_MET3, band=None):
    """One sky130_fd_pr__cap_mim_m3_1 of w = l centred on (x, y): capm, its met3 bottom plate grown
    by rim, and a via3 field to met4 on the top plate. band limits the field to a vertical band of
    that width (the met4 strip of a column); by default it fills the capm. Returns the boxes of
    capm, plate and the met4 over the field."""
    h = snap(w / 2)
    if 2 * h < CAPM_WIDTH:
        raise ValueError("capm narrower than capm.1")
    capm = (x - h, y - h, x + h, y + h)
    plate = (x - h - rim, y - h - rim, x + h + rim, y + h + rim)
    rect(cell, CAPM, *capm)
    rect(cell, MET3, *plate)

    # TOP PLATE CONTACT
    reach = h - VIA3_IN_CAPM
    half = min(reach, band / 2 - CUTS[VIA3][3]) if band else reach
    box = cut_box(VIA3, x - half, y - reach, x + half, y + reach)
    cut_array(cell, VIA3, *box)
    enclosure = CUTS[VIA3][3]
    m4 = (box[0] - enclosure, box[1] - enclosure, box[2] + enclosure, box[3] + enclosure)
    if band:
        m4 = (x - band / 2, m4[1], x + band / 2, m4[3])
    rect(cell, MET4, *m4)
    return {"capm": capm, "plate": tuple(snap(v) for v in plate), "m4": tuple(snap(v) for v in m4)}


def plate_via(cell, x0, y0, x1, y1):
    """via3 from met4 down onto a bottom plate beside its capm (dummies tie their top plate this
    way); the box is the cut region and must stay VIA3_IN_CAPM from every capm."""
    box = cut_box(VIA3, x0, y0, x1, y1)
    cut_array(cell, VIA3, *box)
    m3, m4 = CUTS[VIA3][2], CUTS[VIA3][3]
    rect(cell, MET4, box[0] - m4, box[1] - m4, box[2] + m4, box[3] + m4)
    return box, (box[0] - m3, box[1] - m3, box[2] + m3, box[3] + m3)


def under_via(cell, x0, y0, x1, y1):
    """via2 from a bottom plate down to met2 in the box (cut region). Returns the cuts' outline
    and the met2 box that encloses them."""
    box = cut_box(VIA2, x0, y0, x1, y1)
    cut_array(cell, VIA2, *box)
    below = CUTS[VIA2][2]
    m2 = (box[0] - below, box[1] - below, box[2] + below, box[3] + below)
    return box, m2
