import argparse
import datetime
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasureError, core  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BETA = {"A": 0.05, "B": 0.2}
L0 = 100e-9
STEPS41 = np.linspace(-1.0, 1.0, 41)
FIVE = (-1.0, -0.5, 0.0, 0.5, 1.0)
FIVE_NAMES = ("m100", "m50", "0", "p50", "p100")
# the reference design's bias tone: 80 uA switched on 1.12 mA at 2 kHz
TONE_HZ = 2e3
TONE_FRACTION = 0.07
IBIAS = 10e-6
REFERENCE_DB = 34.0


class RecordError(Exception):
    pass


# MEASUREMENTS

def read_rows(path, columns):
    """Rows of numbers that ngspice's wrdata wrote (no header): an array of shape (n, columns)."""
    if not os.path.isfile(path):
        raise RecordError(f"no data file {path}")
    rows = []
    with open(path) as fh:
        for k, line in enumerate(fh, start=1):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != columns:
                raise RecordError(f"{path}:{k}: {len(parts)} fields, expected {columns}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise RecordError(f"{path}:{k}: not a number") from None
            if not all(math.isfinite(v) for v in vals):
                raise RecordError(f"{path}:{k}: value not finite")
            rows.append(vals)
    if not rows:
        raise RecordError(f"{path}: no rows")
    return np.array(rows)


def tone(t, y, freq, ta, tb, pts=256):
    """Mean and amplitude of the tone at freq in y over [ta, tb], a whole number of periods.
    y is resampled at pts points a period, so the simulator's uneven steps do not leak other
    frequencies into the tone."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise RecordError("tone: time and values differ in shape")
    periods = (tb - ta) * freq
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise RecordError(f"tone: window of {periods:.4g} periods is not a whole number")
    if ta < t[0] or tb > t[-1] * (1 + 1e-9):
        raise RecordError("tone: window outside the run")
    if np.count_nonzero((t >= ta) & (t <= tb)) < 20 * round(periods):
        raise RecordError("tone: fewer than 20 samples a period in the window")
    n = pts * int(round(periods))
    tu = ta + (tb - ta) * np.arange(n) / n
    yu = np.interp(tu, t, y)
    line = np.mean(yu * np.exp(-2j * np.pi * freq * (tu - ta)))
    return float(np.mean(yu)), float(2 * abs(line))


def suppression_db(ref_mean, ref_amp, d_mean, d_amp):
    """How much smaller the tone is in D than in the reference output, both relative to their
    means, in dB."""
    if ref_mean == 0 or d_mean == 0:
        raise RecordError("suppression: a mean of zero")
    if ref_amp <= 0:
        raise RecordError("suppression: no tone in the reference output")
    rel_d = abs(d_amp / d_mean)
    if rel_d == 0:
        raise RecordError("suppression: no tone in D at all, so no figure")
    return 20 * math.log10(abs(ref_amp / ref_mean) / rel_d)


def max_error(model, transistors):
    """Largest |model - transistors| over matched points, in % of full scale, with its index."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise RecordError("error: the point lists differ in length")
    diff = model - transistors
    k = int(np.argmax(np.abs(diff)))
    return 100.0 * float(diff[k]), k


def figures(path):
    """`name = number` lines of a post.log."""
    out = {}
    if not os.path.isfile(path):
        raise RecordError(f"no {path}")
    with open(path) as fh:
        for line in fh:
            m = re.match(r"^(\w+) = (\S+)$", line.strip())
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise RecordError(f"{path}: {m.group(1)} is not a number") from None
    return out


def card_name(path):
    if not os.path.isfile(path):
        raise RecordError(f"no model card {path}")
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"^\s*\.model\s+(\S+)\s+deveddy_va\b", text, re.M | re.I)
    if not m:
        raise RecordError(f"{path}: no .model card of deveddy_va")
    s = re.search(r"\blscale\s*=\s*([-+0-9.eE]+)", text)
    return m.group(1), float(s.group(1)) if s else 100e-9


# MODEL RUNS

class Model:
    def __init__(self, osdi, card, corner, work):
        self.osdi, self.card, self.work = osdi, card, work
        self.name, self.lscale = card_name(card)
        self.vdd, self.temp = corner["vdd"], corner["temp"]
        os.makedirs(work, exist_ok=True)

    def deck(self, title, rng, code, x, analysis, ibias="dc 10u"):
        bits = [(code >> b) & 1 for b in (3, 2, 1, 0)]
        lsen = (L0 + x * BETA[rng] * L0) / self.lscale
        lref = L0 / self.lscale
        vdd = self.vdd
        lines = [
            f"records: {title}",
            f".include {os.path.abspath(self.card)}",
            f".temp {self.temp}",
            # D's tone sits 60 dB or more below the outputs' own, under the default tolerances
            ".options reltol=1e-7 vntol=1e-10 abstol=1e-16",
            f"VDD VDD 0 {vdd}",
            f"IB 0 IBIAS {ibias}",
            "RB IBIAS 0 10meg",
            "CB IBIAS 0 1p",
            f"VEN EN 0 {vdd}",
            f"VRG RANGE 0 {vdd if rng == 'B' else 0}",
        ] + [f"VB{3 - i} B{3 - i} 0 {vdd * b}" for i, b in enumerate(bits)] + [
            f"VLS LSEN 0 {lsen:.9g}",
            f"VLR LREF 0 {lref:.9g}",
            f"NDUT VDD 0 IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN {self.name}",
            "CL1 VOSP 0 4p", "CL2 VOSN 0 4p", "CL3 VORP 0 4p", "CL4 VORN 0 4p",
            ".control",
            f"pre_osdi {os.path.abspath(self.osdi)}",
            "set wr_singlescale",
            "option numdgt=12",
        ] + analysis + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, title, text, out, columns):
        deck = os.path.join(self.work, title + ".sp")
        data = os.path.join(self.work, out)
        with open(deck, "w") as fh:
            fh.write(text)
        if os.path.exists(data):
            os.remove(data)
        res = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=self.work,
                             capture_output=True, text=True)
        with open(os.path.join(self.work, title + ".log"), "w") as fh:
            fh.write(res.stdout + res.stderr)
        if res.returncode != 0 or re.search(r"^Error|fatal", res.stdout + res.stderr, re.M | re.I):
            raise RecordError(f"ngspice failed on {deck} (see {title}.log)")
        return read_rows(data, columns)

    def transfer(self, rng, code=8):
        """D at the 41 steps."""
        x0 = (L0 - BETA[rng] * L0) / self.lscale
        step = (2 * BETA[rng] * L0 / 40) / self.lscale
        title = f"transfer_{rng}"
        analysis = [f"dc VLS {x0:.9g} {x0 + 40 * step:.9g} {step:.9g}",
                    f"wrdata {title}.dat v(vosp)-v(vosn) v(vorp)-v(vorn)"]
        rows = self.run(title, self.deck(title, rng, code, -1.0, analysis), f"{title}.dat", 3)
        if len(rows) != 41:
            raise RecordError(f"{title}: {len(rows)} points, expected 41")
        return rows[:, 1] / rows[:, 2]

    def points(self, title, rng, states):
        """D at each (code, x) state, one operating point each."""
        analysis = ["set appendwrite"]
        for code, x in states:
            lsen = (L0 + x * BETA[rng] * L0) / self.lscale
            analysis += [f"alter VB{b} dc={self.vdd * ((code >> b) & 1)}" for b in (3, 2, 1, 0)]
            analysis += [f"alter VLS dc={lsen:.9g}", "op",
                         f"wrdata {title}.dat v(vosp)-v(vosn) v(vorp)-v(vorn)"]
        rows = self.run(title, self.deck(title, rng, 0, 0.0, analysis), f"{title}.dat", 3)
        if len(rows) != len(states):
            raise RecordError(f"{title}: {len(rows)} points, expected {len(states)}")
        return rows[:, 1] / rows[:, 2]

    def tone(self, rng, code=8, x=0.5):
        """Suppression of a bias tone in D, in dB, and the tone in V(VOR) relative to its mean."""
        title = f"tone_{rng}"
        ibias = f"dc 10u sin(10u {TONE_FRACTION * IBIAS:.6g} {TONE_HZ:g})"
        period = 1 / TONE_HZ
        analysis = [f"tran 1u {5 * period:g} 0 1u",
                    f"wrdata {title}.dat v(vosp)-v(vosn) v(vorp)-v(vorn)"]
        rows = self.run(title, self.deck(title, rng, code, x, analysis, ibias=ibias),
                        f"{title}.dat", 3)
        t, vos, vor = rows[:, 0], rows[:, 1], rows[:, 2]
        # the last two of five periods, well past the channels' settling
        ta, tb = 3 * period, 5 * period
        if t[-1] < tb * (1 - 1e-9):
            raise RecordError(f"{title}: run ends at {t[-1]:.4g} s")
        ref_mean, ref_amp = tone(t, vor, TONE_HZ, ta, tb)
        d_mean, d_amp = tone(t, vos / vor, TONE_HZ, ta, tb)
        return suppression_db(ref_mean, ref_amp, d_mean, d_amp), ref_amp / ref_mean


# TRANSISTOR POINTS

def transistor_points(run, corner):
    """The sign-off run's figures that the records are held against, at one corner."""
    spec = os.path.join(run, "deveddy", "spec")
    out = {}
    for bench in ("lin_a", "lin_b", "ratiometric"):
        try:
            out[bench] = figures(os.path.join(spec, bench, corner, "post.log"))
        except RecordError:
            out[bench] = {}
    return out


def residual_seed(run, corner, seed):
    path = os.path.join(run, "deveddy", "spec", "residual", f"{corner}_sample_{seed}", "post.log")
    try:
        return figures(path).get("residual_c0_signed_pct")
    except RecordError:
        return None


# RECORDS

def compare(point, transistor, model, error):
    return {"point": point, "transistor": transistor, "model": model, "error": error}


def corner_records(model, points, corner, series, failures):
    recs = []

    # TRANSFER AND INL
    for rng in ("A", "B"):
        bench = "lin_" + rng.lower()
        try:
            d = model.transfer(rng)
        except (RecordError, MeasureError) as exc:
            failures.append(f"transfer, range {rng}, {corner}: {exc}")
            continue
        series.setdefault("transfer", {})[f"{rng} {corner}"] = [float(v) for v in d]
        inl41, _, _ = core.inl(STEPS41, d)
        five = np.array([d[int(round((x + 1) * 20))] for x in FIVE])
        inl5, _, _ = core.inl(FIVE, five)
        tr = points[bench]
        tr_five = [tr.get(f"d_{n}") for n in FIVE_NAMES]
        if None in tr_five:
            cmp_inl = compare(f"{bench}, five steps: no transistor figure", None, inl5, None)
            cmp_half = compare(f"{bench}, +FS/2: no transistor figure", None, five[3], None)
        else:
            err, _ = max_error(five, tr_five)
            cmp_inl = compare(f"{bench} INL, five steps (error: worst of the five D)",
                              tr.get("inl_pct"), inl5, err)
            cmp_half = compare(f"{bench} D at +FS/2", tr_five[3], five[3],
                               100.0 * (five[3] - tr_five[3]))
        recs.append({"group": "transfer", "name": f"INL over 41 steps, range {rng}, code 8",
                     "where": corner, "value": inl41, "unit": "% FS", "compare": cmp_inl})
        recs.append({"group": "transfer", "name": f"D at +FS/2, range {rng}, code 8",
                     "where": corner, "value": float(five[3]), "unit": "", "compare": cmp_half})

    # CODES
    try:
        d = model.points("codes_A", "A", [(c, 0.5) for c in range(16)])
    except (RecordError, MeasureError) as exc:
        failures.append(f"codes 0 to 15, {corner}: {exc}")
    else:
        series.setdefault("codes", {})[corner] = [float(v) for v in d]
        tr = points["ratiometric"]
        for code in (0, 5):
            t = tr.get(f"d_a_code{code}")
            recs.append({"group": "codes", "name": f"D at code {code}, range A, +FS/2",
                         "where": corner, "value": float(d[code]), "unit": "",
                         "compare": compare(f"ratiometric D, range A, code {code}", t,
                                            float(d[code]),
                                            None if t is None else 100.0 * (d[code] - t))})
        t0, t5 = tr.get("d_a_code0"), tr.get("d_a_code5")
        moved = 100.0 * float(d[5] - d[0])
        tr_moved = None if None in (t0, t5) else 100.0 * (t5 - t0)
        recs.append({"group": "codes", "name": "D at code 5 less D at code 0, range A, +FS/2",
                     "where": corner, "value": moved, "unit": "% FS",
                     "compare": compare("ratiometric, range A, code 5 less code 0 (% FS)",
                                        tr_moved, moved,
                                        None if tr_moved is None else moved - tr_moved)})
        recs.append({"group": "codes", "name": "D over codes 0 to 15, range A, +FS/2, "
                     "largest minus smallest", "where": corner,
                     "value": 100.0 * float(d.max() - d.min()), "unit": "% FS", "compare": None})

    # BIAS TONE
    for rng in ("A", "B"):
        try:
            db, rel = model.tone(rng)
            d05 = model.points(f"ratiometric_{rng}", rng, [(0, 0.5), (5, 0.5)])
        except (RecordError, MeasureError) as exc:
            failures.append(f"bias tone, range {rng}, {corner}: {exc}")
            continue
        moved = 100.0 * abs(float(d05[1] - d05[0]))
        t = points["ratiometric"].get(f"dratio_{rng.lower()}_pct")
        recs.append({"group": "tone", "name": f"2 kHz tone of 7% on IBIAS, suppression in D, "
                     f"range {rng}, code 8, +FS/2 (V(VOR) carries {100 * rel:.2f}%)",
                     "where": corner, "value": db, "unit": "dB",
                     "compare": compare(f"ratiometric, range {rng}, code 0 -> 5 (% FS)", t, moved,
                                        None if t is None else moved - t)})
    return recs


def seeded_records(osdi, model_dir, run, corners, work, failures, seeds=8):
    cards = sorted(glob.glob(os.path.join(model_dir, "*_sample_*.model")))
    recs = []

    # seeds whose fit left no card
    for corner in corners:
        mine = [c for c in cards if os.path.basename(c).startswith(f"{corner}_sample_")]
        if not mine:
            continue
        for seed in range(1, seeds + 1):
            if not os.path.isfile(os.path.join(model_dir, f"{corner}_sample_{seed}.model")):
                failures.append(f"seeded, {corner} seed {seed}: no card (its fit failed in "
                                f"`make model MC=1`; build/model.seeded.log says why)")
    for card in cards:
        m = re.match(r"^(\w+?)_sample_(\d+)\.model$", os.path.basename(card))
        if not m or m.group(1) not in corners:
            failures.append(f"seeded card {card}: name is not CORNER_sample_N.model")
            continue
        corner, seed = m.group(1), int(m.group(2))
        try:
            model = Model(osdi, card, corners[corner], os.path.join(work, f"{corner}_{seed}"))
            moved = {}
            for rng in ("A", "B"):
                d = model.points(f"ratiometric_{rng}", rng, [(0, 0.5), (5, 0.5)])
                moved[rng] = 100.0 * abs(float(d[1] - d[0]))
            zero = model.points("residual", "A", [(0, 0.0)])
        except (RecordError, MeasureError) as exc:
            failures.append(f"seeded, {corner} seed {seed}: {exc}")
            continue
        t = residual_seed(run, corner, seed)
        model_res = 100.0 * float(zero[0])
        recs.append({"group": "seeded", "name": f"ratiometric, code 0 -> 5, +FS/2, seed {seed}, "
                     f"range A {moved['A']:.3f}%, range B {moved['B']:.3f}%",
                     "where": corner, "value": max(moved.values()), "unit": "% FS",
                     "compare": compare(f"residual, code 0, seed {seed} (% FS)", t, model_res,
                                        None if t is None else model_res - t)})
    return recs, len(cards)


# WRITING

def fmt(v, digits=4):
    if v is None:
        return "none"
    return f"{v:.{digits}g}"


def write_md(path, info, recs, series, failures, notes):
    w = ["# Model records", ""]
    w.append(f"The Verilog-A model (deveddy_va) swept where the transistors are too slow for CI. Made by "
             f"`make records` on commit {info['commit']}, {info['date']}, with the cards "
             f"{', '.join(info['cards']) or 'none'}. Each record is held against one transistor "
             f"point of the {info['transistor_run']}; the error is the model's "
             f"figure minus the transistors', in % of full scale.")
    w.append("")
    w.append("| Record | Corner | Model | Unit | Transistor point | Transistors | Model there | "
             "Error (% FS) |")
    w.append("|---|---|---|---|---|---|---|---|")
    for r in recs:
        c = r["compare"] or {}
        w.append(f"| {r['name']} | {r['where']} | {fmt(r['value'])} | {r['unit']} | "
                 f"{c.get('point', 'none')} | {fmt(c.get('transistor'))} | {fmt(c.get('model'))} | "
                 f"{fmt(c.get('error'), 3) if c else ''} |")
    w.append("")
    if "transfer" in series:
        keys = list(series["transfer"])
        w.append("## Transfer, 41 steps, code 8\n")
        w.append("| dL / FS | " + " | ".join(f"D, range {k}" for k in keys) + " |")
        w.append("|---|" + "---|" * len(keys))
        for i, x in enumerate(STEPS41):
            w.append(f"| {x:+.2f} | " + " | ".join(f"{series['transfer'][k][i]:.5f}" for k in keys)
                     + " |")
        w.append("")
    if "codes" in series:
        keys = list(series["codes"])
        w.append("## D over the bias codes, range A, +FS/2\n")
        w.append("| Code | " + " | ".join(keys) + " |")
        w.append("|---|" + "---|" * len(keys))
        for code in range(16):
            w.append(f"| {code} | " + " | ".join(f"{series['codes'][k][code]:.5f}" for k in keys)
                     + " |")
        w.append("")
    w.append("## Notes\n")
    for n in notes:
        w.append(f"- {n}")
    w.append("")
    w.append("## Failures\n")
    w.extend(f"- {f}" for f in failures) if failures else w.append("None in this run.")
    with open(path, "w") as fh:
        fh.write("\n".join(w).rstrip("\n") + "\n")


def git_commit():
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no",
                                "--", ".", ":!doc/records.md", ":!doc/records.json",
                                ":!doc/datasheet.md"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not known (no git)"
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="model/records.py")
    ap.add_argument("--model", default=os.path.join(ROOT, "build", "model"),
                    help="folder of the fitted cards (CORNER.model, CORNER_sample_N.model)")
    ap.add_argument("--osdi", default=None, help="compiled model (default MODEL/deveddy_va.osdi)")
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"),
                    help="folder of the signoff run whose transistor figures the records meet")
    ap.add_argument("--run-name", default=None, help="how the records name that run")
    ap.add_argument("--model-name", default=None, help="how the records name the cards' fit")
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "records"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = ap.parse_args(argv)
    osdi = args.osdi or os.path.join(args.model, "deveddy_va.osdi")

    with open(os.path.join(ROOT, "signoff", "deveddy.limits.toml"), "rb") as fh:
        corners = {c["name"]: c for c in tomllib.load(fh)["corner"]}
    failures, recs, series, cards = [], [], {}, []
    if not os.path.isfile(osdi):
        failures.append(f"no compiled model {osdi} (make model)")
    else:
        for corner in CORNERS:
            card = os.path.join(args.model, f"{corner}.model")
            try:
                model = Model(osdi, card, corners[corner], os.path.join(args.work, corner))
            except RecordError as exc:
                failures.append(f"{corner}: {exc}")
                continue
            cards.append(os.path.relpath(card, ROOT))
            points = transistor_points(args.run, corner)
            recs += corner_records(model, points, corner, series, failures)
        seeded, n = seeded_records(osdi, args.model, args.run, corners,
                                   os.path.join(args.work, "seeded"), failures)
        recs += seeded
    notes = [
        f"The tone is a {TONE_HZ / 1e3:g} kHz sine of {100 * TONE_FRACTION:g}% on the 10 uA IBIAS "
        f"source, like the 80 uA switched on 1.12 mA in \"A 19.8-mW Eddy-Current Displacement "
        f"Sensor Interface with Sub-Nanometer Resolution\" (IEEE JSSC 2018, section IV.C), which "
        f"reports {REFERENCE_DB:g} dB. Suppression is the tone in V(VOR) over the tone in D, each "
        f"relative to its mean. No transistor run carries the tone, so each tone record is held "
        f"against the nearest transistor figure, the ratiometric step from code 0 to 5.",
        "INL is the largest residual from the least-squares line, over its slope, in % of full "
        "scale.",
        "Each card carries the clock's gap terms (both mixers switching phig ahead of the clock, "
        "and a DC current at each channel's input), fitted from a run of the clock path at codes "
        "0, 5, 8 and 15 (Verilog-A model, sections Clock gaps and Fit), so D over the codes holds "
        "them as well as the clock phase and the split.",
    ]
    if os.path.isfile(osdi) and not n:
        notes.append("Seeded ratiometric spread: not done, because the model folder holds no cards "
                     "fitted at the mismatch seeds (CORNER_sample_N.model, from `make model MC=1`).")
    info = {"commit": git_commit(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "cards": [args.model_name] if args.model_name else cards,
            "transistor_run": args.run_name
            or f"signoff run in {os.path.relpath(args.run, ROOT)}"}
    os.makedirs(args.out, exist_ok=True)
    write_md(os.path.join(args.out, "records.md"), info, recs, series, failures, notes)
    with open(os.path.join(args.out, "records.json"), "w") as fh:
        json.dump({"run": info, "records": recs, "series": series, "notes": notes,
                   "failures": failures}, fh, indent=1)
        fh.write("\n")
    for r in recs:
        c = r["compare"] or {}
        print(f"{r['where']:8} {r['name']}: {fmt(r['value'])} {r['unit']}"
              + (f"  [transistors {fmt(c.get('transistor'))} at {c['point']}; error "
                 f"{fmt(c.get('error'), 3)} % FS]" if c else ""))
    for f in failures:
        print(f"records: failed: {f}", file=sys.stderr)
    print(f"records: wrote {os.path.relpath(args.out, ROOT)}/records.md and records.json")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
