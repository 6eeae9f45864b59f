import re
import sys
from collections import OrderedDict

# Magic extracts every finger of a MOSFET as a device of its own. A whole-circuit transient costs
# time by the device, so the fingers that share model, gate, body, length and the same two
# diffusion nets are put back into one device with nf fingers; every wire capacitor stays.

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def params(text):
    out = OrderedDict()
    for key, value in re.findall(r"(\w+)=(\S+)", text):
        out[key] = float(value)
    return out


def merge(lines):
    groups = OrderedDict()
    order = []
    for line in lines:
        m = MOS.match(line)
        if not m:
            order.append(line)
            continue
        name, drain, gate, source, body, model, rest = m.groups()
        p = params(rest)
        if set(p) - set(SUMMED) - {"l", "nf", "m"} or p.get("m", 1) != 1:
            raise SystemExit(f"merge: unexpected parameters in {line.strip()}")
        key = (model, gate, body, p["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "nf": 0,
                           **{k: 0.0 for k in SUMMED}}
            order.append(key)
        g = groups[key]
        swapped = drain != g["drain"]
        g["w"] += p["w"]
        g["ad"] += p["as"] if swapped else p["ad"]
        g["as"] += p["ad"] if swapped else p["as"]
        g["pd"] += p["ps"] if swapped else p["pd"]
        g["ps"] += p["pd"] if swapped else p["ps"]
        g["nf"] += int(p.get("nf", 1))
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, body, length, _ = item
        g = groups[item]
        out.append(f"{g['name']} {g['drain']} {gate} {g['source']} {body} {model} "
                   f"w={g['w']:.6g} l={length:.6g} nf={g['nf']} ad={g['ad']:.6g} as={g['as']:.6g} "
                   f"pd={g['pd']:.6g} ps={g['ps']:.6g}\n")
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as fh:
        lines = fh.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge: no subcircuit in {argv[1]}", file=sys.stderr)
        return 1
    merged = merge(lines)
    with open(argv[2], "w") as fh:
        fh.write("* fingers merged by layout/merge.py from " + argv[1] + "\n")
        fh.writelines(merged)
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in merged if MOS.match(line))
    print(f"merge: {argv[1]}: {before} MOSFETs -> {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
