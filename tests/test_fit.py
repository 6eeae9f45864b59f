"""Tests of the model's equations and fit (model/): a tank with a known answer, swapped signs,
missing or garbled block-run output, the kit's MIM formula against ngspice, and the compiled
Verilog-A model against its closed form."""
import math
import os
import subprocess

import numpy as np
import pytest

from model import capacitors, fit, fitting, tank
from model.tank import FitError

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"

PURE = {"q": 1e9, "fq": 126e6, "cpin": 0.0, "lbond": 0.0, "lscale": 100e-9}

CARD = {"lscale": 100e-9, "q": 20, "fq": 126e6, "cpin": 0.3e-12, "lbond": 1.5e-9,
        "ct": 8.15e-12, "cns": 1.27e-12, "cnr": 1.27e-12, "gns": 6e-5, "gnr": 6e-5,
        "asat": 2.63, "rp": 2720, "i0": 526e-6, "istep": 110e-6, "ibnom": 10e-6, "rib": 90e3,
        "cin": 523e-15, "csoc": 523e-15, "crefa": 26e-15, "crefb": 104e-15, "cka": 2.25e-15,
        "ckb": 9e-15, "phi8": 13.2, "phi0": 19.7, "a8": 1.87, "a0": 0.87, "thetas": 1.2,
        "thetar": 0.06, "phig": 3.6, "gs": 0.964, "gr": 0.979, "igs0": 7.9e-9, "igs1": 2.7e-8,
        "igs2": -2.2e-9, "igr0": -1.5e-10, "rts": 9974, "rtr": 9982, "fps": 3e6,
        "fpr": 3.3e6, "voffs": 0.0, "voffr": 0.0, "vcm": 0.6}
NO_GAP = {"phig": 0.0, "igs0": 0.0, "igs1": 0.0, "igs2": 0.0, "igr0": 0.0}


def sine_run(f, vs, vr, cycles=30, pts=200):
    """Node waveforms for phasors vs, vr (phase reference V_s - V_r; a real phasor is a sine)."""
    t = np.linspace(0, cycles / f, cycles * pts + 1)
    wave = lambda p: abs(p) * np.sin(2 * np.pi * f * t + np.angle(p))  # noqa: E731
    return t, wave(vs), wave(vr)


# ------------------------------------------------------------------------------ known answers
def test_pure_tank_frequency():
    # two equal coils, C_n to ground on each node, ct across: w^2 = 1 / (L (2 ct + C_n))
    l, ct, cn = 100e-9, 8e-12, 1e-12
    f = tank.frequency(l, l, ct, cn, cn, 0.0, 0.0, PURE)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(l * (2 * ct + cn))), rel=1e-6)


def test_unequal_coils_frequency_and_split():
    # no node loads: the coils in series with ct, and the split goes as the inductances
    ls, lr, ct = 102.5e-9, 100e-9, 8e-12
    f = tank.frequency(ls, lr, ct, 0.0, 0.0, 0.0, 0.0, PURE)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt((ls + lr) * ct)), rel=1e-6)
    vs, vr = tank.split(2 * math.pi * f, ls, lr, 0.0, 0.0, 0.0, 0.0, 2.0, PURE)
    assert abs(vs) / abs(vr) == pytest.approx(ls / lr, rel=1e-6)
    assert vs - vr == pytest.approx(2.0)


def test_amplitude_small_and_limited():
    # far below asat the fundamental of a switched tail current: (2/pi) I R_p
    assert tank.amplitude(1e-3, 1e3, 2000) == pytest.approx(2 / math.pi * 2.0, rel=1e-5)
    assert tank.amplitude(1.0, 2.5, 2000) == pytest.approx(2.5, rel=1e-6)


def test_amplitude_fit_recovers_tank():
    itail = np.array([0.53e-3, 1.08e-3, 1.41e-3, 2.18e-3])
    ad = 2.6 * np.tanh(2 / math.pi * itail * 2700 / 2.6)
    asat, rp, err = fitting.fit_amplitude(itail, ad)
    assert asat == pytest.approx(2.6, rel=0.01)
    assert rp == pytest.approx(2700, rel=0.01)
    assert err < 1e-3


def test_node_loads_recovered_from_split():
    # states made by the model's own split; the fit must give the loads back
    cns, cnr, gns, gnr, ct = 1.3e-12, 1.2e-12, 6e-5, 4e-5, 8e-12
    states = []
    for ls in (102.5e-9, 100e-9, 97.5e-9):
        f = tank.frequency(ls, 100e-9, ct, cns, cnr, gns, gnr)
        vs, vr = tank.split(2 * math.pi * f, ls, 100e-9, cns, cnr, gns, gnr, 1.9)
        states.append((f, vs, vr, ls, 100e-9))
    got = fitting.fit_node_loads(states)
    assert got[0] == pytest.approx(cns, rel=1e-4)
    assert got[1] == pytest.approx(cnr, rel=1e-4)
    assert got[2] == pytest.approx(gns, rel=1e-3)
    assert got[3] == pytest.approx(gnr, rel=1e-3)
    assert fitting.fit_ct([(s[0], s[3], s[4]) for s in states], cns, cnr, gns, gnr) == \
        pytest.approx(ct, rel=1e-6)


def test_tank_phasors_known_sines():
    f = 118e6
    vs, vr = 0.95 * np.exp(0.002j), -0.92 * np.exp(0.004j)
    t, ws, wr = sine_run(f, vs, vr)
    fm, ps, pr = fitting.tank_phasors(t, ws, wr, 5 / f, 29 / f)
    assert fm == pytest.approx(f, rel=1e-5)
    rot = np.exp(-1j * np.angle(vs - vr))
    assert ps == pytest.approx(vs * rot, abs=1e-4)
    assert pr == pytest.approx(vr * rot, abs=1e-4)


def test_node_harmonics_known_waves():
    f = 118e6
    t = np.linspace(0, 30 / f, 30 * 400 + 1)
    x = 2 * np.pi * f * t
    vs = 0.01 + 0.95 * np.sin(x) + 0.016 * np.sin(3 * x - 1.4) + 0.008 * np.sin(4 * x + 0.5)
    vr = 0.01 - 0.92 * np.sin(x) + 0.015 * np.sin(3 * x + 1.8) + 0.008 * np.sin(4 * x + 0.5)
    fm, means, h = fitting.node_harmonics(t, vs, vr, 5 / f, 29 / f, 5)
    assert fm == pytest.approx(f, rel=1e-5)
    assert means == pytest.approx([0.01, 0.01], abs=1e-4)
    assert h[0][0] == pytest.approx(0.95, abs=1e-4) and h[0][1] == pytest.approx(-0.92, abs=1e-4)
    assert h[2][0] == pytest.approx(0.016 * np.exp(-1.4j), abs=2e-4)
    assert h[3][1] == pytest.approx(0.008 * np.exp(0.5j), abs=2e-4)
    assert abs(h[1][0]) < 1e-4


def test_tail_fit():
    codes = [0, 5, 8, 15]
    i0, istep = fitting.fit_tail(codes, [520e-6 + c * 109.3e-6 for c in codes])
    assert i0 == pytest.approx(520e-6) and istep == pytest.approx(109.3e-6)


def test_pole_of_single_pole_response():
    freqs = np.geomspace(1e3, 1e8, 200)
    z = 1e4 / (1 + 1j * freqs / 3e6)
    z0, fp = fitting.pole(freqs, z)
    assert z0 == pytest.approx(1e4, rel=1e-6)
    assert fp == pytest.approx(3e6, rel=0.01)


def test_model_ratio_at_half_scale():
    # ideal parts: D = Cin (|Vs| - |Vr|) / (Cref |Vr|) = 20 x 0.025 = 0.5
    p = dict(CARD, cpin=0.0, lbond=0.0, q=1e9, cns=0.0, cnr=0.0, gns=0.0, gnr=0.0, cka=0.0,
             cin=500e-15, csoc=500e-15, crefa=25e-15, phi8=0.0, phi0=0.0, thetas=0.0,
             thetar=0.0, gs=1.0, gr=1.0, rts=1e4, rtr=1e4, **NO_GAP)
    assert tank.ratio(p, 1.025, 1.0)["d"] == pytest.approx(0.5, rel=1e-6)
    assert tank.ratio(p, 1.0, 1.0)["d"] == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------ swapped signs
def test_smaller_sensor_coil_reads_negative():
    assert tank.ratio(CARD, 1.025, 1.0)["d"] > 0.4
    assert tank.ratio(CARD, 0.975, 1.0)["d"] < -0.4


def test_swapped_reference_mixer_reads_negative():
    # LO and LOB not swapped on the reference mixer (design review R1): its current changes sign
    p = dict(CARD, gr=-CARD["gr"])
    assert tank.ratio(p, 1.025, 1.0)["d"] < -0.4


def test_swapped_clock_reads_180_degrees():
    f, vdd = 118e6, 1.8
    t = np.linspace(0, 30 / f, 30 * 400 + 1)
    vd = np.sin(2 * np.pi * f * t)                     # trough at 3/4 of each period
    late = 10.0 / 360 / f
    lo = vdd * (((t - 0.75 / f - late) * f) % 1.0 < 0.5)
    phi, _, duty = fit.lo_phase(t, lo, vdd - lo, vd, vdd, 5 / f, 28 / f)
    assert phi == pytest.approx(10.0, abs=0.5)
    assert duty == pytest.approx(50.0, abs=0.5)
    phi_swapped, _, _ = fit.lo_phase(t, vdd - lo, lo, vd, vdd, 5 / f, 28 / f)
    assert abs(phi_swapped) > 160


def test_split_of_wrong_sign_fails():
    # V_r in phase with V_s is no tank: the node-load fit refuses it
    f = 118e6
    states = [(f, 0.95, 0.92, 102.5e-9, 100e-9), (f, 0.93, 0.95, 97.5e-9, 100e-9)]
    with pytest.raises(FitError):
        fitting.fit_node_loads(states)


# ------------------------------------------------------------------------------ clock-gap term
GAP_CAPS = {"cin": 523e-15, "csoc": 523e-15, "crefa": 26e-15, "cka": 2.25e-15}


def gap_run(path, gap_s, gap_r, amps=(0.43, 0.80, 0.92, 1.18), phi=(18.0, 16.5, 16.5, 16.5),
            early=0.0, f=118e6, sign_r=1.0):
    """A gap.dat of four states at equal coils (node amplitudes amps, clock phases phi): the
    reference carries its capacitor current with the mixers switching `early` degrees ahead of
    the clock, and each channel the given gap current of that state."""
    step, state_time = 5e-12, 60e-9
    t = np.arange(0, 4 * state_time + step / 2, step)
    k = np.clip(np.floor(t / state_time), 0, 3).astype(int)
    a = np.array(amps)[k]
    late = np.array(phi)[k]
    x = 2 * np.pi * f * t
    vdd = 1.8
    lo = vdd * (((t - 0.75 / f - late / 360 / f) * f) % 1.0 < 0.5)
    rot_r = np.exp(1j * np.radians(late - early - 0.06))
    cap_r = 4 * f * ((GAP_CAPS["cka"] * a + GAP_CAPS["crefa"] * a) * rot_r).real
    cols = {"time": t, "is": np.array(gap_s)[k], "ir": sign_r * cap_r + np.array(gap_r)[k],
            "lo_v": lo, "lob_v": vdd - lo, "vdd_v": np.full_like(t, vdd),
            "v(lsen)": a * np.sin(x), "v(lref)": -a * np.sin(x), "v(state)": k.astype(float)}
    names = list(cols)
    np.savetxt(path / "gap.dat", np.column_stack([cols[n] for n in names]), fmt="%.10e",
               header=" ".join(names), comments="")
    return 2 * np.array(amps)


def test_gap_fit_recovers_known_term():
    ad = np.array([0.87, 1.60, 1.85, 2.37])
    g0, g1, g2, resid = fitting.fit_gap(ad, -1.3e-8 + 7.2e-8 * ad - 1.4e-8 * ad ** 2)
    assert (g0, g1, g2) == pytest.approx((-1.3e-8, 7.2e-8, -1.4e-8), rel=1e-6)
    assert np.max(np.abs(resid)) < 1e-15
    with pytest.raises(FitError):
        fitting.fit_gap(ad[:2], ad[:2])
    with pytest.raises(FitError):
        fitting.fit_gap([1.0, 1.01, 1.02], [1e-8, 2e-8, 3e-8])


def test_clock_offset_fit_recovers_known_offset():
    cap = np.array([5.6e-6, 10.3e-6, 11.9e-6, 15.2e-6])
    quad = cap * np.array([0.32, 0.29, 0.29, 0.28])
    share, delta, g0, resid = fitting.fit_clock_offset(cap, quad, 0.99 * cap + 0.06 * quad + 4e-9)
    assert (share, delta, g0) == pytest.approx((0.99, 0.06, 4e-9), rel=1e-6)
    assert np.max(np.abs(resid)) < 1e-15
    with pytest.raises(FitError):
        fitting.fit_clock_offset(cap, quad, -cap)
    share, delta, g0, _ = fitting.fit_clock_offset(cap, quad, 0.99 * cap + 4e-9, offset=False)
    assert (share, delta, g0) == pytest.approx((0.99, 0.0, 4e-9), rel=1e-6, abs=1e-15)


def test_known_gap_currents_and_offset_read_back(tmp_path):
    # known offsets at each code come back as the sensor's gap term, sign and all, and a clock
    # that the mixers run ahead of comes back as phig
    gap_s = (40e-9, 68e-9, 74e-9, -82e-9)
    ad = gap_run(tmp_path, gap_s, (5e-9,) * 4, early=4.0)
    got = fit.gap_results(setting(tmp_path), GAP_CAPS, 1.2, 0.06)
    assert [g["code"] for g in got] == list(fit.CODES)
    assert [g["ad"] for g in got] == pytest.approx(ad, rel=1e-3)
    assert [g["phi"] for g in got] == pytest.approx([18.0, 16.5, 16.5, 16.5], abs=0.3)
    p, figures = fit.fit_gap(got)
    assert p["phig"] == pytest.approx(4.0, abs=0.3)
    assert figures["share_gap_r"] == pytest.approx(1.0, abs=0.01)
    assert p["igr0"] == pytest.approx(5e-9, abs=2e-9)
    assert [g["gap_s"] for g in got] == pytest.approx(gap_s, abs=1e-12)


def test_reversed_reference_in_gap_run_fails(tmp_path):
    # LO and LOB not swapped on the reference mixer: its current runs against its capacitors
    gap_run(tmp_path, (0, 0, 0, 0), (0, 0, 0, 0), sign_r=-1.0)
    with pytest.raises(FitError):
        fit.gap_results(setting(tmp_path), GAP_CAPS, 1.2, 0.06)


def test_gap_term_offsets_d_by_its_own_share():
    # ideal parts at equal coils: D is exactly the sensor's gap current over the reference's
    # current, and the sensor term with its sign swapped reads the same D negative
    p = dict(CARD, cpin=0.0, lbond=0.0, q=1e9, cns=0.0, cnr=0.0, gns=0.0, gnr=0.0, cka=0.0,
             cin=500e-15, csoc=500e-15, crefa=25e-15, phi8=0.0, phi0=0.0, thetas=0.0,
             thetar=0.0, gs=1.0, gr=1.0, rts=1e4, rtr=1e4, **NO_GAP)
    ref = tank.ratio(p, 1.0, 1.0)
    known = dict(p, igs0=50e-9)
    assert tank.ratio(known, 1.0, 1.0)["d"] == pytest.approx(50e-9 / ref["ir"], rel=1e-9)
    swapped = dict(p, igs0=-50e-9)
    assert tank.ratio(swapped, 1.0, 1.0)["d"] == pytest.approx(-50e-9 / ref["ir"], rel=1e-9)
    slope = dict(p, igs1=30e-9, igs2=-5e-9)
    ad = ref["ad"]
    assert tank.ratio(slope, 1.0, 1.0)["d"] == \
        pytest.approx((30e-9 * ad - 5e-9 * ad ** 2) / ref["ir"], rel=1e-9)
    # a reference offset current scales D down by its share of the reference current
    half = tank.ratio(p, 1.025, 1.0)
    offset = dict(p, igr0=0.01 * half["ir"])
    assert tank.ratio(offset, 1.025, 1.0)["d"] == pytest.approx(half["d"] / 1.01, rel=1e-9)


def test_clock_offset_moves_both_channels_alike():
    # the mixers switching ahead of the clock scale both channels' currents by the same
    # cos(phi - phig) / cos(phi) where the split is real, so D stays
    p = dict(CARD, cpin=0.0, lbond=0.0, q=1e9, cns=0.0, cnr=0.0, gns=0.0, gnr=0.0, cka=0.0,
             phi8=20.0, phi0=20.0, thetas=0.0, thetar=0.0, **NO_GAP)
    base = tank.ratio(p, 1.025, 1.0)
    early = tank.ratio(dict(p, phig=4.0), 1.025, 1.0)
    scale = math.cos(math.radians(16.0)) / math.cos(math.radians(20.0))
    assert early["ir"] == pytest.approx(base["ir"] * scale, rel=1e-9)
    assert early["d"] == pytest.approx(base["d"], rel=1e-6)


# ------------------------------------------------------------------------------ bad input fails
def test_missing_and_garbled_ac_table_fail(tmp_path):
    with pytest.raises(FitError):
        fit.read_ac(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text(" frequency a b\n 1e3 1 2\n 2e3 1 x\n 3e3 1 2\n")
    with pytest.raises(FitError):
        fit.read_ac(bad)


def test_channel_log_without_currents_fails(tmp_path):
    s = setting(tmp_path)
    (tmp_path / "channels.log").write_text("@@ ls vasp 1e-6 3e-4\n@@ ls varp 1e-8 oops\n")
    caps = {"cin": 5e-13, "crefa": 2.6e-14, "cka": 2.2e-15}
    with pytest.raises(FitError):
        fit.channel_ac_results(s, 118e6, caps)


def test_garbled_oscillator_output_fails(tmp_path):
    s = setting(tmp_path)
    (tmp_path / "osc_coils.dat").write_text(" time v(lsen) v(lref)\n 0 0 0\n 1e-9 0.1 nan\n")
    with pytest.raises(FitError):
        fit.osc_coils_results(s)
    with pytest.raises(FitError):
        fit.osc_codes_results(s)


def test_missing_channel_run_fails(tmp_path):
    with pytest.raises(FitError):
        fit.channel_run_results(setting(tmp_path))
    with pytest.raises(FitError):
        fit.tia_results(setting(tmp_path))


def test_dead_tank_fails():
    t = np.linspace(0, 1e-7, 2001)
    with pytest.raises(FitError):
        fitting.tank_phasors(t, 0 * t, 0 * t, 2e-8, 9e-8)


def test_card_round_trip_and_missing_parameter(tmp_path):
    fit.write_card(tmp_path / "a.model", CARD)
    assert fit.read_card(tmp_path / "a.model") == pytest.approx(CARD)
    text = (tmp_path / "a.model").read_text().replace("+ rts=", "+ rtx=")
    (tmp_path / "b.model").write_text(text)
    with pytest.raises(FitError):
        fit.read_card(tmp_path / "b.model")
    with pytest.raises(FitError):
        fit.write_card(tmp_path / "c.model", {k: v for k, v in CARD.items() if k != "phi0"})


def test_netlist_reading_and_its_failures():
    header = mim_header("nom")
    netlist = """
.subckt caps LSEN LREF XS XR CP CN RANGE VDD VSS
X1 LSEN XS sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X2 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
X3 LREF XR sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
X4 LREF yb sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m=3
Cw1 LSEN XS 2.2e-14
Cw2 XR LREF 1f
.ends caps
.subckt lincomp LSEN LREF LO LOB ROP RON RANGE VDD VSS
XCKA LSEN YA sky130_fd_pr__cap_mim_m3_1 w=0.91 l=0.91  $ comment
XCKB LSEN YB sky130_fd_pr__cap_mim_m3_1 w=1.97
+ l=1.97
.ends lincomp
"""
    values, (ca, dw) = capacitors.read_capacitors(netlist, header)
    unit = ca * (3.39 + dw) ** 2
    assert ca == pytest.approx(2e-15) and dw == pytest.approx(0.15)
    assert values["cin"] == pytest.approx(unit + 22e-15)
    assert values["csoc"] == pytest.approx(unit)
    assert values["crefa"] == pytest.approx(unit + 1e-15)
    assert values["crefb"] == pytest.approx(4 * unit + 1e-15)
    assert values["ckb"] == pytest.approx(ca * (1.97 + dw) ** 2)
    with pytest.raises(FitError):
        capacitors.read_capacitors(netlist.replace(".subckt lincomp", ".subckt other"), header)
    with pytest.raises(FitError):
        capacitors.read_capacitors(netlist.replace("l=3.39 w=3.39", "l=3.39"), header)
    with pytest.raises(FitError):
        capacitors.read_capacitors(netlist, "* no capacitor parameters\n")
    with pytest.raises(FitError):
        capacitors.number("f3")


# ------------------------------------------------------------------------------ ngspice checks
def test_mim_formula_against_ac(tmp_path):
    header = mim_header("high")
    ca, dw = capacitors.mim_constants(header)
    deck = header + f"""
V1 a 0 DC 0 AC 1
X1 a 0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
.control
ac lin 1 1meg 1meg
let c = imag(-i(v1)) / (2 * 3.14159265358979 * 1e6)
echo "@@ $&c"
.endc
.end
"""
    c = run_ngspice(tmp_path, "mim check\n" + deck)
    assert c == pytest.approx(capacitors.mim(3.39, 3.39, ca, dw), rel=1e-4)


def test_compiled_model_matches_closed_form(tmp_path):
    osdi = tmp_path / "deveddy_va.osdi"
    proc = subprocess.run(["openvaf", str(fit.VA), "-o", str(osdi)], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    fit.write_card(tmp_path / "card.model", CARD)
    out = {}
    for lsen in (1.025, 0.975):
        deck = f"""model check
.include {tmp_path / 'card.model'}
VDD VDD 0 1.8
IB 0 IBIAS 10u
VEN EN 0 1.8
VRG RANGE 0 0
VB3 B3 0 1.8
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0
VLS LSEN 0 {lsen}
VLR LREF 0 1.0
N1 VDD 0 IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN deveddy_model
.control
pre_osdi {osdi}
op
let d = (v(vosp)-v(vosn))/(v(vorp)-v(vorn))
echo "@@ $&d"
.endc
.end
"""
        out[lsen] = run_ngspice(tmp_path, deck)
    # IBIAS sinks 10 uA through rib, so the tail current is the card's at ibnom
    assert out[1.025] == pytest.approx(tank.ratio(CARD, 1.025, 1.0)["d"], abs=1e-5)
    assert out[0.975] == pytest.approx(tank.ratio(CARD, 0.975, 1.0)["d"], abs=1e-5)


# ------------------------------------------------------------------------------ helpers
def setting(path):
    hdr = path / "header.spice"
    net = path / "cells.spice"
    hdr.write_text("* empty\n")
    net.write_text("* empty\n")
    return fit.Setting({"SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(net),
                        "SIGNOFF_DIR": str(path), "SIGNOFF_VDD": "1.8"})


def mim_header(corner):
    # the MIM model alone: its mismatch parameter stands in for models_global, which wants the
    # transistors' parameters too
    return f"""* {corner}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {COMBINED}/continuous/parameters_cap_{corner}.spice
.param sw_mm_cmim=4.7e-3
.include {COMBINED}/continuous/models_capacitors.spice
"""


def run_ngspice(path, deck):
    (path / "check.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "check.sp"], cwd=path, capture_output=True, text=True)
    found = [ln.split()[1] for ln in proc.stdout.splitlines() if ln.startswith("@@ ")]
    assert proc.returncode == 0 and len(found) == 1, proc.stdout[-2000:] + proc.stderr[-2000:]
    return float(found[0])
