"""Build the sizing tables in ngspice: `python3 sizing/tables.py [OUTDIR]` (default build/tables).

gmid_<device>_<corner>.csv  for each device type the design uses, at each sign-off corner
    (tt 27 C, ss -40 C, ff 85 C), W = 10 um, |Vds| = 0.9 V (1.2 V for the thick-oxide pMOS), body
    at the source, swept |Vgs| 0..1.8 V, for each L: columns l_um, vgs, id_per_w (A/um), gm_id
    (1/V), ft_hz (gm / 2 pi Cgg), gm_gds.
switch_<corner>.csv  on-resistance of nfet_01v8 switches (L = 0.15) with the source at the TIAs'
    0.6 V common mode, Vds = 10 mV, gate at the corner's supply: ron_ohm_um (R_on x W).
inverter_<corner>.csv  delay of an inverter (nfet 1/0.15, pfet 2/0.15) driving fanout 1, 2, 4, 8
    copies of itself, driven by one; columns fanout, tpd_ps (mean of rise and fall, 50% to 50%).

The kit's models come from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice. Each table is
one ngspice run with one thread; a run that fails or writes nothing stops the script (exit 1).
"""
import csv
import os
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.7), "ff_hot": ("ff", 85, 1.9)}

DEVICES = {
    # name: (model, polarity, |Vds|, lengths)
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1, 0.9, [0.15, 0.18, 0.5, 1, 2, 4, 6]),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1, 0.9, [0.15, 0.18, 0.35, 0.5, 1, 2, 4]),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1, 0.9, [0.35, 0.5, 1, 2, 3.6, 4]),
    "pfet_g5v0d10v5": ("sky130_fd_pr__pfet_g5v0d10v5", -1, 1.2, [0.5, 0.75, 1]),
}
W = 10.0
NF = 2


def run(deck_text, workdir, name):
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, name + ".spice")
    with open(deck, "w") as fh:
        fh.write(deck_text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    res = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir, capture_output=True, text=True,
                         timeout=600)
    if res.returncode != 0:
        sys.stderr.write(res.stdout[-2000:] + res.stderr[-2000:])
        raise SystemExit(f"tables: ngspice failed on {deck}")
    return res.stdout


def read_cols(path):
    if not os.path.isfile(path):
        raise SystemExit(f"tables: ngspice wrote no {path}")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    head, rows = lines[0], [[float(x) for x in ln] for ln in lines[1:]]
    if not rows:
        raise SystemExit(f"tables: {path} is empty")
    return head, rows


def gmid_table(dev, corner, outdir, workdir):
    model, pol, vds, lengths = DEVICES[dev]
    proc, temp, _ = CORNERS[corner]
    # one device per L, all on the same gate and drain sources (source and body at 0)
    lines = [f"gm/ID table {dev} {corner}", f".lib {LIB} {proc}", f".temp {temp}",
             f"Vg g 0 0", f"Vd d 0 {pol * vds}"]
    wf = W / NF
    ad = 0.29 * wf * (NF // 2)
    as_ = 0.29 * wf * (NF // 2 + 1)
    for k, l in enumerate(lengths):
        lines.append(f"XM{k} d g 0 0 {model} w={W} l={l} nf={NF} ad={ad:.4g} as={as_:.4g} "
                     f"pd={(NF // 2) * (0.58 + wf):.4g} ps={(NF // 2 + 1) * (0.58 + wf):.4g}")
    saves, cols = [], []
    for k in range(len(lengths)):
        for q in ("id", "gm", "gds", "cgg"):
            saves.append(f"@m.xm{k}.m{model}[{q}]")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(saves), f"dc vg 0 {pol * 1.8} {pol * 0.01}"]
    for k in range(len(lengths)):
        for q in ("id", "gm", "gds", "cgg"):
            lines.append(f"let {q}{k} = abs(@m.xm{k}.m{model}[{q}])")
            cols.append(f"{q}{k}")
    lines += ["wrdata gmid.dat " + " ".join(cols), ".endc", ".end"]
    wd = os.path.join(workdir, f"{dev}_{corner}")
    run("\n".join(lines) + "\n", wd, "gmid")
    head, rows = read_cols(os.path.join(wd, "gmid.dat"))
    idx = {h: i for i, h in enumerate(head)}
    out = os.path.join(outdir, f"gmid_{dev}_{corner}.csv")
    with open(out, "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["l_um", "vgs", "id_per_w", "gm_id", "ft_hz", "gm_gds"])
        for k, l in enumerate(lengths):
            for r in rows:
                vgs = abs(r[idx[head[0]]])
                i_d, gm = r[idx[f"id{k}"]], r[idx[f"gm{k}"]]
                gds, cgg = r[idx[f"gds{k}"]], r[idx[f"cgg{k}"]]
                if i_d <= 0 or cgg <= 0 or gds <= 0:
                    continue
                wr.writerow([l, f"{vgs:.4f}", f"{i_d / W:.6e}", f"{gm / i_d:.5g}",
                             f"{gm / (2 * 3.141592653589793 * cgg):.5g}", f"{gm / gds:.5g}"])
    return out


def switch_table(corner, outdir, workdir):
    proc, temp, vdd = CORNERS[corner]
    deck = f"""switch on-resistance {corner}
.lib {LIB} {proc}
.temp {temp}
XM1 a g b 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.16 ps=10.32
Vg g 0 {vdd}
Va a 0 0.61
Vb b 0 0.6
.control
op
let ron = 0.01/abs(i(va))
echo "ron_ohm_um = $&ron" > ron.txt
print ron
.endc
.end
"""
    wd = os.path.join(workdir, f"switch_{corner}")
    out_text = run(deck, wd, "switch")
    ron = None
    for line in out_text.splitlines():
        if line.strip().startswith("ron ="):
            ron = float(line.split("=")[1]) * 10.0
    if ron is None:
        raise SystemExit(f"tables: no on-resistance at {corner}")
    out = os.path.join(outdir, f"switch_{corner}.csv")
    with open(out, "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["l_um", "vs", "vg", "ron_ohm_um"])
        wr.writerow([0.15, 0.6, vdd, f"{ron:.4g}"])
    return out


def inverter_table(corner, outdir, workdir):
    proc, temp, vdd = CORNERS[corner]
    fanouts = [1, 2, 4, 8]
    inv = ("XP{o} {o} {i} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
           "XN{o} {o} {i} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    body = [f"inverter delay {corner}", f".lib {LIB} {proc}", f".temp {temp}",
            f"Vdd vdd 0 {vdd}", f"Vin in 0 PULSE(0 {vdd} 1n 50p 50p 2n 4n)"]
    for fo in fanouts:
        body.append(inv.format(o=f"a{fo}", i="in"))          # shaping stage
        body.append(inv.format(o=f"b{fo}", i=f"a{fo}"))      # stage under test
        for j in range(fo):
            body.append(inv.format(o=f"c{fo}_{j}", i=f"b{fo}"))
    body += [".control", "tran 2p 9n"]
    for fo in fanouts:
        body += [f"meas tran tr{fo} trig v(a{fo}) val={vdd / 2} fall=2 targ v(b{fo}) val={vdd / 2} rise=2",
                 f"meas tran tf{fo} trig v(a{fo}) val={vdd / 2} rise=2 targ v(b{fo}) val={vdd / 2} fall=2",
                 f"let tp{fo} = 0.5*(tr{fo}+tf{fo})*1e12", f"print tp{fo}"]
    body += [".endc", ".end"]
    wd = os.path.join(workdir, f"inverter_{corner}")
    text = run("\n".join(body) + "\n", wd, "inverter")
    got = {}
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("tp") and "=" in s:
            k, v = s.split("=")
            got[int(k.strip()[2:])] = float(v)
    if sorted(got) != fanouts:
        raise SystemExit(f"tables: inverter delays missing at {corner}: {got}")
    out = os.path.join(outdir, f"inverter_{corner}.csv")
    with open(out, "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["fanout", "tpd_ps"])
        for fo in fanouts:
            wr.writerow([fo, f"{got[fo]:.1f}"])
    return out


def main(argv):
    outdir = argv[1] if len(argv) > 1 else "build/tables"
    workdir = os.path.join(outdir, "runs")
    os.makedirs(outdir, exist_ok=True)
    for corner in CORNERS:
        for dev in DEVICES:
            print("wrote", gmid_table(dev, corner, outdir, workdir))
        print("wrote", switch_table(corner, outdir, workdir))
        print("wrote", inverter_table(corner, outdir, workdir))


if __name__ == "__main__":
    main(sys.argv)
