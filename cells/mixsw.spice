.subckt mixsw X LO LOB OP ON VDD VSS
* SWITCHES
* LO high connects X to OP, LOB high X to ON; the reference channel's instance gets LO and LOB
* swapped at the top level (design review R1).
* W = 64 at minimum L: R_on 24 ohm at tt and 34 ohm at ss_cold with the source at the TIA's 0.6 V
* (44 ohm for W = 48), inside R_on + R_X <= 50 ohm (design review R11). First cut from the switch
* table's R_on W of 2310 ohm um at ss, -40 C (sizing/size.py mixsw). Cgg ~63 fF a switch.
* Drawn as pairs of MP and MN fingers around shared X strips: X has 9 strips, OP and ON 4 each.
XMP X LO OP VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=10.44 as=9.28 pd=74.61 ps=66.32
XMN X LOB ON VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=10.44 as=9.28 pd=74.61 ps=66.32

* X COMPENSATION
* X floats in each gap between the two switches. The opening switch leaves half its channel
* charge and its gate overlap on X, and that dip of ~30 mV, held for the gap, pumps common mode
* into the coils through Cin and Csoc, which return it into X at f_exc when the two gaps differ:
* 5% of range-A full scale per degree of gap difference at code 0 with the output-side dummies
* this cell had. A half-width device on X, both ends on X, gated by the opening switch's own
* clock inverted here, draws the same charge from X as the clock falls and tracks the switch's
* overdrive at every corner, so X stays put through the gap.
XCP X LOX X VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XCN X LOBX X VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* OUTPUT DUMMIES
* Half width, shorted on the output, on the opposite phase: they take the charge that the switch
* puts on its output as it opens, and they load LO and LOB equally. They do not change the
* sensitivity to the gaps, but without them the clock lines lose 64 fF, the comparator's edges
* move, and the model's agreement with the transistors read 1.01% of full scale at tt (limit 1%).
XDP OP LOB OP VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XDN ON LO ON VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* CLOCK INVERTERS
* 4/8 um, so the compensation lands well inside the ~80 ps gap: with 2/4 um it came late and left
* 2.1% of full scale per degree (bench clocks). Each adds ~15 fF to its clock line.
XINP LOX LO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINN LOX LO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIBP LOBX LOB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIBN LOBX LOB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mixsw
