.subckt caps LSEN LREF XS XR CP CN RANGE VDD VSS
* Every unit is its own instance, because copies made with m share one mismatch draw. Top plate
* c0 (capm) on LSEN or LREF, bottom plate c1 (M3, the larger parasitic) on the low-impedance side.
* Unit 25 fF: 2 fF/um2 x (3.386 + 0.15)^2 in the model (`python3 sizing/size.py caps`).
* The layout's ring of dummy units has both plates on VSS and is not listed, since LVS drops
* shorted dummies.
* CIN
* 500 fF, the sensor channel's V2I: 4 f Cin = 252 uA/V at 126 MHz
XCIN1 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN2 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN3 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN4 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN5 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN6 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN7 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN8 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN9 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN10 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN11 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN12 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN13 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN14 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN15 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN16 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN17 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN18 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN19 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCIN20 LSEN XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
* CSOC
* equal to Cin, fed from the anti-phase LREF to cancel the standoff current before the mixer
XCSOC1 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC2 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC3 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC4 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC5 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC6 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC7 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC8 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC9 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC10 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC11 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC12 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC13 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC14 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC15 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC16 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC17 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC18 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC19 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCSOC20 LREF XS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
* CREF
* one fixed unit on XR and three on YB, switched to XR by RANGE: 25 fF in range A (beta 0.05),
* 100 fF in range B (beta 0.2). With RANGE low YB is shunted to VSS, so LREF sees 100 fF in
* both ranges.
XCREF1 LREF XR sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCREF2 LREF YB sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCREF3 LREF YB sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCREF4 LREF YB sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
* CBAL
* Cref's 100 fF copied onto LSEN, to hold the two tank nodes' loads within 10 fF
XCBAL1 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCBAL2 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCBAL3 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCBAL4 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
* CCOMP
* 200 fF a side into the comparator's current inputs
XCCP1 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCP2 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCP3 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCP4 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCP5 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCP6 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCP7 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCP8 LSEN CP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN1 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN2 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN3 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN4 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN5 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN6 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN7 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCCN8 LREF CN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
* RANGE SWITCHES
* W = 8 um (2 x 4), L = 0.15: ~150 ohm at the 0.6 V common mode against the three units' 17 kohm
* at 126 MHz, 0.5 deg on 3/4 of range B's reference current (design review R11 allows 2 deg)
XSWB YB RANGE XR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XSWA YB RB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* RANGE INVERTER
* static pin, so small devices, the pMOS twice as wide for a mid-supply trip point
XINP RB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN RB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends caps
