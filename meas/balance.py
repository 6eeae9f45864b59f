"""Capacitance balance of the comparator's slow node pairs in its extracted netlist.

`python3 -m meas.balance NETLIST` prints, for each pair, the difference of the two nets' totals in
fF and the worst difference of all pairs. A net's total is every extracted capacitor on it
(couplings summed per net, whatever the other net) plus the junctions of the MOSFET drains and
sources on it, from their areas and perimeters.
"""
import re
import sys

from . import MeasureError

PAIRS = (("outm", "outp"), ("lim", "lip"), ("lp", "lm"), ("pip", "pin"), ("xp", "xn"))
# Zero-signal junction capacitance at mid-supply (tt), read from the kit's models with a one-line
# .ac: fF/um2 of area and fF/um of perimeter.
JUNCTION = {"n": (0.95, 0.037), "p": (0.58, 0.074)}
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "": 1.0}


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise MeasureError(f"not a number: {text}")
    unit = m.group(2).lower()
    if unit.startswith("meg"):
        return float(m.group(1)) * 1e6
    return float(m.group(1)) * SCALE.get(unit[:1], 1.0)


def subckt_lines(text, cell):
    """The element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        low = line.lower()
        if low.startswith(".subckt") and low.split()[1] == cell:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            return lines
        if inside and line and not line.startswith("*"):
            lines.append(line)
    raise MeasureError(f"no subcircuit {cell}")


def net_capacitance(lines):
    """{net (lower case): total in fF} from capacitors and MOSFET junctions."""
    total = {}

    def add(net, value):
        net = net.lower()
        total[net] = total.get(net, 0.0) + value

    for line in lines:
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("c") and len(fields) >= 4:
            a, b, value = fields[1], fields[2], number(fields[3]) * 1e15
            if a.lower() != b.lower():
                add(a, value)
                add(b, value)
        elif name.startswith(("x", "m")):
            model = next((f for f in fields if "fet" in f.lower()), None)
            if model is None:
                continue
            params = dict(f.lower().split("=", 1) for f in fields if "=" in f)
            kind = "p" if "pfet" in model.lower() else "n"
            area, side = JUNCTION[kind]
            drain, source = fields[1], fields[3]
            add(drain, area * number(params.get("ad", "0")) + side * number(params.get("pd", "0")))
            add(source, area * number(params.get("as", "0")) + side * number(params.get("ps", "0")))
    return total


def balance(text, cell="comp", pairs=PAIRS):
    """[(a, b, C_a, C_b)] for each pair, in fF."""
    total = net_capacitance(subckt_lines(text, cell))
    out = []
    for a, b in pairs:
        if a not in total or b not in total:
            raise MeasureError(f"net {a if a not in total else b} not in the netlist")
        out.append((a, b, total[a], total[b]))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m meas.balance NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            rows = balance(fh.read())
    except (OSError, MeasureError) as exc:
        print(f"meas.balance: {exc}", file=sys.stderr)
        return 1
    worst = 0.0
    for a, b, ca, cb in rows:
        print(f"{a}_ff = {ca:.4f}")
        print(f"{b}_ff = {cb:.4f}")
        print(f"{a}_{b}_diff_ff = {ca - cb:.4f}")
        worst = max(worst, abs(ca - cb))
    print(f"worst_ff = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
