import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import core, post  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402


def ratios(path):
    w = read_wrdata(path, post.TOP_COLUMNS)
    xs, ds = [], []
    for seg in post.top_segments(w):
        d, _, _ = post.ratio_at(w, seg)
        xs.append(1.0 - 0.5 * seg[2])
        ds.append(d)
    return np.array(xs), np.array(ds)


def loops(spec, out):
    runs = [(c, os.path.join(spec, "stab", c, "stab.dat")) for c in ("tt", "ss_cold", "ff_hot")]
    runs = [(c, p) for c, p in runs if os.path.isfile(p)]
    if not runs:
        print("plots: no stab runs, tia_loops.png skipped")
        return
    fig, (mag, ph) = plt.subplots(2, 1, figsize=(4.6, 4.4), dpi=110, sharex=True)
    for (corner, path), color in zip(runs, ("C0", "C1", "C3")):
        d = np.genfromtxt(path, names=True)
        for mode, style in (("dm", "-"), ("cm", "--")):
            phase = d[f"t{mode}_ph"]
            phase = phase - 360 * np.round(phase[0] / 360)
            mag.semilogx(d["frequency"], d[f"t{mode}_db"], style, color=color, lw=1,
                         label=f"{mode.upper()} {corner}")
            ph.semilogx(d["frequency"], phase, style, color=color, lw=1)
    mag.axhline(0, color="k", lw=0.5)
    ph.axhline(-180, color="k", lw=0.5)
    mag.set_xlim(1e4, 1e9)
    mag.set_ylim(-40, 80)
    ph.set_ylim(-300, 0)
    mag.set_ylabel("|T| (dB)")
    ph.set_ylabel("phase of T (deg)")
    ph.set_xlabel("frequency (Hz)")
    for ax in (mag, ph):
        ax.grid(True, lw=0.3)
    mag.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "tia_loops.png"))


def startup(spec, out):
    base = os.path.join(spec, "startup")
    runs = sorted(d for d in os.listdir(base)) if os.path.isdir(base) else []
    if not runs:
        print("plots: no startup runs, startup.png skipped")
        return
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for run in runs:
        w = read_wrdata(os.path.join(base, run, "startup.dat"), ("tank", "v(en)", "v(vdd)"))
        t = w["time"]
        t_en = core.crossings(t, w["v(en)"], 0.5 * float(np.median(w["v(vdd)"])), "rise")[0]
        te, ve = core.envelope(t, w["tank"])
        t90, _ = core.startup_time(t, w["tank"], t_en, 300e-9)
        label = run.replace("_temp_", " ") + " C"
        line, = ax.plot(1e6 * (te - t_en), ve, lw=0.9, label=label)
        ax.axvline(1e6 * t90, color=line.get_color(), lw=0.5, ls=":")
    ax.set_xlim(0, 1e6 * (t[-1] - t_en))
    ax.set_xlabel("time after EN rises (us)")
    ax.set_ylabel("envelope of V(LSEN,LREF) (V)")
    ax.set_title("code 0, range A; dotted: 90% of final amplitude", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "startup.png"))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/plots.py RUN_SPEC_DIR OUT_DIR (writes d_vs_dl.png, clock.png, "
              "startup.png and tia_loops.png, the PNGs committed in doc/)", file=sys.stderr)
        return 2
    spec, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    loops(spec, out)
    startup(spec, out)
    if not os.path.isfile(os.path.join(spec, "lin_a", "tt", "lin.dat")):
        print("plots: no lin and quad runs, d_vs_dl.png and clock.png skipped")
        return 0
    fig, ax = plt.subplots(figsize=(4.2, 3.2), dpi=110)
    for bench, mark in (("lin_a", "o"), ("lin_b", "s")):
        x, d = ratios(os.path.join(spec, bench, "tt", "lin.dat"))
        ax.plot(x, d, mark + "-", label=f"range {bench[-1].upper()}, code 8, tt")
    ax.plot([-1, 1], [-1, 1], "k:", lw=0.8, label="ideal")
    ax.set_xlabel("dL / full scale")
    ax.set_ylabel("D = V(VOS) / V(VOR)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "d_vs_dl.png"))

    w = read_wrdata(os.path.join(spec, "quad", "tt", "quad.dat"), post.TOP_COLUMNS)
    t = w["time"]
    segs = post.top_segments(w)
    rises = core.crossings(t, w["lo"], 0.5 * float(np.median(w["v(vdd)"])), "rise")
    r = rises[(rises > segs[0][1] - 60e-9) & (rises < segs[0][1] - 2e-9)]
    ta, tb = r[0], r[0] + 3 * np.median(np.diff(r))
    m = (t >= ta) & (t <= tb)
    fig, ax = plt.subplots(figsize=(4.2, 2.8), dpi=110)
    ax.plot(1e9 * (t[m] - ta), w["tank"][m], label="V(LSEN,LREF)")
    ax.plot(1e9 * (t[m] - ta), w["lo"][m], label="LO (mixer gates)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("code 0, tt: LO rises at the trough", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "clock.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
