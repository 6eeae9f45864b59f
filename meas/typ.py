"""Print the typical-corner table of a lin bench run: `python3 -m meas.typ POST_LOG`.

Reads the figures that meas.post lin printed (the run folder's post.log) and prints, for each of the five
sensor-coil steps, both baseband outputs and the ratio D. Exits 1 if a step is missing.
"""
import sys

STEPS = (("m100", "-FS"), ("m50", "-FS/2"), ("0", "0"), ("p50", "+FS/2"), ("p100", "+FS"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m meas.typ POST_LOG", file=sys.stderr)
        return 2
    figs = {}
    try:
        with open(argv[0]) as fh:
            for line in fh:
                if " = " in line:
                    k, v = line.split(" = ", 1)
                    try:
                        figs[k.strip()] = float(v.split()[0])
                    except (ValueError, IndexError):
                        continue
    except OSError as exc:
        print(f"meas.typ: {exc}", file=sys.stderr)
        return 1
    print(f"{'dL':>7} {'V(VOSP,VOSN) mV':>16} {'V(VORP,VORN) mV':>16} {'D':>9}")
    for key, label in STEPS:
        try:
            print(f"{label:>7} {figs['vos_mv_' + key]:16.3f} {figs['vor_mv_' + key]:16.3f} "
                  f"{figs['d_' + key]:9.4f}")
        except KeyError:
            print(f"meas.typ: step {label} has no figures (see {argv[0]})", file=sys.stderr)
            return 1
    for k in ("inl_pct", "gain", "ratio_half", "f_exc_mhz"):
        if k in figs:
            print(f"{k} = {figs[k]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
