"""Capacitor values read from the simulated netlist, with the kit's cap_mim_m3_1 formula."""
import os
import re

from .tank import FitError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with its scale suffix (units after the suffix are ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise FitError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """The element lines of subcircuit name (the last definition, as SPICE takes it)."""
    found = None
    lines = logical_lines(text)
    for i, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            for inner in lines[i + 1:]:
                if inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            else:
                raise FitError(f"subcircuit {name} has no .ends")
            found = body
    if found is None:
        raise FitError(f"subcircuit {name} not in the netlist")
    return found


def mim_constants(header_text):
    """(ca, dw) of cap_mim_m3_1 at the header's corner: C = ca (w + dw)(l + dw), w and l in um."""
    m = re.search(r"^\s*\.include\s+(\S*parameters_cap_\w+\.spice)", header_text, re.M | re.I)
    if not m:
        raise FitError("header does not include the kit's capacitor parameters")
    path = m.group(1).strip("'\"")
    if not os.path.isfile(path):
        raise FitError(f"no file {path}")
    factor = re.search(r"^\s*\.param\s+corner_factor\s*=\s*([-\d.eE+]+)", header_text, re.M | re.I)
    if not factor:
        raise FitError("header does not set corner_factor")
    corner_factor = float(factor.group(1))
    text = open(path).read()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        p = re.search(rf"^\s*\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.M | re.I)
        if not p:
            raise FitError(f"{path}: no {name}")
        expr = p.group(1)
        if not re.fullmatch(r"[\d.eE+\-*\s]*corner_factor[\d.eE+\-*\s]*|[\d.eE+\-*\s]*", expr):
            raise FitError(f"{path}: {name} is not a plain expression: {expr}")
        values[name] = eval(expr, {"__builtins__": {}}, {"corner_factor": corner_factor})
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim(w, l, ca, dw, mult=1.0):
    return mult * ca * (w + dw) * (l + dw)


def pair_capacitance(lines, ca, dw):
    """{frozenset((a, b)): C} of every capacitor of a subcircuit body: MIM instances and plain C."""
    out = {}
    for line in lines:
        words = line.split()
        name = words[0].lower()
        params = {}
        for word in words[1:]:
            if "=" in word:
                k, v = word.split("=", 1)
                params[k.lower()] = v
        plain = [wd for wd in words[1:] if "=" not in wd]
        if name.startswith("x") and plain[-1].lower() == "sky130_fd_pr__cap_mim_m3_1":
            if "w" not in params or "l" not in params:
                raise FitError(f"MIM instance without w or l: {line}")
            mult = number(params.get("m", "1")) * number(params.get("mult", "1"))
            c = mim(number(params["w"]), number(params["l"]), ca, dw, mult)
            a, b = plain[0], plain[1]
        elif name.startswith("c"):
            if len(plain) < 3:
                raise FitError(f"capacitor without a value: {line}")
            a, b, c = plain[0], plain[1], number(plain[2])
        else:
            continue
        key = frozenset((a.lower(), b.lower()))
        out[key] = out.get(key, 0.0) + c
    return out


def between(caps, a, b):
    return caps.get(frozenset((a.lower(), b.lower())), 0.0)


def read_capacitors(netlist_text, header_text):
    """cin, csoc, crefa, crefb, cka, ckb from the caps and lincomp subcircuits, wiring included."""
    ca, dw = mim_constants(header_text)
    caps = pair_capacitance(subckt(netlist_text, "caps"), ca, dw)
    lin = pair_capacitance(subckt(netlist_text, "lincomp"), ca, dw)
    values = {
        "cin": between(caps, "LSEN", "XS"),
        "csoc": between(caps, "LREF", "XS"),
        "crefa": between(caps, "LREF", "XR"),
        # range B: the three switched units on YB join XR
        "crefb": between(caps, "LREF", "XR") + between(caps, "LREF", "YB"),
        "cka": between(lin, "LSEN", "YA"),
        "ckb": between(lin, "LSEN", "YB"),
    }
    for k, v in values.items():
        if not v > 0:
            raise FitError(f"{k}: no capacitor found in the netlist")
    return values, (ca, dw)
