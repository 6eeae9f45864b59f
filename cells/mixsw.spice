.subckt mixsw X LO LOB OP ON VSS
* SWITCHES
* LO high connects X to OP, LOB high X to ON; the reference channel's instance gets LO and LOB
* swapped at the top level (design review R1).
* W = 64 at minimum L: R_on 24 ohm at tt and 34 ohm at ss_cold with the source at the TIA's 0.6 V
* (44 ohm for W = 48), inside R_on + R_X <= 50 ohm (design review R11). First cut from the switch
* table's R_on W of 2310 ohm um at ss, -40 C (sizing/size.py mixsw). Cgg ~63 fF a switch.
* Drawn as pairs of MP and MN fingers around shared X strips: X has 9 strips, OP and ON 4 each.
XMP X LO OP VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=10.44 as=9.28 pd=74.61 ps=66.32
XMN X LOB ON VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=10.44 as=9.28 pd=74.61 ps=66.32
* DUMMIES
* Half width, shorted on the output. An opening switch puts half its channel charge and one
* overlap on each side and X sees LO and LOB alike, so each output gets a dummy on the opposite
* phase. They also load LO and LOB equally.
XDP OP LOB OP VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XDN ON LO ON VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
.ends mixsw
