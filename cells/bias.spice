* bias: reference-current mirror for deveddy.
* IBIAS: 10 uA pushed in by the MCU. A wide-swing cascoded nMOS mirror copies it to three sinks:
* IDAC 20 uA (tail DAC reference), IOTS and IOTR 10 uA each (op-amp IREF pins).
* Reference stack: IBIAS(=cascode gate YN) - XR1 - XN(=source gate) - XMR2 (gate YN) - NR - XMR1 (gate XN) - VSS.
* YN sits I*R = 0.15 V above XN, so every source sits at Vds ~ 0.22 V (Vdsat 0.19 V) and each output
* moves by < 1 % from 0.3 V up to VDD - 0.3 V. IBIAS sits at 0.84..0.95 V, so the MCU's 10 Mohm
* takes ~0.9 % of the 10 uA (the outputs read -0.9 % at 0.8 V, -1.3 % worst over the pin range at tt).
* Unit = source nfet 12/6 + cascode nfet 16/0.5 at 10 uA; IDAC is two units, each output its own instances.
* EN=0: XSH shunts IBIAS to VSS (pin held at a few mV instead of floating up on the MCU source);
* with YN and XN at ~0 V every output is off. Nothing else draws supply current (only the EN inverter).
* First-cut mirror unit: `python3 sizing/size.py bias` (gm/ID 9 at L = 6: 10.5 um; 12 um drawn).
.subckt bias VDD VSS EN IBIAS IDAC IOTS IOTR

* --- reference stack ---
XR1 IBIAS XN VSS sky130_fd_pr__res_high_po w=1 l=46.2 $ ~15.4 kohm: 10 uA x R = 0.15 V, sets Vds of the sources ~ 0.22 V (Vdsat ~ 0.19 V)
XMR1 NR XN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ source: J = 5 uA/sq, gm/ID ~ 9 (low, for matching: sigma(I) ~ 0.35 % an output), Vdsat ~ 0.19 V; L = 6 for ro (gm/gds ~ 18); WL = 72 um2 keeps C(XN) ~ 3 pF
XMR2 XN IBIAS NR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ cascode replica: same W/L as the output cascodes, so every source copies Vds(XMR1)

* --- outputs (sinks) ---
XMS_DA NB_DA XN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ IDAC unit 1 of 2 (20 uA = two separate 10 uA units): source, copy of XMR1
XMC_DA IDAC IBIAS NB_DA VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ unit cascode: gm/ID ~ 20, Vdsat ~ 0.07 V (output down to 0.3 V); L = 0.5 for gm/gds ~ 100
XMS_DB NB_DB XN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ unit source 10 uA, copy of XMR1
XMC_DB IDAC IBIAS NB_DB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ unit cascode, as XMC_DA
XMS_TS NB_TS XN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ unit source 10 uA, copy of XMR1
XMC_TS IOTS IBIAS NB_TS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ unit cascode, as XMC_DA
XMS_TR NB_TR XN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ unit source 10 uA, copy of XMR1
XMC_TR IOTR IBIAS NB_TR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ unit cascode, as XMC_DA

* --- enable ---
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ EN inverter: minimum L, Wp/Wn = 2 for a mid-rail trip point
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ EN inverter nMOS
XSH IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ EN=0 shunt: R_on ~ 0.4 kohm holds IBIAS at 3..6 mV with 10 uA in; off leakage pA
.ends bias
