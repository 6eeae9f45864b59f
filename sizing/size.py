"""First-cut sizes from the sizing tables: `python3 sizing/size.py [BLOCK ...] [--tables DIR]`.

Reads the tables that `make tables` builds (build/tables) and prints, for each block, the first-cut
size of its key devices and the size the cell carries, with the target each comes from. The
cells' comments cite these lines. Blocks: osc, tank, mixsw, caps, opamp, taildac, bias, comp.
A missing table stops the script (exit 1).
"""
import csv
import math
import os
import sys

TABLES = "build/tables"
MIM_CA = 2e-15      # F/um2, cap_mim_m3_1 area term at nominal (the kit's sw_cap_mim_ca)
MIM_DW = 0.15       # um added to w and l by the model (sw_cap_mim_dw at nominal)
PELGROM = {         # the kit's sw_mm_vth0_*: sigma(Vt) of one device = A / sqrt(W L), V um
    "pfet_01v8_lvt": 10.89e-3, "pfet_01v8": 5.856e-3, "nfet_01v8": 3.356e-3,
    "pfet_g5v0d10v5": 12.0e-3,
}
RS_HIGH_PO = 325.0  # ohm/sq, res_high_po body at nominal
RHEAD = 345.8       # ohm um, res_high_po head


def table(name):
    path = os.path.join(TABLES, name)
    if not os.path.isfile(path):
        raise SystemExit(f"size: no table {path}: run make tables")
    with open(path) as fh:
        return list(csv.DictReader(fh))


def curve(dev, corner, l_um):
    rows = [r for r in table(f"gmid_{dev}_{corner}.csv") if abs(float(r["l_um"]) - l_um) < 1e-9]
    if not rows:
        raise SystemExit(f"size: no L = {l_um} um in the {dev} {corner} table")
    return [{k: float(v) for k, v in r.items()} for r in rows]


def at_vgs(dev, corner, l_um, vgs):
    """Interpolated row at |Vgs|."""
    rows = curve(dev, corner, l_um)
    for a, b in zip(rows[:-1], rows[1:]):
        if a["vgs"] <= vgs <= b["vgs"]:
            f = (vgs - a["vgs"]) / (b["vgs"] - a["vgs"])
            return {k: a[k] + f * (b[k] - a[k]) for k in a}
    raise SystemExit(f"size: Vgs {vgs} outside the {dev} table")


def at_gmid(dev, corner, l_um, gmid):
    """Row where gm/ID falls through the target (strong-inversion side of the curve)."""
    rows = [r for r in curve(dev, corner, l_um) if r["id_per_w"] > 1e-9]
    for a, b in zip(rows[:-1], rows[1:]):
        if a["gm_id"] >= gmid >= b["gm_id"]:
            f = (a["gm_id"] - gmid) / (a["gm_id"] - b["gm_id"])
            return {k: a[k] + f * (b[k] - a[k]) for k in a}
    raise SystemExit(f"size: gm/ID {gmid} not reached by {dev} L={l_um} at {corner}")


def line(what, first_cut, cell, why):
    print(f"  {what:<34} first cut {first_cut:<16} cell {cell:<16} {why}")


def mim_side(c):
    return math.sqrt(c / MIM_CA) - MIM_DW


def res_len(r, w):
    """res_high_po length for resistance r at width w: head + body (nominal corner)."""
    head = RHEAD / (w + 0.1558)
    return (r - head) / RS_HIGH_PO * w - 0.247


def osc():
    print("osc: thick-oxide cross-coupled pair")
    i_half = 0.5 * 520e-6
    vsg = 1.22   # design review R7 budget 1.30 V at ss, -40 C, less 80 mV
    r = at_vgs("pfet_g5v0d10v5", "ss_cold", 0.5, vsg)
    w = i_half / r["id_per_w"]
    w8 = 8 * math.ceil(w / 8)
    line("pair W (L 0.5)", f"{w:.0f} -> {w8} um", "200 um",
         f"{i_half * 1e6:.0f} uA a side at code 0 with Vsg <= {vsg} V at ss, -40 C")
    rt = at_vgs("pfet_g5v0d10v5", "tt", 0.5, 1.0)
    line("  gm/ID at tt, Vsg 1.0 V", f"{rt['gm_id']:.1f} /V", "", "near weak inversion")


def tank():
    print("tank and shunt")
    c = 4e-12
    line("tank half, square MIM side", f"{mim_side(c):.2f} um", "44.57 um", "4 pF each, two anti-parallel")
    f, q, lc = 126e6, 20, 100e-9
    r_coils = 2 * q * 2 * math.pi * f * lc
    r_target = 2.1e3
    r_sh = 1 / (1 / r_target - 1 / r_coils)
    line("coils' R_p,diff", f"{r_coils:.0f} ohm", "", "2 Q w L, Q = 20")
    line("shunt for R_p,diff 2.1 k", f"{r_sh:.0f} ohm", "6.3 kohm",
         "node amplitude I R_p / pi ~0.9 V at code 8 (design review R3)")
    line("  res_high_po length at w = 2", f"{res_len(r_sh, 2):.1f} um", "37 um", "nominal sheet and head")


def mixsw():
    print("mixsw: nMOS switches")
    ron_w = float(table("switch_ss_cold.csv")[0]["ron_ohm_um"])
    target = 36.0
    w = ron_w / target
    line("switch W (L 0.15)", f"{w:.0f} -> {8 * round(w / 8)} um", "64 um",
         f"R_on {target:.0f} ohm at ss, -40 C, 1.7 V (R_on W = {ron_w:.0f} ohm um), "
         "leaving room for R_X in R_on + R_X <= 50 ohm")
    ron_tt = float(table("switch_tt.csv")[0]["ron_ohm_um"])
    line("  R_on at tt", f"{ron_tt / 64:.0f} ohm", "", "W = 64 um")


def caps():
    print("caps: MIM units")
    line("unit side for 25 fF", f"{mim_side(25e-15):.3f} um", "3.386 um", "Cin, Csoc 20 units; Cref 1 + 3; Ccomp 8")
    # Csoc/Cin matching: 20 units each, the kit's MIM mismatch 0.47 %/sqrt(um2) on (w+dw)^2
    a = (mim_side(25e-15) + MIM_DW) ** 2
    sig_unit = 0.47e-2 / math.sqrt(a)
    line("Csoc/Cin ratio sigma", f"{100 * sig_unit * math.sqrt(2 / 20):.3f} %", "",
         "20 independent units each side (design review R12)")


def opamp():
    print("opamp: input pair")
    sigma = 0.102e-3
    a_vt = PELGROM["pfet_01v8_lvt"]
    area = 2 * (a_vt / sigma) ** 2
    line("pair area a side", f"{area:.0f} um2", "22680 um2", "sigma(dVt) 0.102 mV (offset sigma <= 0.15 mV, R19)")
    l = 3.6
    w = area / l
    line("  W at L = 3.6", f"{w:.0f} um", "7 x 900 um", "the kit's bins end at W = 1010 um")
    i = 70e-6
    j = i / 6300.0
    rows = curve("pfet_01v8_lvt", "tt", l)
    best = min(rows, key=lambda x: abs(x["id_per_w"] - j))
    line("  gm/ID at 70 uA a side", f"{best['gm_id']:.1f} /V", "18.6 /V", "weak/moderate inversion, low noise")


def taildac():
    print("taildac: unit current source")
    i = 109.3e-6
    r = at_gmid("pfet_01v8", "tt", 1.0, 10.0)
    w = i / r["id_per_w"]
    line("unit source W (L 1)", f"{w:.0f} um", "110 um",
         f"gm/ID 10 (Vdsat ~0.17 V), {i * 1e6:.1f} uA at |Vds| 0.9 V; the cell runs at Vsd ~0.27 V")
    rc = at_gmid("pfet_01v8", "tt", 0.18, 12.0)
    line("unit cascode W (L 0.18)", f"{i / rc['id_per_w']:.0f} um", "35 um", "gm/ID 12 (Vdsat ~0.14 V)")
    a_vt = PELGROM["pfet_01v8"]
    line("  unit sigma(I)/I", f"{100 * 10 * a_vt / math.sqrt(110):.2f} %", "",
         "gm/ID x sigma(Vt) of one 110 um2 unit")


def bias():
    print("bias: nMOS mirrors")
    i = 10e-6
    r = at_gmid("nfet_01v8", "tt", 6.0, 9.0)
    line("mirror unit W (L 6)", f"{i / r['id_per_w']:.1f} um", "12 um", "gm/ID 9: matching and 0.19 V Vdsat")


def comp():
    print("comp: inverter delay budget")
    for corner in ("tt", "ss_cold", "ff_hot"):
        d = {int(r["fanout"]): float(r["tpd_ps"]) for r in table(f"inverter_{corner}.csv")}
        line(f"FO4 delay at {corner}", f"{d[4]:.0f} ps", "",
             "phase budget: 0.6 ns of delay at ss is ~26 deg at 126 MHz")


BLOCKS = {"osc": osc, "tank": tank, "mixsw": mixsw, "caps": caps, "opamp": opamp,
          "taildac": taildac, "bias": bias, "comp": comp}


def main(argv):
    global TABLES
    args = list(argv[1:])
    if "--tables" in args:
        k = args.index("--tables")
        TABLES = args[k + 1]
        del args[k:k + 2]
    names = args or list(BLOCKS)
    for n in names:
        if n not in BLOCKS:
            raise SystemExit(f"size: unknown block {n}; blocks: {', '.join(BLOCKS)}")
        BLOCKS[n]()


if __name__ == "__main__":
    main(sys.argv)
