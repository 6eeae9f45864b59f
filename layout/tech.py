import gdstk

# LAYERS (sky130 GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
HVI = (75, 20)
RPM = (86, 20)
POLYRES = (66, 13)

# label layers by metal
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# CUTS: size, spacing, enclosure by the layer below and by the layer above
CUTS = {
    LICON: (0.17, 0.17, 0.06, 0.08),
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.065),
    VIA3: (0.20, 0.20, 0.09, 0.065),
}
STACK = [LI, MET1, MET2, MET3, MET4]
CUT_ABOVE = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3}
MIN_WIDTH = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cut_box(cut, x0, y0, x1, y1):
    """The outline of the centred array that cut_array draws in the same box."""
    size, space = CUTS[cut][0], CUTS[cut][1]
    nx = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
    wx = nx * size + (nx - 1) * space
    wy = ny * size + (ny - 1) * space
    cx, cy = snap((x0 + x1 - wx) / 2), snap((y0 + y1 - wy) / 2)
    return cx, cy, snap(cx + wx), snap(cy + wy)


def cut_array(cell, cut, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred; the box is the cut region (enclosure excluded)."""
    size, space = CUTS[cut][0], CUTS[cut][1]
    nx = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
    cx, cy, _, _ = cut_box(cut, x0, y0, x1, y1)
    for i in range(nx):
        for j in range(ny):
            x = cx + i * (size + space)
            y = cy + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return nx * ny


def via(cell, lower, upper, x0, y0, x1, y1):
    """Cuts between two adjacent or stacked metals over the box, with each metal grown to enclose
    them; the box must leave room for at least one cut with its enclosure."""
    i0, i1 = STACK.index(lower), STACK.index(upper)
    for k in range(i0, i1):
        below, above = STACK[k], STACK[k + 1]
        cut = CUT_ABOVE[below]
        enc = max(CUTS[cut][2], CUTS[cut][3])
        cut_array(cell, cut, x0 + enc, y0 + enc, x1 - enc, y1 - enc)
        rect(cell, below, x0, y0, x1, y1)
        rect(cell, above, x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def pin(cell, layer, text, x0, y0, x1, y1):
    """A port: its metal, a pin shape over it and a label at its centre."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    label(cell, layer, text, (x0 + x1) / 2, (y0 + y1) / 2)
