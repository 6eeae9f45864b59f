* osc: excitation oscillator core. Thick-oxide pMOS cross-coupled pair and the on-chip tank.
* Ports: VDD TAIL LSEN LREF. The coils (off chip, 100 nH each, centre at ground) set the DC of
* LSEN and LREF to 0 V, so the pair's gates sit at 0 V and its sources at TAIL.
.subckt osc VDD TAIL LSEN LREF
* Cross-coupled pair, sky130_fd_pr__pfet_g5v0d10v5: a node swings to about -0.9 V at code 8 while
* TAIL sits near +1 V, so gate-source reaches ~2 V, beyond a 1.8 V device. W = 192 um (24 x 8 um),
* W = 200 um (25 x 8 um), L = 0.5 (minimum): near weak inversion at code 0 (260 uA a side, gm/ID
* ~14 at tt), so that V(TAIL) = Vsg stays <= 1.22 V at ss, -40 C, 80 mV inside the 1.30 V budget
* of design review R7 (first cut from the gm/ID table: `python3 sizing/size.py osc`, 196 um).
* Body in its own n-well tied to TAIL (no body effect; the p+ drains never exceed TAIL).
* Junctions: 25 fingers, wf = 8: 13 drain and 13 source strips of 0.29 um.
XM1 LSEN LREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=25 ad=30.16 as=30.16 pd=111.54 ps=111.54
XM2 LREF LSEN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=25 ad=30.16 as=30.16 pd=111.54 ps=111.54
* Tank: two 4 pF cap_mim_m3_1 anti-parallel (design review R9), 44.57 x 44.57 um each:
* 2 fF/um2 x (44.57+0.15)^2 = 4.00 pF. With the two 100 nH coils in series (200 nH) and 8 pF
* differential this resonates at 126 MHz before parasitics. c0 is the top plate. Side from the
* MIM model (`python3 sizing/size.py tank`).
XCT1 LSEN LREF sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT2 LREF LSEN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* Differential shunt, res_high_po w=2, l=37: 325 ohm/sq x 18.5 sq + heads ~ 6.3 kohm, which with
* the coils' own R_p,diff = 2 Q w L = 3.2 kohm gives R_p,diff ~ 2.1 kohm, so that the node
* amplitude I_tail R_p/pi is ~0.9 V at code 8, current-limited (design review R3); first cut
* 6.2 kohm, l = 37.1 um (`python3 sizing/size.py tank`). Body on VDD (the tank sits over an n-well
* shield tied to VDD).
XRSH LSEN LREF VDD sky130_fd_pr__res_high_po w=2 l=37
* Wire estimates (plain C, returned to the VDD shield): each tank half's M3 bottom plate
* ~2000 um2 x 0.014 fF/um2 = 28 fF on the node it connects to; pair routing 15 fF a node.
CWB1 LREF VDD 28f
CWB2 LSEN VDD 28f
CWR1 LSEN VDD 15f
CWR2 LREF VDD 15f
.ends osc
