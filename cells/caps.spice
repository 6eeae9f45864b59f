* caps: the capacitor array of the front end, 25 fF cap_mim_m3_1 units, each its own instance
* so that each draws its own mismatch (copies made with m share one draw). c0 is the top plate
* (capm, via to M4), c1 the bottom plate (M3, the larger parasitic), which goes to the low-impedance
* side (mixer node, comparator input, VSS). Unit: w = l = 3.386 um, 2 fF/um2 x (3.386+0.15)^2 =
* 25.0 fF in the model (`python3 sizing/size.py caps`).
* Ports: LSEN LREF XS XR CP CN RANGE VDD VSS.
*   Cin  = 20 units LSEN -> XS (500 fF: the sensor channel's V2I, 4 f Cin = 252 uA/V at 126 MHz)
*   Csoc = 20 units LREF -> XS (= Cin: offset compensation, the anti-phase reference node cancels
*          the standoff part of the sensor current before the mixer)
*   Cref = 1 unit LREF -> XR, plus 3 units (YB) switched to XR by RANGE=1: 25 fF (range A, beta =
*          0.05) or 100 fF (range B, beta = 0.2). With RANGE=0 the 3 units' bottom plate is shunted
*          to VSS, so LREF keeps the same 100 fF load in both ranges.
*   Cbal = 4 units LSEN -> VSS, a copy of Cref's load on LSEN (node loads within 10 fF).
*   Ccomp = 8 units LSEN -> CP and 8 units LREF -> CN (200 fF each, the comparator's input).
.subckt caps LSEN LREF XS XR CP CN RANGE VDD VSS
* Cin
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
* Csoc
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
* Cref: fixed unit and the three range units
XCREF1 LREF XR sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCREF2 LREF YB sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCREF3 LREF YB sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCREF4 LREF YB sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
* Cbal
XCBAL1 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCBAL2 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCBAL3 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCBAL4 LSEN VSS sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
* Ccomp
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
* Range switches, nfet_01v8 W = 8 (2 x 4 um), L = 0.15: ~150 ohm at the 0.6 V common mode
* against the 75 fF unit group's 17 kohm at 126 MHz, a phase of 0.5 deg on 3/4 of range B's
* reference current, within the 2 deg channel budget (design review R11).
XSWB YB RANGE XR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XSWA YB RB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* RANGE inverter driving the shunt switch: the pin is static, so speed does not matter; small
* devices at L = 0.15 (pMOS 1 um, nMOS 0.5 um), pMOS twice as wide for a mid-supply trip point.
XINP RB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN RB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Wire estimates: LSEN and LREF buses over the array 20 fF each (equal routing); XS strap 20 fF;
* XR 8 fF; CP, CN runs to the comparator 10 fF each; YB 3 fF.
CWLS LSEN VSS 20f
CWLR LREF VSS 20f
CWXS XS VSS 20f
CWXR XR VSS 8f
CWCP CP VSS 10f
CWCN CN VSS 10f
CWYB YB VSS 3f
.ends caps
