"""Tests of the offset budget's netlist instrumentation (sizing/offset.py): each matched device
gets its own 0 V source at the right terminal, and the kit's matching sigma for its area."""
import importlib.util
import math
import os

import pytest

HERE = os.path.dirname(__file__)
SPEC = importlib.util.spec_from_file_location("offset", os.path.join(HERE, "..", "sizing", "offset.py"))
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)

CELL = """* a test cell
.subckt amp VDD VSS INP G1
XM1 G1 INP S VDD sky130_fd_pr__pfet_01v8_lvt w=900 l=4 nf=90 ad=130.5 as=133.4 pd=476.1 ps=486.68
XML G1 VB DL VSS sky130_fd_pr__nfet_01v8 w=37.6 l=4 nf=4
XRL DL VSS VSS sky130_fd_pr__res_high_po w=5.73 l=98.85
XCC G1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends amp
XTOP a b c d amp
"""


def test_gate_and_resistor_get_their_own_source():
    netlist, devices = offset.instrument(CELL)
    lines = netlist.splitlines()
    assert "XM1 G1 g_xm1 S VDD sky130_fd_pr__pfet_01v8_lvt w=900 l=4 nf=90 ad=130.5 as=133.4 pd=476.1 ps=486.68" in lines
    assert "vstep_xm1 g_xm1 INP 0" in lines
    assert "XRL r_xrl VSS VSS sky130_fd_pr__res_high_po w=5.73 l=98.85" in lines
    assert "vstep_xrl DL r_xrl 0" in lines
    # the capacitor and the instance outside a subcircuit are left alone
    assert "XCC G1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20" in lines
    assert "XTOP a b c d amp" in lines
    assert [d[1] for d in devices] == ["xm1", "xml", "xrl"]


def test_sigma_is_the_kits_matching_constant_over_root_area():
    _, devices = offset.instrument(CELL)
    sigma = {name: s for _, name, _, s in devices}
    assert sigma["xm1"] == pytest.approx(10.89e-3 / math.sqrt(3600))
    assert sigma["xml"] == pytest.approx(3.356e-3 / math.sqrt(150.4))
    assert sigma["xrl"] == pytest.approx(2.06e-2 / math.sqrt(5.73 * 98.85))
