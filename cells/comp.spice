.subckt comp VDD VSS EN CP CN LO LOB
* The two couplings (stage 1 to 2, stage 2 to 3; 100 fF with ~40 kohm) each give ~18 deg of lead
* at 120 MHz, which cancels part of the comparator's delay. They had ~60 kohm (12 deg) until the
* drawn wiring added 14 to 20 deg of delay (the extracted cell read 51.7 deg at ss_cold). More
* lead than this (25 kohm) moved D from code 0 to code 5 by up to 6.9% of full scale at ff_hot:
* the ratio follows the clock's phase once its change with amplitude grows. The delay budget
* comes from the inverter table (`python3 sizing/size.py comp`: FO4 51 ps at tt, 61 ps at ss).
* Junction areas and perimeters are those of the drawn layout as Magic counts them. The shorted
* dummies beside the input pairs, the forward inverters and the sinks are not listed, since LVS
* drops them.

* ENABLE
* EN comes through 1 kohm with 1 ns edges.
XMEBn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ EN inverter, minimum size: static node
XMEBp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ p:n = 3 for a mid-supply trip point
XMEIn ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ buffer, drives the preamp tail switch and the bias enable (static)
XMEIp ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ p:n = 3

* BIAS
* Constant-gm (beta-multiplier) reference, ~24 uA at tt; it sets the CG current and gm, and
* its start-up cannot rest at zero current. The preamp biases itself.
XMB1 BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ core diode, L 0.5 for mirror accuracy
XMB2 BP BN RS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ K = 4: gm = 2(1-1/sqrt K)/RB, constant over corners
XRB RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.4  $ ~4.5 kohm (head included): I ~ 24 uA at tt with K = 4
XMB3 BN BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29  $ mirror into the core diode
XMB4 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pMOS diode
XMBE1 BP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ EN=0: pMOS mirror off
XMBE2 BN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ EN=0: nMOS mirror off
XMSU1 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ start-up: weak pull-up (~1 uA), on while EN=1
XMSU2 SU BN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ running core (BN up) holds SU low; wide, so SU stays near VSS while the clock lines swing nearby
XMSU3 BP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ zero-current state (BN low): SU high pulls BP down, current starts
XMSU4 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ EN=0: SU low, start-up off
XMB5 VG BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29  $ reference current into the CG gate replica
XMR VG VG VGR VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ CG replica at its current density (1/16 of 12 um)
XRR VGR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=16.6  $ ~17.5 kohm: CP, CN sit at ~0.4 V (tt), the sinks' headroom

* STAGE 1
* Common-gate current input, class A at ~0.4 mA a side, so linear past 300 uA peak. Each
* CG gate is AC-coupled from the other input, so the input is differential: DM resistance
* ~1/(2 gm) ~ 0.15 kohm, CM impedance high (Ccomp loads across the tank, not to ground).
* The 1.5 kohm loads turn the current into +-70 mV at the lowest code.
XMSKP CP BN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ sink 16 x the reference: ~0.4 mA at tt (>= 0.3 mA at every corner), L 0.5 for output resistance
XMSKN CN BN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ matched sink
XMCGP XP GP CP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ CG, gm/Id ~9 at 0.4 mA: gm ~3.5 mS, boosted x2 by the cross-coupling; L min for speed
XMCGN XN GN CN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ matched CG
XRGP VG GP VSS sky130_fd_pr__res_high_po w=0.35 l=60  $ ~60 kohm gate bias: corner 27 MHz with CC
XRGN VG GN VSS sky130_fd_pr__res_high_po w=0.35 l=60  $ matched
XCCP1 CN GP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ cross-coupling 4 x 25 fF >> Cgs ~10 fF: vgs = -2 v_dm
XCCP2 CN GP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 2 of 4
XCCP3 CN GP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 3 of 4
XCCP4 CN GP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 4 of 4
XCCN1 CP GN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ cross-coupling, matched
XCCN2 CP GN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 2 of 4
XCCN3 CP GN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 3 of 4
XCCN4 CP GN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 4 of 4
XRLP VDD XP VSS sky130_fd_pr__res_high_po w=1.41 l=5.3  $ 1.5 kohm load: 0.6 V drop at 0.4 mA, +-0.4 V at 255 uA peak; wide for current density
XRLN VDD XN VSS sky130_fd_pr__res_high_po w=1.41 l=5.3  $ matched load

* LEAD NETWORK
* C 100 fF, R ~40 kohm to VB: +phase = atan(1/(w R C)) ~18 deg at 120 MHz.
XCLP1 XP PIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ lead coupling
XCLP2 XP PIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 2 of 4
XCLP3 XP PIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 3 of 4
XCLP4 XP PIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 4 of 4
XCLN1 XN PIN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ lead coupling, matched
XCLN2 XN PIN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 2 of 4
XCLN3 XN PIN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 3 of 4
XCLN4 XN PIN sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 4 of 4
XRBP VB PIP VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ lead resistor, sets the preamp input CM at its own bias VB
XRBN VB PIN VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ matched

* STAGE 2
* Self-biased complementary (Bazes-type) preamp, ~45 uA a side at tt. The nMOS and lvt pMOS
* pairs share the input; both tails take their gate from the output common mode VB (RCM pair),
* and the input common mode is VB too, through the lead resistors.
XMN1 OUTM PIP SN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87  $ gm/Id ~13, L min for speed
XMN2 OUTP PIN SN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87  $ matched to MN1
XMP1 OUTM PIP SP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87  $ lvt: |Vt| ~0.6 V at ss -40 C, so the pMOS half still works at 1.7 V
XMP2 OUTP PIN SP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87  $ matched to MP1
XMNT SN VB SNE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ tail, 2x the pair: gate from output CM
XMNE SNE ENI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ enable switch, deep triode
XMPT SP VB SPE VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ tail, 2x the pair, lvt like the pair
XMPE SPE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=5.22 pd=26.32 ps=39.48  $ enable switch, deep triode
XRCM1 OUTP VB VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ ~20 kohm: output CM sense for the tails
XRCM2 OUTM VB VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ matched to RCM1
XMVB VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.0725 pd=1.58 ps=0.79  $ EN=0: VB, preamp inputs and outputs to VSS

* STAGE 3
* Continuous-time latch, LP high while CP > CN. The preamp outputs are AC-coupled into two
* inverters biased at their own switching point VM (a quarter-size replica with input tied
* to output), so both switch at the preamp's zero crossing at every corner; the starved
* cross-coupled pair regenerates with little hysteresis.
XCFP1 OUTM LIM sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ latch coupling 100 fF >> inverter gate ~6 fF; with RFP: lead atan(1/(w R C))
XCFP2 OUTM LIM sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 2 of 4
XCFP3 OUTM LIM sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 3 of 4
XCFP4 OUTM LIM sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 4 of 4
XCFM1 OUTP LIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ latch coupling, matched
XCFM2 OUTP LIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 2 of 4
XCFM3 OUTP LIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 3 of 4
XCFM4 OUTP LIP sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386  $ unit 4 of 4
XRFP VM LIM VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ ~40 kohm to the switching point: corner ~40 MHz
XRFM VM LIP VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ matched
XMRMn VM VM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79  $ replica of the forward inverter, 1/4 size: VM = its switching point
XMRMp VM VM RMS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica pMOS, 1/4 of MFPp
XMRME RMS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ EN=0: replica off; wide, so its drop (~5 mV) leaves VM at the switching point
XMRMD VM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.145 pd=0.79 ps=1.58  $ EN=0: VM = 0, so LP = LM = VDD
XMFPn LP LIM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ forward inverter
XMFPp LP LIM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29  $ lvt: biased at mid-supply, still strong at ss -40 C, 1.7 V; 2x the nMOS width for equal edges
XMFMn LM LIP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ forward inverter, matched
XMFMp LM LIP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29  $ matched
XMXPn LP LM XS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross pair, short L: high gm near the switching point
XMXPp LP LM XSP VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ cross pair
XMXMn LM LP XS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross pair, matched
XMXMp LM LP XSP VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ cross pair, matched
XMXE XS BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ starves the cross pair at ~12 uA from the reference (half of MB1): hysteresis ~ I/gm(forward), equal for both edges; EN=0: off
XMXEP XSP BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same ~12 uA on the pMOS side (half of MB4), so both switching thresholds shift alike

* DRIVERS
* LO = not(LM), LOB = not(LP); with EN low LP = LM = VDD and LO = LOB = 0. Each line is an
* inverter, a NAND and an inverter into about 250 fF.
* The NANDs are cross-coupled for break-before-make. The mixer switches (source at the TIAs'
* 0.6 V) conduct above ~1.1 V of gate; were LO and LOB both above it at an edge, the switches'
* gate charge and the X node's current would split between OP and ON by the edges' picoseconds,
* and a skew that follows the tank's common mode (Vs - Vr) then reads as a gain error in one
* channel and an opposite one in the other (reference mixer swapped): D moved 7% of full scale
* from code 0 to 5 (Design failures: comparator). A2 = NAND(A1, B2), B2 = NAND(B1, A2): LO can
* rise only once LOB has begun to fall, and a NAND delay later; the same for LOB. The falling
* (opening) edges, which set the commutation phase, keep the inverter path.
* A1 and B1 are cross-coupled by a small latch, so they flip together at the crossing of LP and
* LM: each line's first inverter reads its latch node against a threshold, and the latch's
* mismatch skewed LP against LM by up to 20 deg of gap (tt seed 8) when each line followed its
* own node.
XMDA1n A1 LM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nMOS-heavy: switching point below mid-supply, so the slower-rising latch node trips it as early as the falling one (duty 50%)
XMDA1p A1 LM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ lvt: input passes mid-supply slowly, strong at ss -40 C
XMKAn A1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ crossing latch: a quarter of the first inverter, so it aligns A1 with B1 without holding either
XMKAp A1 B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ half of the first inverter's pMOS
XMDA2na A2 A1 NA2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58  $ NAND pull-down, input A1 (own line) next to the output; 2 x the old inverter's 3 um: same strength in series
XMDA2nb NA2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ NAND pull-down, input B2 (other line): A2 falls, LO rises, only once LOB is being pulled down
XMDA2pa A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=2.175 as=1.087 pd=16.16 ps=8.08  $ p:n = 2.5 on the own input: LO's falling (opening) edge as fast as before
XMDA2pb A2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holder only: B2 falls only while A2 is already high, so it never switches A2; minimum width keeps B2's load small
XMDA3n LO A2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ 250 fF load, fanout ~8
XMDA3p LO A2 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=5.075 pd=27.9 ps=39.06  $ p:n = 2.5
XMDB1n B1 LP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the LO line
XMDB1p B1 LP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as the LO line
XMKBn B1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the LO line
XMKBp B1 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ as the LO line
XMDB2na B2 B1 NB2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58  $ as the LO line
XMDB2nb NB2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ as the LO line: LOB rises only once LO is being pulled down
XMDB2pa B2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=2.175 as=1.087 pd=16.16 ps=8.08  $ as the LO line
XMDB2pb B2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the LO line
XMDB3n LOB B2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ as the LO line
XMDB3p LOB B2 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=5.075 pd=27.9 ps=39.06  $ as the LO line

.ends comp
