"""The model's equations in Python, as model/deveddy.va has them, for the fit and its tests."""
import math

import numpy as np


class FitError(Exception):
    """A fit or block run that cannot give an answer: missing or garbled output, no solution."""


# Application parameters of the sensor head (benches/sensorhead.spice)
APPLICATION = {"lscale": 100e-9, "q": 20.0, "fq": 126e6, "cpin": 0.3e-12, "lbond": 1.5e-9}


def coil_admittance(w, l, q=20.0, fq=126e6, cpin=0.3e-12, lbond=1.5e-9):
    """Admittance of a coil seen at the die pad: L with R = 2 pi fq L / q, the pin capacitance at
    the coil side, the bond wire."""
    w = np.asarray(w, dtype=float)
    r = 2 * math.pi * fq * l / q
    y_pin = 1j * w * cpin + 1 / (r + 1j * w * l)
    return 1 / (1j * w * lbond + 1 / y_pin)


def node_admittance(w, l, cn, gn, app=APPLICATION):
    return coil_admittance(w, l, app["q"], app["fq"], app["cpin"], app["lbond"]) + gn + 1j * w * cn


def series(ya, yb):
    return ya * yb / (ya + yb)


def frequency(ls, lr, ct, cns, cnr, gns, gnr, app=APPLICATION, steps=8):
    """f from Im(Y_t + Y_s Y_r / (Y_s + Y_r)) = 0 with Y_t = j w ct, by the model's iteration."""
    w = 1 / math.sqrt((ls + lr + 2 * app["lbond"]) * ct)
    for _ in range(steps):
        b = series(node_admittance(w, ls, cns, gns, app), node_admittance(w, lr, cnr, gnr, app)).imag
        w = w * math.sqrt(max(-b / (w * ct), 1e-3))
    return w / (2 * math.pi)


def split(w, ls, lr, cns, cnr, gns, gnr, ad, app=APPLICATION):
    """Node phasors (V_s, V_r) for a differential amplitude ad, phase reference V_s - V_r."""
    ys = node_admittance(w, ls, cns, gns, app)
    yr = node_admittance(w, lr, cnr, gnr, app)
    return ad * yr / (ys + yr), -ad * ys / (ys + yr)


def amplitude(itail, asat, rp):
    return asat * math.tanh((2 / math.pi) * itail * rp / asat)


def lo_phase(ad, phi8, phi0, a8, a0):
    return phi8 + (phi0 - phi8) * math.log(ad / a8) / math.log(a0 / a8)


def gap_current(p, channel, ad):
    """The clock-gap current at a channel's input: igs0 + igs1 A_d + igs2 A_d^2 for the sensor
    (channel "s"), igr0 for the reference ("r")."""
    if channel == "r":
        return p.get("igr0", 0.0)
    return p.get("igs0", 0.0) + (p.get("igs1", 0.0) + p.get("igs2", 0.0) * ad) * ad


def ratio(p, lsen=1.025, lref=1.0, code=8, rng=0, ibias=None):
    """D of the model card p (a dict of the Verilog-A parameters) at static pins, as the
    Verilog-A model computes it at its operating point. Returns a dict of its inner figures."""
    app = {k: p.get(k, APPLICATION[k]) for k in APPLICATION}
    ls, lr = lsen * app["lscale"], lref * app["lscale"]
    scale = 1.0 if ibias is None else ibias / p["ibnom"]
    itail = (p["i0"] + code * p["istep"]) * scale
    f = frequency(ls, lr, p["ct"], p["cns"], p["cnr"], p["gns"], p["gnr"], app)
    w = 2 * math.pi * f
    ad = amplitude(itail, p["asat"], p["rp"])
    vs, vr = split(w, ls, lr, p["cns"], p["cnr"], p["gns"], p["gnr"], ad, app)
    phi = lo_phase(ad, p["phi8"], p["phi0"], p["a8"], p["a0"])
    cref = p["crefb"] if rng else p["crefa"]
    ck = p["ckb"] if rng else p["cka"]
    rot_s = np.exp(1j * math.radians(phi - p.get("phig", 0.0) - p["thetas"]))
    rot_r = np.exp(1j * math.radians(phi - p.get("phig", 0.0) - p["thetar"]))
    i_s = 4 * f * p.get("gs", 1.0) * ((p["cin"] * vs + p["csoc"] * vr) * rot_s).real
    i_r = 4 * f * p.get("gr", 1.0) * ((ck * vs - cref * vr) * rot_r).real
    i_s += gap_current(p, "s", ad)
    i_r += gap_current(p, "r", ad)
    vos = p["rts"] * i_s + p["voffs"]
    vor = p["rtr"] * i_r + p["voffr"]
    if abs(vor) < 1e-6:
        raise FitError("reference output of the model is zero: no ratio")
    return {"d": vos / vor, "f": f, "ad": ad, "vs": vs, "vr": vr, "phi": phi,
            "is": i_s, "ir": i_r, "vos": vos, "vor": vor}
