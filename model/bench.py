"""The model bench: fit at this corner, the model's D at +FS/2 (range A, code 8), and one
whole-circuit transient of the same state for comparison. Run by signoff as a command bench."""
import concurrent.futures
import os
import re
import sys

from meas import MeasureError
from meas import post
from meas.wave import read_wrdata

from . import fit
from .tank import FitError, ratio

# +FS/2 in range A: 102.5 nH on the sensor coil
LSEN_HALF = 1.025
LREF = 1.0
TOP_TIME = 1.0e-6

TOP_BODY = f"""
.include {fit.ROOT}/benches/nodeset.spice
.option reltol=1e-4 klu
.param kickscale=1
XEN EN pin s0=1 s1=1 s2=1 s3=1
XRG RANGE pin
XB3 B3 pin s0=1 s1=1 s2=1 s3=1
XB2 B2 pin
XB1 B1 pin
XB0 B0 pin
XLS LSEN VDD 0 coil lc={LSEN_HALF * 100}n
""" + fit.CONTROL.format(body=f"""
save v(vs) v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.lo) v(vdd) v(xb0.p) v(xb1.p) v(xb2.p) v(xb3.p) v(xrg.p)
tran 0.1n {TOP_TIME} 0 0.2n
let vos = v(vosp)-v(vosn)
let vor = v(vorp)-v(vorn)
let tank = v(lsen)-v(lref)
let lo = v(xdut.lo)
let pins = (v(xb0.p)+2*v(xb1.p)+4*v(xb2.p)+8*v(xb3.p)+16*v(xrg.p))/v(vs)
let steps = 0*v(vdd)+1
wrdata top.dat vos vor v(vosp) v(vosn) v(vorp) v(vorn) tank v(lsen) v(lref) lo v(vdd) steps pins
""")


def top_deck(setting):
    return fit.deck(setting, "model_top: the whole circuit at +FS/2, range A, code 8", TOP_BODY,
                    ("cells/tia.spice", "cells/deveddy.spice", "benches/sensorhead.spice",
                     "benches/pins.spice", "benches/top.spice"))


def transistor_ratio(setting):
    """D of the whole-circuit run, by the measurement code of the linearity benches."""
    try:
        w = read_wrdata(setting.dir / "top.dat", post.TOP_COLUMNS)
        segs = post.top_segments(w)
        if [(s[2], s[3], s[4]) for s in segs] != [(1, 8, 0)]:
            raise MeasureError(f"expected one state at code 8, range A, found {segs}")
        d, ta, tb = post.ratio_at(w, segs[0])
        rises = post.core.crossings(w["time"], w["lo"], 0.5 * post._vdd(w), "rise")
        r = rises[(rises >= ta) & (rises <= tb)]
        f = (len(r) - 1) / (r[-1] - r[0])
        amp = post.core.amplitude(w["time"], w["tank"], ta, tb)
    except MeasureError as exc:
        raise FitError(f"whole-circuit run: {exc}") from None
    return d, f, amp


MODEL_DECK = """model_op: the fitted Verilog-A model at +FS/2, range A, code 8
.include {card}
.include {root}/benches/pins.spice
VSUP VDD 0 {vdd}
XIB IBIAS ibias
VEN EN 0 {vdd}
VRG RANGE 0 0
VB3 B3 0 {vdd}
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0
VLS LSEN 0 {lsen}
VLR LREF 0 {lref}
N1 VDD 0 IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN deveddy_model
CL1 VOSP 0 4p
CL2 VOSN 0 4p
CL3 VORP 0 4p
CL4 VORN 0 4p
.control
pre_osdi {osdi}
op
let vos = v(vosp)-v(vosn)
let vor = v(vorp)-v(vorn)
echo "@@ vos $&vos"
echo "@@ vor $&vor"
.endc
.end
"""


def model_ratio(setting, card, osdi, lsen=LSEN_HALF, lref=LREF):
    text = MODEL_DECK.format(card=card, root=fit.ROOT, vdd=setting.vdd, lsen=lsen, lref=lref,
                             osdi=osdi)
    log = fit.run(setting, "model_op", text, [])
    found = dict(re.findall(r"^@@ (vos|vor) (\S+)\s*$", log.read_text(), re.M))
    try:
        vos, vor = float(found["vos"]), float(found["vor"])
    except (KeyError, ValueError):
        raise FitError("model_op: no output voltages in its log") from None
    if abs(vor) < 1e-3:
        raise FitError(f"model_op: reference output {vor:.3g} V, no ratio")
    return vos / vor, vos, vor


def main():
    try:
        setting = fit.Setting()
        setting.dir.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            # the run's measurement checks the state it reached (tank amplitude, output range,
            # settling), so a transient operating point may stand
            top = pool.submit(fit.run, setting, "model_top", top_deck(setting), ["top.dat"], True)
            p, figures = fit.fit(setting, jobs=2)
            top.result()
        card = setting.dir / "deveddy.model"
        fit.write_card(card, p)
        osdi = fit.compile_model(setting)
        d_model, vos, vor = model_ratio(setting, card, osdi)
        # the deck's 10 Mohm beside the pin takes its share of the 10 uA, as in the block runs
        pin = 10e-6 * 10e6 / (p["rib"] + 10e6)
        d_python = ratio(p, LSEN_HALF, LREF, ibias=pin)["d"]
        if abs(d_python - d_model) > 1e-4:
            raise FitError(f"compiled model reads {d_model:.5f}, its equations {d_python:.5f}")
        d_tr, f_tr, amp_tr = transistor_ratio(setting)
    except FitError as exc:
        print(f"model.bench: {exc}", file=sys.stderr)
        return 1
    cpu = os.times()
    for k in fit.CARD_ORDER:
        if k not in fit.FIXED:
            fit.emit(k, p[k])
    for k, v in figures.items():
        fit.emit(k, v)
    fit.emit("vos_model_mv", 1e3 * vos)
    fit.emit("vor_model_mv", 1e3 * vor)
    fit.emit("f_top_mhz", 1e-6 * f_tr)
    fit.emit("tank_top_v", amp_tr)
    fit.emit("d_transistors", d_tr)
    fit.emit("ratio_half", d_model)
    fit.emit("err_pct", 100 * abs(d_model - d_tr))
    for name, seconds in fit.CPU.items():
        fit.emit(f"cpu_{name}_s", seconds)
    fit.emit("cpu_s", cpu.children_user + cpu.children_system + cpu.user + cpu.system)
    return 0


if __name__ == "__main__":
    sys.exit(main())
