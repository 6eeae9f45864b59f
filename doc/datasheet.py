import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from results_table import JUDGED  # noqa: E402

CONFIGS = ("deveddy", "comp", "mixsw", "caps")
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
SOURCES = {
    "extracted core": "comp, mixsw and caps extracted from their layout (capacitance only), every "
                      "other block as its schematic",
    "extracted": "the drawn block alone, extracted from its layout",
    "extracted clock path": "comp, mixsw and caps extracted from their layout, lincomp as its "
                            "schematic, the tank a stand-in of its capacitors and the coils",
    "schematic": "schematics only",
    "model": "the Verilog-A model, deveddy_va",
}


class DatasheetError(Exception):
    pass


# PINS

PINS = {
    "VDD": ("supply", "1.7 to 1.9 V", "supply"),
    "VSS": ("supply", "0 V", "ground"),
    "IBIAS": ("input", "10 uA into the pin", "bias current from the MCU, mirrored to every "
              "current of the IP"),
    "EN": ("input", "logic, VDD", "enable; low stops the bias, the tail current and the clock "
           "(LO = LOB = 0). The comparator still draws supply current with EN low, so EN low is "
           "not a power-down state."),
    "RANGE": ("input", "logic, VDD", "low: range A (+-5% of L0); high: range B (+-20% of L0)"),
    "B3": ("input", "logic, VDD", "tail current code, bit 3 (MSB)"),
    "B2": ("input", "logic, VDD", "tail current code, bit 2"),
    "B1": ("input", "logic, VDD", "tail current code, bit 1"),
    "B0": ("input", "logic, VDD", "tail current code, bit 0 (LSB)"),
    "LSEN": ("analog", "0 V DC through the coil, 0.3 V (code 0) to 1.3 V (code 15) peak",
             "sensor coil, whose other end is grounded off chip"),
    "LREF": ("analog", "as LSEN, in anti-phase", "reference coil, whose other end is grounded off "
             "chip"),
    "VOSP": ("output", "0.6 V common mode, 0.25 to 1.0 V", "sensor channel, positive"),
    "VOSN": ("output", "0.6 V common mode, 0.25 to 1.0 V", "sensor channel, negative"),
    "VORP": ("output", "0.6 V common mode, 0.25 to 1.0 V", "reference channel, positive"),
    "VORN": ("output", "0.6 V common mode, 0.25 to 1.0 V", "reference channel, negative"),
}

CONDITIONS = [
    ("Supply VDD", "1.7 to 1.9 V, 1.8 V typical"),
    ("Temperature", "-40 to 85 C"),
    ("Bias current", "10 uA into IBIAS (source 10 Mohm in parallel with 1 pF)"),
    ("Coils", "100 nH each (L0), Q of 20, behind 1.5 nH bond wires and 0.3 pF pins"),
    ("Pad ESD of LSEN and LREF", "The pads swing to about -1.6 V, so their ESD must stay off "
                                 "there. The figures assume six stacked kit diodes to VSS in "
                                 "isolated p-wells and one diode to VDD, about 100 fF in all. A "
                                 "single diode to VSS conducts from -0.45 V and clips the tank "
                                 "(design review R6)."),
    ("Excitation", "115 to 130 MHz, set by the coils and the 8 pF tank"),
    ("Tail current", "520 uA + code x 109.3 uA, code 0 to 15 on B3..B0"),
    ("Codes named in the figures", "lowest 0, nearest twice the lowest 5 (1.067 mA), mid 8 "
                                   "(1.395 mA, the default)"),
    ("Range A (RANGE low)", "full scale +-5% of L0 (+-5 nH), Cref = 0.05 Cin"),
    ("Range B (RANGE high)", "full scale +-20% of L0 (+-20 nH), Cref = 0.2 Cin"),
    ("Control inputs", "static, held by the MCU's registers, driven through 1 kohm with 1 ns edges"),
    ("Output load", "4 pF to VSS on each output (the ADC's sampling capacitor)"),
    ("Reading the outputs after EN rises",
     "Only once both output common modes have settled at 0.6 V. EN low can leave the TIAs' outputs "
     "near VSS (at 27 C and 85 C). From there the TIAs take longer than the 2 us of the row \"TIAs "
     "leave the latched state\" and settle well after the tank has started. That row holds only "
     "from the state that its testbench forces (inputs and outputs at VDD, first stages low)."),
]


def ports(path):
    """Ports of the top cell's .subckt line (continuation lines included)."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise DatasheetError(f"no top cell: {exc}") from None
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+deveddy\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise DatasheetError(f"{path}: no .subckt deveddy")
    names = [p for p in m.group(1).split() if "=" not in p]
    unknown = [p for p in names if p not in PINS]
    gone = [p for p in PINS if p not in names]
    if unknown or gone:
        raise DatasheetError(f"pin table and {path} differ: new {unknown}, gone {gone}")
    return names


# CONFIGURATIONS

def load_toml(path):
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    inc = data.get("include", [])
    parts = []
    for sub in [inc] if isinstance(inc, str) else inc:
        parts += load_toml(os.path.join(ROOT, sub))
    parts.append(data)
    return parts


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    out = []
    for part in load_toml(config):
        for spec in part.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            out.append({
                "name": spec["name"], "about": spec["about"], "bench": bench, "figure": figure,
                "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                "stretch": bool(spec.get("stretch", False)),
            })
    return out


def corners_of(config):
    out = []
    for part in load_toml(config):
        out += part.get("corner", [])
    return out


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {fmt(row['min'])}")
    if row["max"] is not None:
        parts.append(f"at most {fmt(row['max'])}")
    return ", ".join(parts)


# SIGNOFF OUTPUT

def read_values(path):
    """spec/values.csv: {row: [(where, value, unit)]} in file order."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    out = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        head = next(reader, None)
        if head != VALUES_HEAD:
            raise DatasheetError(f"{path}: header {head} is not {VALUES_HEAD}")
        for k, rec in enumerate(reader, start=2):
            if len(rec) != len(VALUES_HEAD):
                raise DatasheetError(f"{path}:{k}: {len(rec)} fields")
            try:
                value = float(rec[2])
            except ValueError:
                raise DatasheetError(f"{path}:{k}: value {rec[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{k}: value not finite")
            out.setdefault(rec[0], []).append((rec[1], value, rec[3]))
    return out


def read_table(path):
    """spec/table.md: {about: row} with the table's own columns."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    with open(path) as fh:
        lines = [ln.rstrip("\n") for ln in fh if ln.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    for need in ("Row", "Worst", "Where", "Status"):
        if need not in head:
            raise DatasheetError(f"{path}: no column {need}")
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise DatasheetError(f"{path}: a row does not parse: {line}")
        out[cells[0]] = dict(zip(head, cells))
    return out


def read_report(path):
    try:
        with open(path) as fh:
            report = json.load(fh)
    except (OSError, json.JSONDecodeError) as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    for key in ("verdict", "version", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def read_pending(path):
    keys = {}
    with open(path) as fh:
        for line in fh:
            if line.strip() and not line.startswith("#"):
                key, _, why = line.strip().partition(" ")
                keys[key] = why.strip()
    return keys


def figures_in(path):
    """`name = number` lines of a run's post.log or run.log."""
    out = {}
    if not os.path.isfile(path):
        return out
    with open(path, errors="replace") as fh:
        for line in fh:
            m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return out


def run_where(folder):
    """Run folder name to the values file's where: ss_cold_temp_-40 -> 'ss_cold temp=-40'."""
    m = re.match(r"^(.*?)_sample_(\d+)$", folder)
    if m:
        return f"{m.group(1)} sample {m.group(2)}"
    m = re.match(r"^(.*?)_temp_(-?\d+)$", folder)
    if m:
        return f"{m.group(1)} temp={m.group(2)}"
    return folder


def bench_runs(spec_dir, bench, figure):
    """What each run of a bench printed for a figure: [(where, value or None, reason)]."""
    base = os.path.join(spec_dir, bench)
    if not os.path.isdir(base):
        return []
    out = []
    for folder in sorted(os.listdir(base)):
        run = os.path.join(base, folder)
        if not os.path.isdir(run):
            continue
        post = os.path.join(run, "post.log")
        figs = figures_in(os.path.join(run, "run.log"))
        figs.update(figures_in(post))
        if figure in figs:
            out.append((run_where(folder), figs[figure], ""))
            continue
        why = "no figure"
        if os.path.isfile(post):
            with open(post, errors="replace") as fh:
                if "not settled" in fh.read():
                    why = "not settled"
        out.append((run_where(folder), None, why))
    return out


def verify_commit(report, commit, root=ROOT):
    """Check that the run's source files equal the commit's. Returns (checked, skipped)."""
    checked, skipped = 0, 0
    for path, digest in sorted(report["inputs"].items()):
        path = os.path.normpath(path)
        if path.split(os.sep)[0] == "build":
            skipped += 1
            continue
        try:
            blob = subprocess.run(["git", "-C", root, "show", f"{commit}:{path}"],
                                  capture_output=True, check=True).stdout
        except (OSError, subprocess.CalledProcessError):
            raise DatasheetError(f"commit {commit} has no {path}") from None
        if hashlib.sha256(blob).hexdigest() != digest:
            raise DatasheetError(f"{path} of the run differs from commit {commit}")
        checked += 1
    return checked, skipped


# FIGURES

def fmt(v):
    if v is None:
        return ""
    if v == 0:
        return "0"
    if abs(v) >= 1e5 or abs(v) < 1e-3:
        return f"{v:.3e}"
    return f"{v:.4g}"


def worst(values, lo, hi):
    """The (where, value) with the least margin to the limits; the first of equals."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    if lo is None and hi is None:
        raise DatasheetError("a row with neither limit")

    def margin(v):
        return min(m for m in ((v - lo) if lo is not None else None,
                               (hi - v) if hi is not None else None) if m is not None)

    best = None
    for where, v in values:
        if best is None or margin(v) < margin(best[1]):
            best = (where, v)
    return best


def corner(where):
    return where.split()[0].rstrip(",")


def typical(values):
    tt = [(w, v) for w, v in values if corner(w) == "tt"]
    if len(tt) == 1:
        return fmt(tt[0][1])
    return ", ".join(f"{fmt(v)} ({w.split(' ', 1)[1]})" for w, v in tt)


def source(bench):
    if bench in ("model", "model_fit"):
        return "model"
    judged = JUDGED.get(bench)
    if judged is None or judged not in SOURCES:
        raise DatasheetError(f"bench {bench} is not classed as model, schematic or extracted")
    return judged


def figure_rows(config, run_dir, pending):
    """One entry for each row of a configuration, from its values, table and report."""
    spec_dir = os.path.join(run_dir, config, "spec")
    values = read_values(os.path.join(spec_dir, "values.csv"))
    table = read_table(os.path.join(spec_dir, "table.md"))
    report = read_report(os.path.join(run_dir, config, "report.json"))
    items = {it["name"]: it for it in report["checks"].get("spec", {}).get("items", [])}
    rows = rows_of(os.path.join(ROOT, "signoff", config + ".toml"))
    stray = [r for r in values if r not in {row["name"] for row in rows}]
    if stray:
        raise DatasheetError(f"{config}: values of rows that the configuration lacks: {stray}")
    out = []
    for row in rows:
        if row["about"] not in table:
            raise DatasheetError(f"{config}: table.md has no row {row['about']!r}")
        status = re.sub(r" (on the schematic|after extraction)", "", table[row["about"]]["Status"])
        entry = dict(row, config=config, source=source(row["bench"]), status=status,
                     pending=f"{config}:spec:{row['name']}" in pending,
                     values=[(w, v) for w, v, _ in values.get(row["name"], [])],
                     worst=None, where="", typical="", reason="", runs=[])
        if entry["values"]:
            where, value = worst(entry["values"], row["min"], row["max"])
            listed = table[row["about"]]["Worst"]
            if listed and not math.isclose(float(listed), value, rel_tol=2e-4, abs_tol=1e-12):
                raise DatasheetError(f"{config}:{row['name']}: worst {value} differs from the "
                                     f"table's {listed}")
            entry.update(worst=value, where=where, typical=typical(entry["values"]))
        else:
            entry["reason"] = items.get(row["name"], {}).get("text", "")
            entry["runs"] = bench_runs(spec_dir, row["bench"], row["figure"])
        out.append(entry)
    return out, report


# RECORDS

def read_records(path):
    if not os.path.isfile(path):
        return None
    try:
        with open(path) as fh:
            records = json.load(fh)
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    for key in ("run", "records"):
        if key not in records:
            raise DatasheetError(f"{path}: no {key}")
    return records


def residual_seeds(run_dir):
    """Seeded residual of the run: {corner: {code: {seed: value or reason}}}."""
    spec_dir = os.path.join(run_dir, "deveddy", "spec")
    out = {}
    for code in (0, 8):
        for where, v, why in bench_runs(spec_dir, "residual", f"residual_c{code}_signed_pct"):
            m = re.match(r"^(\w+) sample (\d+)$", where)
            if m:
                cell = fmt(v) if v is not None else (why if code == 0 else "")
                out.setdefault(m.group(1), {}).setdefault(code, {})[int(m.group(2))] = cell
    return out


# WRITING

def md_table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        lines.append("| " + " | ".join(str(c).replace("|", "/") for c in r) + " |")
    return "\n".join(lines)


def write_sheet(out, entries, runs, records, seeds, pending, corners):
    w = []
    w.append("# deveddy datasheet\n")
    w.append("Generated by doc/datasheet.py (`make datasheet`) from the sign-off run and the model "
             "records named under Runs. Edit the generator, not this file.\n")
    w.append(
        "Deveddy is an eddy-current displacement front end for an industrial microcontroller, "
        "built on SKY130 at transistor level. A pMOS cross-coupled LC oscillator excites two "
        "off-chip coils (sensor and reference, 100 nH each) near 120 MHz. Each coil node drives a "
        "capacitor into a passive current mixer clocked in quadrature and an RC feedback TIA. The "
        "sensor channel also takes the current of an equal capacitor from the anti-phase "
        "reference node, so only the inductance change reaches its mixer (sensor offset "
        "compensation). The MCU reads two baseband voltages whose ratio is the change:\n")
    w.append("D = V(VOSP,VOSN) / V(VORP,VORN) = dL / (beta L0)\n")
    w.append("with beta = 0.05 in range A and 0.2 in range B. D = +-1 is full scale (FS), and D > 0 "
             "for dL > 0.\n")
    w.append("![D against dL](d_vs_dl.png)\n")

    w.append("## Pins\n")
    w.append(md_table(["Pin", "Direction", "Level", "Function"],
                      [(p,) + PINS[p] for p in ports(os.path.join(ROOT, "cells", "deveddy.spice"))]))
    w.append("")

    w.append("## Operating conditions\n")
    w.append(md_table(["Condition", "Value"], CONDITIONS))
    w.append("")
    w.append("Every figure is taken at three corners. Rows marked temp=-40 and temp=85 were also "
             "run at both ends of the temperature range at each process.\n")
    w.append(md_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "res, cap"],
                      [(c["name"], c["process"], c["vdd"], c["temp"],
                        f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}") for c in corners]))
    w.append("")

    w.append("## Runs\n")
    w.append(md_table(["Run", "Command", "signoff", "Verdict", "Commit", "Date", "Sources"], runs))
    w.append("")
    w.append("Sources: the run's source files (report.json lists each with its SHA-256) compared "
             "with the commit; files that the run built itself (GDS, extraction) are not in git.\n")

    w.append("## Figures\n")
    w.append("Typical is the tt corner, at both temperatures where the row asks for them. Worst is "
             "the value with the least margin to its limit, and Where is its corner. Source says "
             "what the testbench simulated:\n")
    for name, what in SOURCES.items():
        w.append(f"- {name}: {what}")
    w.append("")
    body = []
    for e in entries:
        status = e["status"] + (", on the pending list" if e["pending"] else "")
        worst_cell = fmt(e["worst"]) if e["worst"] is not None else "not measured"
        body.append((e["about"], limit_text(e), e["unit"], e["typical"], worst_cell, e["where"],
                     status, e["source"], e["config"]))
    w.append(md_table(["Row", "Limit", "Unit", "Typical (tt)", "Worst", "Where", "Status",
                       "Source", "Run"], body))
    w.append("")

    missing = [e for e in entries if e["worst"] is None]
    if missing:
        w.append("### Rows with no figure\n")
        w.append("signoff gives a row a figure only when every one of its runs gives one. What each "
                 "run printed is listed as the run left it.\n")
        for e in missing:
            # signoff's text goes on to name the first failed run's log, which is not kept
            reason = e["reason"].split(":")[0] if e["reason"] else "no value"
            text = f"- {e['name']} ({e['config']}): {reason}."
            got = [f"{where} {fmt(v)}" for where, v, _ in e["runs"] if v is not None]
            lost = [f"{where} ({why})" for where, v, why in e["runs"] if v is None]
            if got and len(got) <= 6:
                text += f" Runs with a figure ({e['unit']}): {', '.join(got)}."
            elif got:
                vals = [v for _, v, _ in e["runs"] if v is not None]
                text += (f" {len(got)} runs gave a figure, from {fmt(min(vals))} to "
                         f"{fmt(max(vals))} {e['unit']}.")
            if lost:
                text += f" No figure: {', '.join(lost)}."
            w.append(text)
        w.append("")

    open_keys = sorted(k for k in pending if ":" not in k or not k.split(":")[0] in CONFIGS)
    w.append("### Not met\n")
    w.append("These rows and parts stand on the pending list, so the sign-off verdict is OPEN and "
             "no release is cut:\n")
    for e in entries:
        if e["pending"]:
            key = f"{e['config']}:spec:{e['name']}"
            w.append(f"- {e['name']}: {pending[key]}")
    for k in open_keys:
        w.append(f"- {k}: {pending[k]}")
    w.append("")

    w.append("## Seeded records\n")
    w.append("Offset residual over the 8 mismatch seeds, in % of range-A full scale, from the run "
             "above (rows residual and residual_code0). \"not settled\": the first state's ratio "
             "moved by more than 0.1% of full scale between the halves of its window, so the run "
             "gives no figure and the row counts it as a miss.\n")
    seed_rows = []
    for c in ("tt", "ss_cold", "ff_hot"):
        for code in (0, 8):
            cells = seeds.get(c, {}).get(code, {})
            seed_rows.append([c, code] + [cells.get(k, "") for k in range(1, 9)])
    w.append(md_table(["Corner", "Code"] + [f"seed {k}" for k in range(1, 9)], seed_rows))
    w.append("")
    w.append("The ratiometric figure over the mismatch seeds is not part of the sign-off run "
             "(the specification's row is nominal). It was run on transistors by `make corners "
             "MC=1 BENCHES=ratiometric` and is recorded in \"Corners beyond the locked ones\" "
             "(section Seeded ratiometric record).\n")
    seeded = [r for r in (records or {}).get("records", []) if r.get("group") == "seeded"]
    if seeded:
        w.append("From model cards fitted at each seed, each held against that seed's transistor "
                 "residual at code 0:\n")
        w.append(records_table(seeded))
    else:
        w.append("The model records hold no figure at the mismatch seeds.")
    w.append("")

    w.append("## Model records\n")
    if records is None:
        w.append("None: the generator was given no model records (`make records` writes them).\n")
    else:
        run = records["run"]
        w.append(f"Made by `make records` on commit {run.get('commit', 'not given')} "
                 f"({run.get('date', 'date not given')}), with the model cards "
                 f"{', '.join(run.get('cards', [])) or 'not named'}. Each record is compared with "
                 f"the transistor point named beside it, from the sign-off run above; the error is "
                 f"model minus transistors, in % of full scale.\n")
        for group, title in (("transfer", "Transfer and INL, 41 steps"),
                             ("codes", "D over the bias codes"),
                             ("tone", "Bias-current tone"),
                             ("seeded", None)):
            recs = [r for r in records["records"] if r.get("group") == group]
            if recs and title:
                w.append(f"### {title}\n")
                w.append(records_table(recs))
                w.append("")
        for text in records.get("notes", []):
            w.append(f"- {text}")
        if records.get("failures"):
            w.append("\nFailures of that run:\n")
            for text in records["failures"]:
                w.append(f"- {text}")
        w.append("")

    w.append("## Plots\n")
    w.append("Start-up envelope after EN rises, code 0, range A, every corner:\n")
    w.append("![start-up](startup.png)\n")
    w.append("Mixer clock against the tank, code 0, tt:\n")
    w.append("![clock](clock.png)\n")
    w.append("The drawn core (comparator, mixer switches, capacitor array):\n")
    w.append("![comp](comp_layout.png) ![mixsw](mixsw_layout.png) ![caps](caps_layout.png)\n")
    with open(out, "w") as fh:
        fh.write("\n".join(w).rstrip("\n") + "\n")


def records_table(recs):
    body = []
    for r in recs:
        cmp = r.get("compare") or {}
        missing = "no figure" if cmp else ""
        body.append((r["name"], r.get("where", ""), fmt(r["value"]), r.get("unit", ""),
                     cmp.get("point", "none"),
                     fmt(cmp["transistor"]) if cmp.get("transistor") is not None else missing,
                     fmt(cmp.get("model")),
                     fmt(cmp["error"]) if cmp.get("error") is not None else missing))
    return md_table(["Record", "Where", "Model", "Unit", "Transistor point", "Transistors",
                     "Model there", "Error (% FS)"], body)


# MAIN

def main(argv=None):
    ap = argparse.ArgumentParser(prog="doc/datasheet.py")
    ap.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff"),
                    help="folder of the last signoff run (holds deveddy/, comp/, mixsw/, caps/)")
    ap.add_argument("--commit", help="commit that the run was made on (checked against its sources)")
    ap.add_argument("--date", help="date of the run")
    ap.add_argument("--records", default=os.path.join(HERE, "records.json"))
    ap.add_argument("--out", default=os.path.join(HERE, "datasheet.md"))
    args = ap.parse_args(argv)
    try:
        pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
        entries, runs = [], []
        for config in CONFIGS:
            rows, report = figure_rows(config, args.run, pending)
            entries += rows
            if args.commit:
                checked, skipped = verify_commit(report, args.commit)
                sources = f"{checked} equal to the commit, {skipped} built by the run"
            else:
                sources = "not checked"
            runs.append((config, f"signoff run signoff/{config}.toml", report["version"],
                         report["verdict"], args.commit or "not given", args.date or "not given",
                         sources))
        records = read_records(args.records)
        if records is not None:
            r = records["run"]
            runs.append(("records", "make records", "", "", r.get("commit", "not given"),
                         r.get("date", "not given"), ""))
        seeds = residual_seeds(args.run)
        corners = corners_of(os.path.join(ROOT, "signoff", "deveddy.toml"))
        write_sheet(args.out, entries, runs, records, seeds, pending, corners)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1

    where = f"commit {args.commit or 'not given'}, {args.date or 'date not given'}"
    for e in entries:
        if not e["values"]:
            print(f"{e['config']}:{e['name']}  not measured  [{e['source']}; {e['config']} run, "
                  f"{where}]")
        for w_, v in e["values"]:
            print(f"{e['config']}:{e['name']}  {w_}  {fmt(v)} {e['unit']}  [{e['source']}; "
                  f"{e['config']} run, {where}]")
    for r in (records or {}).get("records", []):
        cmp = r.get("compare") or {}
        extra = ""
        if cmp:
            got = fmt(cmp["transistor"]) if cmp.get("transistor") is not None else "no figure"
            extra = f"; transistors {got} at {cmp['point']}"
        print(f"records:{r['name']}  {r.get('where', '')}  {fmt(r['value'])} {r.get('unit', '')}  "
              f"[model{extra}; make records, commit {records['run'].get('commit', 'not given')}]")
    print(f"datasheet: wrote {os.path.relpath(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
