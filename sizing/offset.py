"""Op-amp input offset by device: `python3 sizing/offset.py [CORNER ...] [--cells FILE] [--top N]`.

Every MOSFET and res_high_po of cells/opamp.spice gets a 0 V source at its gate or in series. At the
opamp_dc operating point, the output from each source, referred to the input, times the kit's
matching sigma of that device (Vt, or the body's sheet resistance) is its share of the offset
sigma. Prints the largest shares and the root sum of squares of all, for each corner.
"""
import math
import os
import re
import subprocess
import sys
import tempfile

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
PELGROM = {  # the kit's sw_mm_vth0_*, V um
    "sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
}
RES_MM = 2.06e-2    # sw_mm_sky130_fd_pr__res_high_po, of the body's sheet resistance, um
CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27, "res_typical__cap_typical"),
    "ss_cold": ("ss", "high", "high", 1.7, -40, "res_high__cap_high"),
    "ff_hot": ("ff", "low", "low", 1.9, 85, "res_low__cap_low"),
}
FREQ = 0.1          # Hz, far below the dominant pole


def header(corner):
    """The model set that signoff loads for the corner, with mismatch off."""
    proc, res, cap, vdd, temp, rescap = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{proc}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_resistors", "models_capacitors",
                 "models_diodes"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines += [f".include {COMBINED}/corners/{proc}.spice",
              f".include {COMBINED}/corners/{proc}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return lines


def instrument(text):
    """The cells with a 0 V source in series with every MOSFET gate and every res_high_po;
    returns the netlist and a list of (subcircuit, name, kind, sigma)."""
    out, devices, path = [], [], None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            path = low.split()[1]
        elif low.startswith(".ends"):
            path = None
        words = line.split()
        if not path or not words or not words[0].lower().startswith("x") or len(words) < 5:
            out.append(line)
            continue
        name, model = words[0].lower(), words[5] if len(words) > 5 else ""
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        if model in PELGROM:
            w, l = float(params["w"]), float(params["l"])
            gate = words[2]
            words[2] = f"g_{name}"
            out.append(" ".join(words))
            out.append(f"vstep_{name} g_{name} {gate} 0")
            devices.append((path, name, "vt", PELGROM[model] / math.sqrt(w * l)))
        elif words[4] == "sky130_fd_pr__res_high_po":
            w, l = float(params["w"]), float(params["l"])
            top = words[1]
            words[1] = f"r_{name}"
            out.append(" ".join(words))
            out.append(f"vstep_{name} {top} r_{name} 0")
            devices.append((path, name, "r", RES_MM / math.sqrt(w * l)))
        else:
            out.append(line)
    return "\n".join(out) + "\n", devices


def run(corner, cells):
    """Shares at the corner, largest first: (share, device, kind, gain, sigma), the gain in V of
    input offset per V of Vt or per unit of relative body change.

    Small-signal at one operating point, not DC steps: a stepped operating point can land on
    another solution of this high-gain loop. A resistor's body change of 1 is a source of
    I x Rbody in series with it."""
    with open(cells) as fh:
        netlist, devices = instrument(fh.read())
    inst = {"opamp_core": "xdut.xcore", "opamp_cms": "xdut.xcms"}
    deck = ["* offset budget"] + header(corner) + [
        ".include cells.spice",
        "VDD vdd 0 {vdd}", "IIREF iref 0 10u",
        "XDUT vdd 0 iref inp inn outp outn opamp",
        "LP inp fp 1e12", "VBP fp outn 0", "LN inn fn 1e12", "VAN fn outp 0",
        "CP inp acp 1", "CN inn acn 1", "VACP acp 0 0 ac 0.5", "VACN acn 0 0 ac 0.5 180",
        ".control", "set num_threads=1", "op"]
    for path, name, kind, sigma in devices:
        if kind == "r":
            where = f"{inst[path]}.{name}"
            deck += [f"let drop = i(v.{where[:-len(name)]}vstep_{name})"
                     f"*@r.{where}.rbody[resistance]", f"echo \"drop {where} $&drop\""]
    deck += [f"ac lin 1 {FREQ} {FREQ}", "let vod = mag(v(outp)-v(outn))",
             "echo \"input $&vod\"", "alter @vacp[acmag] = 0", "alter @vacn[acmag] = 0"]
    for path, name, kind, sigma in devices:
        step = f"{inst[path]}.vstep_{name}"
        deck += [f"alter @v.{step}[acmag] = 1", f"ac lin 1 {FREQ} {FREQ}",
                 "let vod = mag(v(outp)-v(outn))", f"echo \"dev {inst[path]}.{name} $&vod\"",
                 f"alter @v.{step}[acmag] = 0"]
    deck += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, "cells.spice"), "w") as fh:
            fh.write(netlist)
        with open(os.path.join(tmp, "run.sp"), "w") as fh:
            fh.write("\n".join(deck) + "\n")
        log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp, capture_output=True,
                             text=True).stdout
    found = re.search(r"^input (\S+)", log, re.M)
    vod = {m.group(1): float(m.group(2)) for m in re.finditer(r"^dev (\S+) (\S+)", log, re.M)}
    drop = {m.group(1): abs(float(m.group(2))) for m in re.finditer(r"^drop (\S+) (\S+)", log, re.M)}
    if not found or len(vod) != len(devices):
        raise SystemExit(f"offset: {corner}: no operating point or AC run (see ngspice)")
    shares = []
    for path, name, kind, sigma in devices:
        key = f"{inst[path]}.{name}"
        gain = vod[key] / float(found.group(1)) * (drop[key] if kind == "r" else 1.0)
        shares.append((gain * sigma, key, kind, gain, sigma))
    return sorted(shares, reverse=True)


def main(argv):
    cells, top, corners = "cells/opamp.spice", 12, []
    args = iter(argv)
    for arg in args:
        if arg == "--cells":
            cells = next(args)
        elif arg == "--top":
            top = int(next(args))
        else:
            corners.append(arg)
    for corner in corners or ["tt"]:
        shares = run(corner, cells)
        total = math.sqrt(sum(s[0] ** 2 for s in shares))
        print(f"{corner}: input offset sigma {total * 1e3:.4f} mV")
        for share, key, kind, gain, sigma in shares[:top]:
            unit = "mV" if kind == "vt" else "%"
            scale = 1e3 if kind == "vt" else 1e2
            print(f"  {key:<24} {share * 1e3:8.4f} mV   sigma {sigma * scale:7.4f} {unit:<2}"
                  f"  gain {gain if kind == 'vt' else gain * 1e3 / 1e2:8.4f}"
                  f" {'mV/mV' if kind == 'vt' else 'mV/%'}")


if __name__ == "__main__":
    main(sys.argv[1:])
