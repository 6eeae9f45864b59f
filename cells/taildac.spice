* taildac: wide-swing cascoded pMOS tail-current DAC for the deveddy LC oscillator.
* I(TAIL) = 520 uA + code x 109.3 uA, code = 8 B3 + 4 B2 + 2 B1 + B0 (520 uA .. 2.16 mA), sourced out of TAIL.
* Reference: the bias block sinks 20 uA out of IDAC. Reference stack VDD - XMR1 (gate X) - XMR2 (gate Y)
* - X - XR1 - Y(=IDAC): the cascode gate Y sits I*R ~ 0.09 V below the source gate X; with the cascode
* replica at L = 0.18 (|Vt| ~ 0.88 V against 1.02 V for the L = 1 sources) every source sits at
* Vsd ~ 0.27 V (Vdsat 0.17 V). Up to V(TAIL) ~ VDD - 0.45 V the cascodes are saturated; above it they
* go into triode and the L = 1 sources' own output resistance (gm/gds ~ 50) holds the current within
* 1.6 % at VDD - 0.35 V at every corner.
* First-cut unit sizes: `python3 sizing/size.py taildac` (gm/ID 10 at |Vds| 0.9 V gives 94 um; the
* unit runs at Vsd ~0.27 V, where the same device carries less, hence 110 um).
* Units: 109.3 uA each = source pfet W/L = 110/1 + cascode pfet W/L = 35/0.18; the base is four units
* plus a 0.757-unit pair (520/109.3 = 4.7575). Each group is its own instance pair (own mismatch draw).
* All sources use ~5 um fingers (4.9..5.0): the model's current per um moves ~0.5 % per 0.1 um of finger width.
* Switching: each group's cascode gate goes to Y (on) or to VDD (off) through a transmission gate and
* a pull-up; nothing sits in series with the output. EN=0: X (all source gates) and the base group's
* cascode gate at VDD, no current.
* Why regular pfet_01v8 and not lvt: the lvt device loses 10..20 % of its current between Vsd = 0.4 and
* 0.15 V even at L = 1 (strong DIBL/CLM); the regular device at L = 1 loses ~4 %.
.subckt taildac VDD VSS EN B0 B1 B2 B3 IDAC TAIL

* --- reference stack (20 uA from IDAC) ---
XMR1 NR X VDD VDD sky130_fd_pr__pfet_01v8 w=19.79 l=1 nf=4 ad=2.87 as=4.304 pd=11.05 ps=16.58 $ source replica: unit/5.465 made 1.7 % narrower so tt centres the 0.6..VDD-0.35 V window (absorbs the -0.8 % IBIAS loss in the MCU's 10 Mohm and the -1.3 % compliance slope); same L and finger width as the units
XMR2 X IDAC NR VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.18 nf=2 ad=0.9135 as=1.827 pd=3.73 ps=7.46 $ cascode replica: W scaled with XMR1, same J as the unit cascodes so every source copies Vsd(XMR1)
XR1 X IDAC VSS sky130_fd_pr__res_high_po w=1 l=12.3 $ ~4.4 kohm: 20 uA x R = 0.09 V cascode-gate offset (Y = IDAC); IDAC >= 0.34 V at ss -40 C

* Each binary group is one source instance and one cascode instance of k units in parallel (same
* L, same ~5 um fingers, W and nf x k). The kit's mismatch sigma goes as 1/sqrt(W L), so a group
* drawn as one wide device carries the statistics of the sum of its k units (what the DAC's output
* sees); groups and the reference are separate draws. Fewer instances keep the whole-circuit
* transients short.
* --- base: 4.7575 units (520 uA), on with EN ---
XMS_B NB_B X VDD VDD sky130_fd_pr__pfet_01v8 w=440 l=1 nf=88 ad=63.8 as=65.25 pd=245.5 ps=251.1 $ four unit sources 109.3 uA each: J ~ 1 uA/sq, gm/ID ~ 10, Vdsat ~ 0.17 V; L = 1 for ro (gm/gds ~ 50) and matching; unit WL = 110 um2 keeps C(X) ~ 20 pF (turn-on ~ 0.9 us)
XMC_B TAIL YB NB_B VDD sky130_fd_pr__pfet_01v8 w=140 l=0.18 nf=28 ad=20.3 as=21.75 pd=78.12 ps=83.7 $ four unit cascodes: gm/ID ~ 12, Vdsat ~ 0.14 V; short L = 0.18 gives W/L = 194 a unit at W = 35, so C(TAIL) stays < 1 pF; its lower |Vt| keeps IDAC >= 0.34 V
XMS_BF NB_BF X VDD VDD sky130_fd_pr__pfet_01v8 w=83.33 l=1 nf=17 ad=12.79 as=12.79 pd=49.34 ps=49.34 $ 0.757-unit source: W = 0.7575 x 110, same J
XMC_BF TAIL YB NB_BF VDD sky130_fd_pr__pfet_01v8 w=26.51 l=0.18 nf=5 ad=4.613 as=4.613 pd=17.65 ps=17.65 $ 0.757-unit cascode: W = 0.7575 x 35, same J

* --- B0: 1 unit ---
XMS_0 NB_0 X VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=1 nf=22 ad=15.95 as=17.4 pd=61.38 ps=66.96 $ 1 x the unit source
XMC_0 TAIL Y0 NB_0 VDD sky130_fd_pr__pfet_01v8 w=35 l=0.18 nf=7 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ 1 x the unit cascode

* --- B1: 2 units ---
XMS_1 NB_1 X VDD VDD sky130_fd_pr__pfet_01v8 w=220 l=1 nf=44 ad=31.9 as=33.35 pd=122.8 ps=128.3 $ 2 x the unit source
XMC_1 TAIL Y1 NB_1 VDD sky130_fd_pr__pfet_01v8 w=70 l=0.18 nf=14 ad=10.15 as=11.6 pd=39.06 ps=44.64 $ 2 x the unit cascode

* --- B2: 4 units ---
XMS_2 NB_2 X VDD VDD sky130_fd_pr__pfet_01v8 w=440 l=1 nf=88 ad=63.8 as=65.25 pd=245.5 ps=251.1 $ 4 x the unit source
XMC_2 TAIL Y2 NB_2 VDD sky130_fd_pr__pfet_01v8 w=140 l=0.18 nf=28 ad=20.3 as=21.75 pd=78.12 ps=83.7 $ 4 x the unit cascode

* --- B3: 8 units ---
XMS_3 NB_3 X VDD VDD sky130_fd_pr__pfet_01v8 w=880 l=1 nf=176 ad=127.6 as=129 pd=491 ps=496.6 $ 8 x the unit source
XMC_3 TAIL Y3 NB_3 VDD sky130_fd_pr__pfet_01v8 w=280 l=0.18 nf=56 ad=40.6 as=42.05 pd=156.2 ps=161.8 $ 8 x the unit cascode

* --- control logic (1.8 V CMOS; the pins come through 1 kohm with 1 ns edges and are static) ---
* EN gates the whole DAC through the source-gate pull-up XPUX (EN=0: X at VDD, no source conducts),
* so each bit needs only its complement: B drives its switch's nMOS and pull-up directly, NB<i>
* (one inverter) the switch's pMOS.
XIE1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ EN inverter: minimum L, Wp/Wn = 2 for a mid-rail trip point
XIE1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ EN inverter nMOS
XIE2P EN_I ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ second inverter: drives the base switch and the X pull-up
XIE2N EN_I ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ second inverter nMOS
XIN0P NB0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ B0 inverter, as the EN inverter
XIN0N NB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ B0 inverter nMOS
XIN1P NB1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ B1 inverter, as the EN inverter
XIN1N NB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ B1 inverter nMOS
XIN2P NB2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ B2 inverter, as the EN inverter
XIN2N NB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ B2 inverter nMOS
XIN3P NB3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ B3 inverter, as the EN inverter
XIN3N NB3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ B3 inverter nMOS

* --- cascode-gate switches: transmission gate to Y (=IDAC) when on, pull-up to VDD when off ---
* No DC current flows in them; W sets only the settling of the group's gate (~0.5 pF for B3) and leakage.
XTGBN YB EN_I IDAC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG nMOS: passes Y (0.34..0.76 V) with Vgs >= 0.9 V; R_on ~ 1 kohm x C_gate < 1 ns
XTGBP YB ENB IDAC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG pMOS: covers the upper end of Y at ff
XPUB YB EN_I VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ pull-up: cascode gate to VDD when off (Vsg = 0: group off)
XTG0N Y0 B0 IDAC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG nMOS, as XTGBN
XTG0P Y0 NB0 IDAC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG pMOS, as XTGBP
XPU0 Y0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ pull-up, as XPUB
XTG1N Y1 B1 IDAC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG nMOS, as XTGBN
XTG1P Y1 NB1 IDAC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG pMOS, as XTGBP
XPU1 Y1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ pull-up, as XPUB
XTG2N Y2 B2 IDAC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG nMOS, as XTGBN
XTG2P Y2 NB2 IDAC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG pMOS, as XTGBP
XPU2 Y2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ pull-up, as XPUB
XTG3N Y3 B3 IDAC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG nMOS, as XTGBN
XTG3P Y3 NB3 IDAC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ TG pMOS, as XTGBP
XPU3 Y3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ pull-up, as XPUB
XPUX X EN_I VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ EN=0: source gates to VDD, so nothing conducts even with a leaky IDAC or a bit high
.ends taildac
