"""Fit of the Verilog-A model (model/deveddy.va) from block runs at the corner in hand.

`python3 -m model.fit` runs as a signoff command bench: it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR, writes deveddy.model and deveddy_va.osdi there and prints
the fitted parameters as `name = number`.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas import core
from meas.wave import read_wrdata

from . import fitting
from .capacitors import read_capacitors, subckt
from .tank import FitError, APPLICATION, gap_current, ratio

ROOT = Path(__file__).resolve().parent.parent
VA = ROOT / "model" / "deveddy.va"
JOBS = 3
# CPU seconds of each ngspice run, by deck name
CPU = {}

# OSCILLATOR RUNS
# the tail codes with equal coils, each state's end
CODES = (0, 5, 8, 15)
CODE_FIRST = 0.35e-6
CODE_STATE = 0.2e-6
# With the comparator: +FS/2 at code 0, then +FS/2, 0 and -FS/2 at code 8 (range A). Code 0 comes
# first because the DAC settles slowly on a step down; the split settles within 50 ns of a step
# up in code or of a coil step.
COIL_ENDS = (0.27e-6, 0.42e-6, 0.58e-6, 0.74e-6)
WINDOW = 100e-9
FS = 5e-9

# CHANNEL RUN
# length (the TIAs' pole is 2.3 MHz at ss_cold), the window at its end, the node harmonics it
# replays
CHANNEL_TIME = 0.6e-6
CHANNEL_WINDOW = 100e-9
HARMONICS = 5

# GAP RUN
# the tail codes again on a tank stand-in with the clock path switching: states of GAP_STATE, the
# first GAP_FIRST for the comparator's start, 5 ps largest step as the gap-charge bench has it
GAP_FIRST = 120e-9
GAP_STATE = 90e-9
GAP_STEP = 5e-12

# card parameters that are set, not fitted: never printed as figures
FIXED = ("lscale", "q", "fq", "cpin", "lbond", "ibnom")
CARD_ORDER = ("lscale", "q", "fq", "cpin", "lbond", "ct", "cns", "cnr", "gns", "gnr", "asat",
              "rp", "i0", "istep", "ibnom", "rib", "cin", "csoc", "crefa", "crefb", "cka", "ckb",
              "phi8", "phi0", "a8", "a0", "thetas", "thetar", "phig", "gs", "gr", "igs0", "igs1",
              "igs2", "igr0", "rts", "rtr", "fps", "fpr", "voffs", "voffr", "vcm")


class Setting:
    """What signoff hands a command bench: the corner's header, the leaf netlist, the run folder."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(k)]
        if missing:
            raise FitError(f"not run by signoff: {', '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.dir = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise FitError(f"no file {p}")


# ---------------------------------------------------------------------------------------------
# SIMULATION

def deck(setting, title, body, extra=()):
    lines = [title, f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {ROOT / p}" for p in extra]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def run(setting, name, text, outputs, transient_op=False):
    """Run one ngspice deck in the run folder; fail on any error or missing output. A transient
    operating point fails the run unless the deck's results check the state it reached."""
    path = setting.dir / f"{name}.sp"
    log = setting.dir / f"{name}.log"
    path.write_text(text)
    for out in outputs:
        (setting.dir / out).unlink(missing_ok=True)
    with open(log, "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", str(path)], cwd=setting.dir, stdout=fh,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    CPU[name] = usage.ru_utime + usage.ru_stime
    text_log = log.read_text(errors="replace")
    patterns = r".*\berror\b.*|.*aborted.*|.*singular matrix.*|.*timestep too small.*"
    if not transient_op:
        patterns += r"|.*transient op.*"
    bad = re.search(rf"^({patterns})$", text_log, re.M | re.I)
    if returncode != 0 or bad:
        reason = bad.group(1).strip() if bad else f"exit status {returncode}"
        raise FitError(f"{name}: ngspice failed ({reason}), see {log}")
    for out in outputs:
        if not (setting.dir / out).is_file():
            raise FitError(f"{name}: ngspice wrote no {out}, see {log}")
    return log


def run_all(jobs, workers=JOBS):
    """Run (function, args) pairs, at most `workers` at once; re-raise the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(fn, *args) for fn, args in jobs]
        return [f.result() for f in futures]


CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{body}
.endc
"""


# ---------------------------------------------------------------------------------------------
# OSCILLATOR RUNS

OSC_BLOCKS = """
* SUPPLY AND BIAS
VSUP VS 0 {{vdd}}
RSUP VS VDD 1
XIB IBIAS ibias
XEN EN pin s0=1 s1=1 s2=1 s3=1
XRG RANGE pin
XBIAS VDD 0 EN IBIAS IDAC IOTS IOTR bias
VOTS IOTS 0 0.8
VOTR IOTR 0 0.8
XDAC VDD 0 EN B0 B1 B2 B3 IDAC TAIL taildac
XOSC VDD 0 TAIL LSEN LREF osc
XCAPS LSEN LREF XS XR CP CN RANGE VDD 0 caps
{clock}
XMIXS XS LO LOB SOP SON VDD 0 mixsw
XMIXR XR LOB LO ROP RON VDD 0 mixsw
XLIN LSEN LREF LO LOB ROP RON RANGE VDD 0 lincomp
* TIA inputs: 0.6 V through the ~22 ohm that their input capacitors show at f_exc
VTI TI 0 0.6
RSP SOP TI 22
RSN SON TI 22
RRP ROP TI 22
RRN RON TI 22
IKICK LSEN LREF PULSE(0 20u 2n 0.1n 0.1n 1n 1)
"""

# The comparator itself loads the nodes in the runs that fit the split: its input stage's
# common-mode impedance decides how much of Ccomp reaches ground, and a bench stand-in for it
# moved the fitted node capacitance.
CLOCK_COMP = """
XCOMP VDD 0 EN CP CN LO LOB comp
"""
# The runs at the tail codes fit only amplitude and tail current, so the clock is held there
# and the comparator's stage is stood in for by a resistor across CP, CN.
CLOCK_HELD = """
VLO LO 0 {vdd}
VLOB LOB 0 0
RCPN CP CN 300
VCB CB 0 0.4
RCP CP CB 20k
RCN CN CB 20k
"""


def osc_codes_deck(setting):
    t1, step = CODE_FIRST, CODE_STATE
    bits = {c: [(c >> b) & 1 for b in range(4)] for c in CODES}
    pins = []
    for b in range(4):
        s = [bits[c][b] for c in CODES]
        pins.append(f"XB{b} B{b} pin s0={s[0]} s1={s[1]} s2={s[2]} s3={s[3]} "
                    f"t1={t1} t2={t1 + step} t3={t1 + 2 * step}")
    body = OSC_BLOCKS.format(clock=CLOCK_HELD) + "\n".join(pins) + """
XLS LSEN VDD 0 coil lc=100n
XLR LREF VDD 0 coil lc=100n
.option reltol=1e-4 klu
""" + CONTROL.format(body=f"""
save v(lsen) v(lref) v(ibias) v(vdd) l.xls.lc#branch l.xlr.lc#branch v(xb0.p) v(xb1.p) v(xb2.p) v(xb3.p)
tran 0.05n {t1 + 3 * step} 0 0.1n
let icoil = l.xls.lc#branch + l.xlr.lc#branch
let code = (v(xb0.p)+2*v(xb1.p)+4*v(xb2.p)+8*v(xb3.p))/{setting.vdd}
wrdata osc_codes.dat v(lsen) v(lref) v(ibias) v(vdd) icoil code
""")
    return deck(setting, "osc_codes: oscillator block at the tail codes, equal coils", body,
                ("benches/sensorhead.spice", "benches/pins.spice"))


def osc_coils_deck(setting):
    # The 0.1 ns largest step against 10 ps moved the clock phase by 0.12 deg at code 0 and
    # 0.04 deg at code 8 (tt), and the split by 5e-5.
    t1, t2, t3, t4 = COIL_ENDS
    body = OSC_BLOCKS.format(clock=CLOCK_COMP) + f"""
XB3 B3 pin s0=0 s1=1 s2=1 s3=1 t1={t1} t2={t2} t3={t3}
XB2 B2 pin
XB1 B1 pin
XB0 B0 pin
XLS LSEN VDD 0 C1 C2 C3 C4 coilstep l0=100n fs={FS}
XLR LREF VDD 0 coil lc=100n
VC1 C1 0 1
VC2 C2 0 PWL(0 0 {t2} 0 {t2 + 1e-9} 1)
VC3 C3 0 PWL(0 0 {t3} 0 {t3 + 1e-9} 1)
VC4 C4 0 0
.option reltol=1e-4 klu
""" + CONTROL.format(body=f"""
save v(lsen) v(lref) v(vdd) v(c1) v(c2) v(c3) v(c4) v(lo) v(lob) v(xb3.p)
tran 0.05n {t4} 0 0.1n
let steps = v(c1)+v(c2)+v(c3)+v(c4)
let code = 8*v(xb3.p)/{setting.vdd}
wrdata osc_coils.dat v(lsen) v(lref) v(vdd) v(lo) v(lob) steps code
""")
    return deck(setting, "osc_coils: oscillator block with the comparator, sensor coil +FS/2 at "
                "code 0, then +FS/2, 0 and -FS/2 at code 8", body,
                ("benches/sensorhead.spice", "benches/pins.spice"))


def lo_phase(t, lo, lob, vd, vdd, ta, tb):
    """LO phase in degrees, LO late positive: the mean error of LO rising (trough of vd), LO
    falling (peak), LOB falling (trough) and LOB rising (peak), since each mixer has one switch
    on LO and one on LOB. Returns (mean, worst LO edge, LO duty in %)."""
    try:
        er, ef, _ = core.phase_errors(t, lo, vd, vdd, ta, tb)
        br, bf, _ = core.phase_errors(t, vdd - lob, vd, vdd, ta, tb)
        duty = core.duty(t, lo, vdd, ta, tb)
    except MeasureError as exc:
        raise FitError(f"clock phase: {exc}") from None
    edges = np.concatenate([er, ef, br, bf])
    if np.ptp(edges) > 40:
        raise FitError(f"clock edge errors spread over {np.ptp(edges):.1f} deg")
    return float(np.mean(edges)), float(core.worst(np.concatenate([er, ef]))), duty


def _states(w, column, ends):
    """Windows at the ends of a run's states, checked against the control column's levels."""
    t = w["time"]
    out = []
    for k, end in enumerate(ends):
        tb = end - 2e-9
        ta = tb - WINDOW
        m = (t >= ta) & (t <= tb)
        if m.sum() < 10:
            raise FitError(f"state {k} has no samples in its window")
        level = w[column][m]
        if level.max() - level.min() > 0.1:
            raise FitError(f"control {column} moves within the window of state {k}")
        out.append((ta, tb, float(np.mean(level))))
    return out


def _settled(t, v, ta, tb, amp_tol=0.03, split_tol=2e-4):
    """The two halves of the window agree: tank amplitude within amp_tol, and V_s / V_r (which
    carries the sensor signal, 0.027 away from -1 at FS/2) within split_tol. After a step up in
    code the DAC overshoots and the amplitude takes ~0.3 us to settle within 1%, while the split
    settles in 50 ns; the amplitude only places the clock phase. At ff_hot the split beats by
    ~1e-4 with a period near 150 ns, which the window's mean takes out."""
    mid = 0.5 * (ta + tb)
    _, s1, r1 = fitting.tank_phasors(t, v[0], v[1], ta, mid)
    _, s2, r2 = fitting.tank_phasors(t, v[0], v[1], mid, tb)
    d1, d2 = abs(s1 - r1), abs(s2 - r2)
    if abs(d2 - d1) > amp_tol * d1:
        raise FitError(f"tank amplitude not settled: {d1:.4f} then {d2:.4f} V")
    if abs(s2 / r2 - s1 / r1) > split_tol:
        raise FitError(f"tank split not settled: {abs(s1 / r1):.5f} then {abs(s2 / r2):.5f}")


def osc_codes_results(setting):
    try:
        w = read_wrdata(setting.dir / "osc_codes.dat",
                        ("v(lsen)", "v(lref)", "v(ibias)", "icoil", "code"))
    except MeasureError as exc:
        raise FitError(str(exc)) from None
    t = w["time"]
    out = []
    ends = [CODE_FIRST + k * CODE_STATE for k in range(len(CODES))]
    for (ta, tb, level), code in zip(_states(w, "code", ends), CODES):
        if abs(level - code) > 0.2:
            raise FitError(f"code state reads {level:.2f}, expected {code}")
        _settled(t, (w["v(lsen)"], w["v(lref)"]), ta, tb)
        f, vs, vr = fitting.tank_phasors(t, w["v(lsen)"], w["v(lref)"], ta, tb)
        m = (t >= ta) & (t <= tb)
        out.append({"code": code, "f": f, "vs": vs, "vr": vr, "ad": abs(vs - vr),
                    "itail": -float(np.mean(w["icoil"][m])) if np.mean(w["icoil"][m]) < 0
                    else float(np.mean(w["icoil"][m])),
                    "vibias": float(np.mean(w["v(ibias)"][m]))})
    return out


def osc_coils_results(setting):
    try:
        w = read_wrdata(setting.dir / "osc_coils.dat",
                        ("v(lsen)", "v(lref)", "v(vdd)", "v(lo)", "v(lob)", "steps", "code"))
    except MeasureError as exc:
        raise FitError(str(exc)) from None
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    windows = _states(w, "steps", COIL_ENDS)
    codes = _states(w, "code", COIL_ENDS)
    out = []
    expect = ((1, FS / 2, 0), (1, FS / 2, 8), (2, 0.0, 8), (3, -FS / 2, 8))
    for (ta, tb, level), (_, _, code), (steps, dl, want) in zip(windows, codes, expect):
        if abs(level - steps) > 0.2 or abs(code - want) > 0.2:
            raise FitError(f"coil state reads {level:.2f} steps at code {code:.1f}, expected "
                           f"{steps} at code {want}")
        if want == 8:
            _settled(t, (w["v(lsen)"], w["v(lref)"]), ta, tb)
        f, vs, vr = fitting.tank_phasors(t, w["v(lsen)"], w["v(lref)"], ta, tb)
        phi, worst, duty = lo_phase(t, w["v(lo)"], w["v(lob)"], w["v(lsen)"] - w["v(lref)"],
                                    vdd, ta, tb)
        _, means, harmonics = fitting.node_harmonics(t, w["v(lsen)"], w["v(lref)"], ta, tb,
                                                     HARMONICS)
        out.append({"dl": dl, "code": want, "f": f, "vs": vs, "vr": vr, "ls": 100e-9 + dl,
                    "lr": 100e-9, "phi": phi, "phi_worst": worst, "duty": duty,
                    "means": means, "harmonics": harmonics})
    return out


# ---------------------------------------------------------------------------------------------
# CHANNEL RUNS

CHANNEL_BLOCKS = """
VSUP VS 0 {{vdd}}
RSUP VS VDD 1
XIB IBIAS ibias
VEN EN 0 {{vdd}}
XBIAS VDD 0 EN IBIAS IDAC IOTS IOTR bias
XLD1 IDAC IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XTIAS VDD 0 IOTS SOP SON VOSP VOSN tia
XTIAR VDD 0 IOTR ROP RON VORP VORN tia
CL1 VOSP 0 4p
CL2 VOSN 0 4p
CL3 VORP 0 4p
CL4 VORN 0 4p
"""


def nodesets():
    """The whole-circuit benches' operating-point hints, with the TIAs at this deck's level."""
    text = (ROOT / "benches" / "nodeset.spice").read_text()
    return "\n".join(ln.replace("xdut.", "") for ln in text.splitlines()
                     if ln.startswith(".nodeset"))


def tia_deck(setting, rsc_s, rsc_r):
    """Transimpedance and pole (.ac) and idle outputs (transient) of both channels, with the
    commutated capacitors as R_sc across each TIA's inputs (bench resistors)."""
    body = CHANNEL_BLOCKS.format() + nodesets() + f"""

RSCS SOP SON {rsc_s}
RSCR ROP RON {rsc_r}
* half the demodulated current into each input: V(OUT) / 1 A is the model's R_T
ISS SON SOP DC 0 AC 0.5
ISR RON ROP DC 0 AC 0
.option reltol=1e-4
""" + CONTROL.format(body="""
ac dec 20 1k 300meg
let zs = v(vosp)-v(vosn)
wrdata tia_s.dat real(zs) imag(zs)
destroy all
alter @ISS[acmag] = 0
alter @ISR[acmag] = 0.5
ac dec 20 1k 300meg
let zr = v(vorp)-v(vorn)
wrdata tia_r.dat real(zr) imag(zr)
destroy all
save v(vosp) v(vosn) v(vorp) v(vorn)
tran 5n 3u 0 10n
let vos = v(vosp)-v(vosn)
let vor = v(vorp)-v(vorn)
let cm = (v(vosp)+v(vosn)+v(vorp)+v(vorn))/4
wrdata tia_idle.dat vos vor cm
""")
    return deck(setting, "tia: channel transimpedance, pole and idle output", body,
                ("cells/tia.spice", "benches/pins.spice"))


def read_ac(path):
    """Frequency, real and imaginary part from an ngspice wrdata file of one complex vector."""
    if not Path(path).is_file():
        raise FitError(f"no data file {path}")
    lines = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    if len(lines) < 4 or lines[0][0] != "frequency" or len(lines[0]) != 3:
        raise FitError(f"{path}: not a frequency, real, imaginary table")
    try:
        data = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: not a number in the table") from None
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: garbled rows")
    return data[:, 0], data[:, 1], data[:, 2]


def tia_results(setting):
    out = {}
    for ch in ("s", "r"):
        freq, re_z, im_z = read_ac(setting.dir / f"tia_{ch}.dat")
        out[f"rt{ch}"], out[f"fp{ch}"] = fitting.pole(freq, re_z + 1j * im_z)
    try:
        w = read_wrdata(setting.dir / "tia_idle.dat", ("vos", "vor", "cm"))
    except MeasureError as exc:
        raise FitError(str(exc)) from None
    t = w["time"]
    from meas import core
    ta, tb = t[-1] - 0.5e-6, t[-1]
    first = {k: core.mean_over(t, w[k], ta - 0.5e-6, ta) for k in ("vos", "vor", "cm")}
    for k, key in (("vos", "voffs"), ("vor", "voffr"), ("cm", "vcm")):
        out[key] = core.mean_over(t, w[k], ta, tb)
        if abs(out[key] - first[k]) > 1e-4:
            raise FitError(f"TIA idle output {k} still moving: {first[k]:.5f} then {out[key]:.5f} V")
    # the TIAs have a latched state (inputs and outputs at VDD), which a transient operating
    # point can reach
    if not 0.3 < out["vcm"] < 0.9:
        raise FitError(f"TIA output common mode {out['vcm']:.3f} V: not biased")
    for k in ("rts", "rtr"):
        if not 5e3 < out[k] < 20e3:
            raise FitError(f"TIA transimpedance {k} = {out[k]:.4g} ohm: not the 10 kohm design")
    return out


def _echo(tag, sources):
    lines = []
    for s in sources:
        lines += [f"let re_{s} = real(i({s}))", f"let im_{s} = imag(i({s}))",
                  f'echo "@@ {tag} {s} $&re_{s} $&im_{s}"']
    return "\n".join(lines)


def channel_ac_results(setting, f, caps):
    text = (setting.dir / "channels.log").read_text(errors="replace")
    found = {}
    for m in re.finditer(r"^@@ (\w+) (\w+) (\S+) (\S+)\s*$", text, re.M):
        try:
            found[(m.group(1), m.group(2))] = complex(float(m.group(3)), float(m.group(4)))
        except ValueError:
            raise FitError(f"channels.log: garbled current {m.group(0)!r}") from None
    need = [("ls", "vasp"), ("ls", "varp"), ("lr", "varn")]
    missing = [k for k in need if k not in found]
    if missing:
        raise FitError(f"channels.log: no currents for {missing}")
    jw = 2j * math.pi * f
    hs = found[("ls", "vasp")] / (jw * caps["cin"])
    hr = found[("lr", "varn")] / (jw * caps["crefa"])
    hk = found[("ls", "varp")] / (jw * caps["cka"])
    out = {"thetas": -math.degrees(np.angle(hs)), "gs": abs(hs),
           "thetar": -math.degrees(np.angle(hr)), "gr": abs(hr),
           "thetak": -math.degrees(np.angle(hk)), "gk": abs(hk)}
    for k in ("gs", "gr"):
        if not 0.8 < out[k] < 1.2:
            raise FitError(f"channel share {k} = {out[k]:.3f}: the capacitor current does not reach the mixer")
    return out


def channel_ac_deck(setting, f):
    """Share and phase of the capacitor current that reaches each mixer output at f_exc, the
    mixers frozen with LO high, both TIAs at their operating point. LSEN is driven first, then
    LREF (superposition: the tank nodes are stiff sources)."""
    body = CHANNEL_BLOCKS.format() + nodesets() + f"""

VRG RANGE 0 0
VLS LSEN 0 DC 0 AC 1
VLR LREF 0 DC 0 AC 0
XCAPS LSEN LREF XS XR CP CN RANGE VDD 0 caps
RCPN CP CN 300
VCB CB 0 0.4
RCP CP CB 20k
RCN CN CB 20k
VLO LO 0 {{vdd}}
VLOB LOB 0 0
XMIXS XS LO LOB MSP MSN VDD 0 mixsw
XMIXR XR LOB LO MRP MRN VDD 0 mixsw
XLIN LSEN LREF LO LOB MRP MRN RANGE VDD 0 lincomp
* ammeters between the mixer outputs and the TIA inputs
VASP MSP SOP 0
VASN MSN SON 0
VARP MRP ROP 0
VARN MRN RON 0
.option reltol=1e-4
""" + CONTROL.format(body=f"""
ac lin 1 {f} {f}
{_echo("ls", ("vasp", "varp", "varn"))}
alter VLS ac = 0
alter VLR ac = 1
ac lin 1 {f} {f}
{_echo("lr", ("vasp", "varp", "varn"))}
""")
    return deck(setting, "channels: capacitor current reaching the mixer outputs at f_exc", body,
                ("cells/tia.spice", "benches/pins.spice"))


def harmonic_source(name, node, f, mean, phasors):
    """Series sine sources from node to ground: the mean value and each harmonic."""
    lines, prev = [], "0"
    for n, p in enumerate(phasors, start=1):
        nxt = node if n == len(phasors) else f"{node}_h{n}"
        offset = mean if n == 1 else 0
        lines.append(f"V{name}{n} {nxt} {prev} SIN({offset} {abs(p)} {n * f} 0 0 "
                     f"{math.degrees(np.angle(p))})")
        prev = nxt
    return "\n".join(lines)


def channel_run_deck(setting, f, means, harmonics, tstop=CHANNEL_TIME):
    """Both channels switching on the comparator's own clock, the tank nodes driven through
    1 ohm with an oscillator run's waveforms: mean and harmonics as node_harmonics gives them.
    The harmonics matter to the clock: the comparator senses the capacitor current, which
    carries the tank's third harmonic three times over, and pure sines moved the clock by 2.7
    deg at tt. Its input stage moves CP and CN by ~0.1 V, which reaches the mixer inputs
    through the array's wiring: with a bench stand-in for it the ratio read 0.4% of full scale
    high."""
    sources = "\n".join([harmonic_source("LS", "LSS", f, means[0], [h[0] for h in harmonics]),
                          harmonic_source("LR", "LRS", f, means[1], [h[1] for h in harmonics])])
    body = CHANNEL_BLOCKS.format() + nodesets() + f"""

VRG RANGE 0 0
{sources}
RLS LSS LSEN 1
RLR LRS LREF 1
XCAPS LSEN LREF XS XR CP CN RANGE VDD 0 caps
XCOMP VDD 0 EN CP CN LO LOB comp
XMIXS XS LO LOB SOP SON VDD 0 mixsw
XMIXR XR LOB LO ROP RON VDD 0 mixsw
XLIN LSEN LREF LO LOB ROP RON RANGE VDD 0 lincomp
.option reltol=1e-4 klu
""" + CONTROL.format(body=f"""
save v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(lo) v(lob) v(vdd)
tran 0.1n {tstop} 0 0.1n
let vos = v(vosp)-v(vosn)
let vor = v(vorp)-v(vorn)
wrdata chanrun.dat vos vor v(lsen) v(lref) v(lo) v(lob) v(vdd)
""")
    return deck(setting, "chanrun: comparator and both channels on an oscillator run's tank nodes",
                body,
                ("cells/tia.spice", "benches/pins.spice"))


def channel_run_results(setting):
    """vos and vor at the end of the channel run (settled within 0.03% between the halves of the
    window), the node phasors and the clock phase there."""
    try:
        w = read_wrdata(setting.dir / "chanrun.dat",
                        ("vos", "vor", "v(lsen)", "v(lref)", "v(lo)", "v(lob)", "v(vdd)"))
        t = w["time"]
        tb = t[-1]
        ta, mid = tb - CHANNEL_WINDOW, tb - CHANNEL_WINDOW / 2
        out = {}
        for k in ("vos", "vor"):
            first, second = core.mean_over(t, w[k], ta, mid), core.mean_over(t, w[k], mid, tb)
            if abs(second - first) > 3e-4 * abs(second) + 10e-6:
                raise FitError(f"channel run: {k} not settled ({first:.6f} then {second:.6f} V)")
            out[k] = core.mean_over(t, w[k], ta, tb)
    except MeasureError as exc:
        raise FitError(f"channel run: {exc}") from None
    out["f"], out["vs"], out["vr"] = fitting.tank_phasors(t, w["v(lsen)"], w["v(lref)"], ta, tb)
    vdd = float(np.median(w["v(vdd)"]))
    out["phi"], out["phi_worst"], out["duty"] = lo_phase(
        t, w["v(lo)"], w["v(lob)"], w["v(lsen)"] - w["v(lref)"], vdd, ta, tb)
    return out


# ---------------------------------------------------------------------------------------------
# GAP RUN

# The oscillator's tank without its pair, driven differentially through 10 ohm by a source at the
# tail codes' node amplitudes. The tank's common mode then resonates with the coils and the node
# capacitance as in the chip, and that path carries most of the charge that the mixers leave on
# their X nodes in each gap; a stand-in of plain capacitors and resistors read the term ten times
# low. TAIL gets the DAC's output capacitance and a DC path in place of the pair.
GAP_BLOCKS = """
* SUPPLY, ENABLE, RANGE A
VSUP VS 0 {vdd}
RSUP VS VDD 1
VEN ENS 0 {vdd}
REN ENS EN 1k
RRG 0 RANGE 1k

* TANK STAND-IN
.subckt gaptank VDD VSS TAIL LSEN LREF
{tank}
.ends gaptank
XTANK VDD 0 TAIL LSEN LREF gaptank
CDAC TAIL 0 200f
RTL TAIL 0 100k
VENV ENV 0 PWL({envelope})
BLS LS M V = v(env)*cos(2*pi*{f}*time)
BLR LR M V = -v(env)*cos(2*pi*{f}*time)
RLS LS LSEN 10
RLR LR LREF 10
XLS LSEN VDD 0 coil lc=100n
XLR LREF VDD 0 coil lc=100n
VST STATE 0 PWL({states})

* CLOCK PATH
XCAPS LSEN LREF XS XR CP CN RANGE VDD 0 caps
XCOMP VDD 0 EN CP CN LO LOB comp
XMIXS XS LO LOB SOP SON VDD 0 mixsw
XMIXR XR LOB LO ROP RON VDD 0 mixsw
XLIN LSEN LREF LO LOB ROP RON RANGE VDD 0 lincomp

* TIA INPUTS
* Held at 0.6 V by sources through 0 V probes: the commutated capacitors form R_sc between the
* inputs, so a virtual ground of finite impedance shunts the channel current.
VPS SOP TI 0
VPN SON TI 0
VPRS ROP TI 0
VPRN RON TI 0
VTI TI 0 0.6
"""


def stand_in_tank(netlist_text):
    """The osc subcircuit's body without its transistors: tank capacitors, shunt and wiring."""
    body = []
    for line in subckt(netlist_text, "osc"):
        plain = [w for w in line.split() if "=" not in w]
        kind = line[0].lower()
        if kind == "m" or (kind == "x" and re.search(r"fet", plain[-1], re.I)):
            continue
        body.append(line)
    if not any(ln[0].lower() == "c" or "cap_mim" in ln.lower() for ln in body):
        raise FitError("osc subcircuit has no tank capacitors")
    return "\n".join(body)


def gap_deck(setting, codes):
    """Equal coils, one state a tail code in CODES order at that code's node amplitude from the
    oscillator run, all at code 8's f_exc. State boundaries fall on node peaks, where the coils'
    current crosses zero: a step there leaves no DC current in the coils, which would take ~5 L/R
    (0.12 us) to decay."""
    f = [s for s in codes if s["code"] == 8][0]["f"]
    levels = [0.5 * (abs(s["vs"]) + abs(s["vr"])) for s in codes]
    ends = [GAP_FIRST + k * GAP_STATE for k in range(len(codes))]
    edges = [math.floor(e * 2 * f + 0.5) / (2 * f) - 0.5e-9 for e in ends[:-1]]
    env, st = [f"0 {levels[0]:.6g}"], ["0 0"]
    for k, t in enumerate(edges):
        env += [f"{t:.6g} {levels[k]:.6g}", f"{t + 1e-9:.6g} {levels[k + 1]:.6g}"]
        st += [f"{t:.6g} {k}", f"{t + 1e-9:.6g} {k + 1}"]
    tank = stand_in_tank(setting.netlist.read_text())
    body = GAP_BLOCKS.format(vdd="{vdd}", tank=tank, envelope=" ".join(env), f=f"{f:.9g}",
                             states=" ".join(st)) + CONTROL.format(body=f"""
save v(vdd) v(lo) v(lob) v(lsen) v(lref) v(state) i(vps) i(vpn) i(vprs) i(vprn)
tran {GAP_STEP} {ends[-1]} 0 {GAP_STEP}
let is = i(vps) - i(vpn)
let ir = i(vprs) - i(vprn)
let lo_v = v(lo)
let lob_v = v(lob)
let vdd_v = v(vdd)
wrdata gap.dat is ir lo_v lob_v vdd_v v(lsen) v(lref) v(state)
""")
    return deck(setting, "gap: clock path on a tank stand-in at the tail codes, equal coils", body,
                ("benches/sensorhead.spice",))


def gap_results(setting, caps, thetas, thetar):
    """Each channel's current at each code beside the capacitor current that the node phasors and
    the clock phase measured there give (cap), and that current's change per radian of the clock
    running early (quad)."""
    from meas import gap as gapmeas
    try:
        w = read_wrdata(setting.dir / "gap.dat", ("is", "ir", "lo_v", "lob_v", "vdd_v", "v(lsen)",
                                                   "v(lref)", "v(state)"))
        t = w["time"]
        vdd = float(np.median(w["vdd_v"]))
        spans = gapmeas.states(w)
        out = []
        for code, (t0, t1) in zip(CODES, spans):
            ta, tb, edges = gapmeas.window(w, t0, t1)
            i_s, i_r = gapmeas.currents(w, edges)
            f, vs, vr = fitting.tank_phasors(t, w["v(lsen)"], w["v(lref)"], ta, tb)
            phi, _, duty = lo_phase(t, w["lo_v"], w["lob_v"], w["v(lsen)"] - w["v(lref)"], vdd,
                                    ta, tb)
            # With equal coils V_s + V_r is ~3e-5 of A_d, below what the phasors resolve (0.1% of
            # full scale in the sensor current), so the split is taken as symmetric here.
            demod_s = 4 * f * (caps["cin"] - caps["csoc"]) * 0.5 * abs(vs - vr) * np.exp(
                1j * math.radians(phi - thetas))
            demod_r = 4 * f * (caps["cka"] * vs - caps["crefa"] * vr) * np.exp(
                1j * math.radians(phi - thetar))
            if not 0.05 < i_r / demod_r.real < 20:
                raise FitError(f"gap run, code {code}: the reference channel carries "
                               f"{i_r / demod_r.real:.3g} of its capacitor current, dead or reversed")
            out.append({"code": code, "ad": abs(vs - vr), "f": f, "phi": phi, "duty": duty,
                        "is": i_s, "ir": i_r, "cap_s": demod_s.real, "cap_r": demod_r.real,
                        "quad_s": demod_s.imag, "quad_r": demod_r.imag})
    except MeasureError as exc:
        raise FitError(f"gap run: {exc}") from None
    return out


# A clock offset beyond this is no clock offset but a reference channel that does not carry its
# capacitors' current in phase (a curvature capacitor behind its range switch read -87 deg). The
# fit then holds phig at 0 and leaves the channel to gr, so the rows still get a figure.
PHIG_LIMIT = 20.0


def fit_gap(gap):
    """The clock's phase offset and both channels' gap currents from the gap run's codes.

    The reference channel's current above its capacitors' follows the clock phase as if the mixers
    switched phig ahead of the LO edges (within 0.002% of full scale at tt and ss_cold), and it
    takes igr0 on top. The sensor channel sees the same offset at +FS/2, so phig goes into both
    channels' phase, and the sensor's gap current with equal coils is what is left of its current.
    Returns (card parameters, figures)."""
    cap, quad, i_r = ([g[k] for g in gap] for k in ("cap_r", "quad_r", "ir"))
    share, delta, igr0, resid_r = fitting.fit_clock_offset(cap, quad, i_r)
    raw = math.degrees(delta)
    if abs(raw) > PHIG_LIMIT:
        share, delta, igr0, resid_r = fitting.fit_clock_offset(cap, quad, i_r, offset=False)
    igs = [g["is"] - g["cap_s"] - delta * g["quad_s"] for g in gap]
    *terms, resid_s = fitting.fit_gap([g["ad"] for g in gap], igs)
    p = dict(zip(("igs0", "igs1", "igs2"), terms), igr0=igr0, phig=math.degrees(delta))
    for g, i_gap, rs, rr in zip(gap, igs, resid_s, resid_r):
        g.update(gap_s=i_gap, gap_r=g["ir"] - share * g["cap_r"] - delta * g["quad_r"],
                 resid_s=rs, resid_r=rr)
    return p, {"share_gap_r": share, "phig_fitted_deg": raw}


# ---------------------------------------------------------------------------------------------
# FIT

def fit_oscillator(codes, coils):
    """Tank, amplitude, tail and clock parameters from the oscillator runs."""
    p = {}
    at8 = [s for s in coils if s["code"] == 8]
    cns, cnr, gns, gnr, resid = fitting.fit_node_loads(
        [(s["f"], s["vs"], s["vr"], s["ls"], s["lr"]) for s in at8])
    p.update(cns=cns, cnr=cnr, gns=gns, gnr=gnr)
    p["ct"] = fitting.fit_ct([(s["f"], s["ls"], s["lr"]) for s in at8], cns, cnr, gns, gnr)
    # the pin current that the bias block sinks: 10 uA less what the MCU's 10 Mohm takes
    vib = float(np.mean([s["vibias"] for s in codes]))
    ipin = 10e-6 - vib / 10e6
    p["rib"] = vib / ipin
    p["ibnom"] = 10e-6
    scale = p["ibnom"] / ipin
    p["i0"], p["istep"] = fitting.fit_tail([s["code"] for s in codes],
                                           [s["itail"] * scale for s in codes])
    p["asat"], p["rp"], amp_err = fitting.fit_amplitude([s["itail"] for s in codes],
                                                        [s["ad"] for s in codes])
    equal8 = [s for s in coils if s["code"] == 8 and s["dl"] == 0][0]
    low = [s for s in coils if s["code"] == 0][0]
    p["phi8"], p["a8"] = equal8["phi"], abs(equal8["vs"] - equal8["vr"])
    p["phi0"], p["a0"] = low["phi"], abs(low["vs"] - low["vr"])
    figures = {"node_fit_resid": resid, "amp_fit_err": amp_err}
    return p, figures


def write_card(path, p, name="deveddy_model"):
    missing = [k for k in CARD_ORDER if k not in p]
    if missing:
        raise FitError(f"card lacks {missing}")
    lines = [f".model {name} deveddy_va"]
    for k in CARD_ORDER:
        if not math.isfinite(p[k]):
            raise FitError(f"{k} is not finite")
        lines.append(f"+ {k}={p[k]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_card(path):
    p = {}
    text = Path(path).read_text()
    if not re.search(r"^\.model\s+\S+\s+deveddy_va", text, re.M):
        raise FitError(f"{path}: not a deveddy_va card")
    for m in re.finditer(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        p[m.group(1)] = float(m.group(2))
    missing = [k for k in CARD_ORDER if k not in p]
    if missing:
        raise FitError(f"{path}: no {missing}")
    return p


def compile_model(setting):
    out = setting.dir / "deveddy_va.osdi"
    out.unlink(missing_ok=True)
    proc = subprocess.run(["openvaf", str(VA), "-o", str(out)], capture_output=True, text=True)
    if proc.returncode != 0 or not out.is_file():
        raise FitError(f"openvaf failed: {proc.stderr.strip() or proc.stdout.strip()}")
    return out


def fit(setting, jobs=JOBS):
    """All block runs and fits at this corner. Returns (card parameters, other figures)."""
    setting.dir.mkdir(parents=True, exist_ok=True)
    p = dict(APPLICATION)
    caps, _ = read_capacitors(setting.netlist.read_text(), setting.header.read_text())
    p.update(caps)

    # BLOCK RUNS
    # Two chains, one a worker: the coil states and the channel runs that replay them; the TIAs,
    # the tail codes and the gap run at their amplitudes.
    rsc_guess = (1 / (118e6 * (p["cin"] + p["csoc"])), 1 / (118e6 * (p["crefa"] + p["cka"])))

    def coil_chain():
        run(setting, "osc_coils", osc_coils_deck(setting), ["osc_coils.dat"])
        coils = osc_coils_results(setting)
        half = [s for s in coils if s["dl"] == FS / 2 and s["code"] == 8][0]
        run(setting, "channels", channel_ac_deck(setting, half["f"]), [], True)
        run(setting, "chanrun", channel_run_deck(setting, half["f"], half["means"],
                                                 half["harmonics"]), ["chanrun.dat"], True)
        return coils

    def code_chain():
        run(setting, "tia", tia_deck(setting, *rsc_guess),
            ["tia_s.dat", "tia_r.dat", "tia_idle.dat"], True)
        run(setting, "osc_codes", osc_codes_deck(setting), ["osc_codes.dat"])
        codes = osc_codes_results(setting)
        run(setting, "gap", gap_deck(setting, codes), ["gap.dat"], True)
        return codes

    coils, codes = run_all([(coil_chain, ()), (code_chain, ())], jobs)

    # TANK AND TIA
    tank, figures = fit_oscillator(codes, coils)
    p.update(tank)
    p.update(tia_results(setting))

    # CHANNEL PHASE AND GAP TERM
    half = [s for s in coils if s["dl"] == FS / 2 and s["code"] == 8][0]
    chan = channel_ac_results(setting, half["f"], caps)
    p.update({k: chan[k] for k in ("thetas", "thetar")})
    gap = gap_results(setting, caps, p["thetas"], p["thetar"])
    terms, gap_figures = fit_gap(gap)
    p.update(terms)

    # CHANNEL SHARE
    # The channel run's output holds the gap term at its own amplitude, so the share is what is
    # left once that term is taken out.
    measured = channel_run_results(setting)
    f, vs, vr, phi = measured["f"], measured["vs"], measured["vr"], measured["phi"]
    rot_s = np.exp(1j * math.radians(phi - p["phig"] - p["thetas"]))
    rot_r = np.exp(1j * math.radians(phi - p["phig"] - p["thetar"]))
    i_s = 4 * f * ((p["cin"] * vs + p["csoc"] * vr) * rot_s).real
    i_r = 4 * f * ((p["cka"] * vs - p["crefa"] * vr) * rot_r).real
    ad_run = abs(vs - vr)
    p["gs"] = ((measured["vos"] - p["voffs"]) / p["rts"] - gap_current(p, "s", ad_run)) / i_s
    p["gr"] = ((measured["vor"] - p["voffr"]) / p["rtr"] - gap_current(p, "r", ad_run)) / i_r
    # A share far from 1 is a channel that does not carry its capacitors' current (a 171 fF
    # curvature capacitor behind its range switch reads 0.5); the model keeps it, so the rows
    # see it. Only a dead, reversed or garbled run stops the fit.
    for k in ("gs", "gr"):
        if not (math.isfinite(p[k]) and 0.05 < p[k] < 20):
            raise FitError(f"channel share {k} = {p[k]:.3g}: the channel run is dead, reversed or garbled")

    figures.update(gap_figures)
    for g in gap:
        tag = f"c{g['code']}"
        figures[f"gap_s_{tag}_pct"] = 100 * g["gap_s"] / g["ir"]
        figures[f"gap_r_{tag}_pct"] = 100 * g["gap_r"] / g["ir"]
        figures[f"gap_fit_s_{tag}_pct"] = 100 * g["resid_s"] / g["ir"]
        figures[f"gap_fit_r_{tag}_pct"] = 100 * g["resid_r"] / g["ir"]
        figures[f"ad_gap_{tag}_v"] = g["ad"]
        figures[f"phi_gap_{tag}_deg"] = g["phi"]
        figures[f"duty_gap_{tag}_pct"] = g["duty"]

    code8 = [s for s in codes if s["code"] == 8][0]
    code0 = [s for s in codes if s["code"] == 0][0]
    figures.update({
        "f_code8_mhz": 1e-6 * code8["f"], "f_code0_mhz": 1e-6 * code0["f"],
        "ad_code8_v": code8["ad"], "ad_code0_v": code0["ad"],
        "itail_code8_ua": 1e6 * code8["itail"],
        "duty8_pct": [s for s in coils if s["code"] == 8 and s["dl"] == 0][0]["duty"],
        "gs_frozen": chan["gs"], "gr_frozen": chan["gr"],
        "thetak_deg": chan["thetak"],
        "d_channel_run": measured["vos"] / measured["vor"],
        "phi_channel_run_deg": measured["phi"],
    })
    for s in coils:
        tag = {FS / 2: "p50", 0.0: "0", -FS / 2: "m50"}[s["dl"]] + f"_c{s['code']}"
        figures[f"vs_{tag}_v"] = abs(s["vs"])
        figures[f"vr_{tag}_v"] = abs(s["vr"])
        figures[f"split_phase_{tag}_deg"] = math.degrees(np.angle(-s["vr"] / s["vs"]))
        figures[f"f_{tag}_mhz"] = 1e-6 * s["f"]
        figures[f"phi_worst_{tag}_deg"] = s["phi_worst"]
    return p, figures


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main():
    try:
        setting = Setting()
        p, figures = fit(setting)
        write_card(setting.dir / "deveddy.model", p)
        compile_model(setting)
        check = ratio(p)
    except FitError as exc:
        print(f"model.fit: {exc}", file=sys.stderr)
        return 1
    for k in CARD_ORDER:
        if k not in FIXED:
            emit(k, p[k])
    for k, v in figures.items():
        emit(k, v)
    emit("d_half_equations", check["d"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

