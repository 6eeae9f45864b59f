.subckt osc VDD VSS TAIL LSEN LREF

* PAIR
* Thick oxide (g5v0d10v5): a node swings to -0.9 V at code 8 while TAIL sits near +1 V, so gate to
* source reaches ~2 V. L = 0.5 (minimum), W = 200 um near weak inversion at code 0 (gm/ID ~14), so
* V(TAIL) stays <= 1.22 V at ss, -40 C (sizing/size.py osc). The coils hold both nodes at 0 V DC.
* Own n-well on TAIL: no body effect, and the p+ drains never rise above TAIL.
XM1 LSEN LREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=25 ad=30.16 as=30.16 pd=111.54 ps=111.54
XM2 LREF LSEN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=25 ad=30.16 as=30.16 pd=111.54 ps=111.54
* TANK
* Centre-tapped on TAIL: 16 pF from each node to TAIL (8 pF across the tank, 126 MHz with the
* coils before parasitics). TAIL is the common mode's tap at 2 and 4 f_exc, so the pair's even
* harmonic current closes through these capacitors instead of the coils, and the drive left
* (TAIL's own swing into the DAC's ~0.2 pF) is ~8x smaller than with a floating tank. Top plates
* (c0) on TAIL, bottom plates on the nodes: a bottom plate on TAIL would add to that 0.2 pF.
XCT1 TAIL LSEN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57  $ 4.00 pF a unit, four a side
XCT2 TAIL LSEN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT3 TAIL LSEN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT4 TAIL LSEN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT5 TAIL LREF sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT6 TAIL LREF sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT7 TAIL LREF sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT8 TAIL LREF sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* SHUNT
* res_high_po w=2 l=37, ~6.3 kohm: with the coils' own 3.2 kohm, R_p,diff ~2.1 kohm, so the tank
* is current-limited at code 8 (node amplitude I_tail R_p/pi ~0.9 V). Body on the VDD shield.
XRSH LSEN LREF VDD sky130_fd_pr__res_high_po w=2 l=37

* ESTIMATES
CWB1 LSEN VDD 112f  $ bottom plates, 4 x 2000 um2 x 0.014 fF/um2
CWB2 LREF VDD 112f
CWR1 LSEN VDD 15f  $ pair routing
CWR2 LREF VDD 15f
CWT TAIL VSS 110f  $ pair n-well to substrate, ~700 um2 and 150 um of edge
.ends osc
