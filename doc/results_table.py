import os
import re
import sys
import tomllib

# What each testbench simulates: the drawn core extracted (comp, mixsw, caps) and the rest as
# schematics, the drawn cells alone, or schematics alone.
JUDGED = {
    "startup": "extracted core", "quad": "extracted core", "residual": "extracted core",
    "ratiometric": "extracted core", "lin_a": "extracted core", "lin_b": "extracted core",
    "power": "extracted core", "noise": "extracted core", "comp_start": "extracted",
    "comp_phase": "extracted", "caps_match": "extracted", "comp_balance": "extracted",
    "ron": "extracted", "model": "model, against the extracted core", "stab": "schematic",
    "stab_ref": "schematic",
    "opamp_dc": "schematic", "dac_codes": "schematic",
    "gap_charge": "extracted clock path", "model_fit": "model, fit alone",
}


def rows(path):
    with open(path) as fh:
        lines = [line.rstrip("\n") for line in fh if line.startswith("|")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise SystemExit(f"results_table: a row of {path} does not parse: {line}")
        yield dict(zip(head, cells))


def specs(config):
    """Every [[spec]] of a configuration and of the files it includes: about -> bench."""
    with open(config, "rb") as fh:
        data = tomllib.load(fh)
    out = {}
    if "include" in data:
        out.update(specs(data["include"]))
    for spec in data.get("spec", []):
        out[spec["about"]] = spec["figure"].split(".")[0]
    return out


def main(argv):
    if len(argv) < 3:
        print("usage: python3 doc/results_table.py SIGNOFF_BUILD CONFIG_TOML...", file=sys.stderr)
        return 2
    build, configs = argv[1], argv[2:]
    print("| Row | Limit | Worst | Unit | Where | Status | Judged on |")
    print("|---|---|---|---|---|---|---|")
    for config in configs:
        benches = specs(config)
        name = os.path.splitext(os.path.basename(config))[0]
        table = os.path.join(build, name, "spec", "table.md")
        if not os.path.exists(table):
            raise SystemExit(f"results_table: no {table}")
        for row in rows(table):
            if row["Row"] not in benches:
                raise SystemExit(f"results_table: no row of {config} reads {row['Row']!r}")
            judged = JUDGED.get(benches[row["Row"]])
            if judged is None:
                raise SystemExit(f"results_table: bench {benches[row['Row']]} is not classed")
            status = re.sub(r" (on the schematic|after extraction)", "", row["Status"])
            print(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | "
                  f"{row['Where']} | {status} | {judged} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
