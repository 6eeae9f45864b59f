* mixsw: single-balanced passive current mixer. LO high connects X to OP, LOB high connects X to
* ON. The reference channel's instance gets LO and LOB swapped at the top level (design review R1).
* Ports: X LO LOB OP ON VSS.
.subckt mixsw X LO LOB OP ON VSS
* Switches, nfet_01v8, W = 64 (8 x 8 um), L = 0.15 (minimum, fastest and least charge):
* R_on with the source at the TIA's 0.6 V common mode and the gate at VDD is 31 ohm at tt and
* 33 ohm at ss, 1.7 V, -40 C (44 ohm for W = 48; ngspice operating point, body effect included),
* leaving room for the TIA's input impedance in R_on + R_X <= 50 ohm (design review R11).
* First cut: R_on W = 2310 ohm um at ss, -40 C from the switch table, 36 ohm -> 64 um
* (`python3 sizing/size.py mixsw`). Cgg ~63 fF a switch. X takes the 4-strip side of each switch (8 fingers: 4 drain, 5 source strips).
XMP X LO OP VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9
XMN X LOB ON VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9
* Dummies, half width (32 = 4 x 8 um) with drain and source on the output: a switch that opens
* puts half its channel charge and one overlap on each side; X sees LO and LOB alike, so each
* output gets a dummy clocked by the opposite phase. They also load LO and LOB equally.
XDP OP LOB OP VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
XDN ON LO ON VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
* Wire estimates: X strap to the capacitor array 10 fF; each output run to its TIA 15 fF.
CWX X VSS 10f
CWP OP VSS 15f
CWN ON VSS 15f
.ends mixsw
