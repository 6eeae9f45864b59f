# comp: quadrature comparator

The comparator makes the mixers' clock from the currents of the two 200 fF Ccomp capacitors,
which lead the tank voltage by 90 degrees. A common-gate current input with cross-coupled gates
takes the difference of CP and CN. A self-biased complementary preamp and a continuous-time
latch with replica-biased inverters follow, each behind a 100 fF coupling with ~40 kohm to its
own bias, and two break-before-make driver lines drive LO and LOB into both mixers. The schematic
is cells/comp.spice.

| Port | Metal | Side | Function |
|---|---|---|---|
| CP | M3 | bottom, left | current of Ccomp from LSEN |
| CN | M3 | bottom, right | current of Ccomp from LREF |
| EN | M3 | bottom, right | enable, high for on |
| LO, LOB | M3 | top, right and left | clock to both mixers' gates, ~250 fF a line |
| VDD | M3 | top, right | supply, n-well ties |
| VSS | M3 | bottom, left | ground, substrate ties |

VDD and VSS run as M3 lines up the whole central column on both sides, so the level above can
take them at either end.

## Clock gaps and duty

The mixers switch break-before-make, so each cycle has two gaps: gap A from LO falling to LOB
rising, and gap B from LOB falling to LO rising. A difference between them is a DC current into
the sensor TIA, and a difference between the LO and LOB duties is demodulated tank common mode,
so both must not follow the comparator's mismatch.

LO is driven from LM and LOB from LP, each through an inverter, a cross-coupled NAND and an
inverter. The latch is starved, so LP and LM each follow their own forward inverter, and a
mismatch between the forward inverters moves one node's edges against the other's. With each
first inverter (A1, B1) reading its own node, that skew passed into one gap in full. A1 and B1 are
now cross-coupled by a small latch (MKA, MKB: a quarter of the first inverter's nMOS and half of
its pMOS), so they flip together near the crossing of LP and LM and the NANDs and last inverters
set both gaps.

The gap bench (benches/comp_gap.spice) loads LO and LOB with the real loads: the capacitor array,
both mixers with the reference one swapped, and lincomp, every output held at 0.6 V. The tank
stand-in is a pair of anti-phase 126 MHz sines at 0.33 and 0.68 V a node. meas/comp_gap.py reads both
gaps at 1.1 V (the switches conduct above V(X) + Vt with X at 0.6 V) and at VDD/2, and both
duties at VDD/2, over 16 cycles with 5 ps steps. Both gap readings agree within 0.01 deg, so the
table gives the 1.1 V one.

| B - A (deg) and LO - LOB duty (%) | 0.33 V before | 0.33 V after | 0.68 V before | 0.68 V after |
|---|---|---|---|---|
| B - A, tt, mean of 8 seeds | 0.745 | 0.148 | 0.308 | 0.089 |
| B - A, tt, 2.2 sigma of 8 seeds | 1.689 | 0.240 | 1.045 | 0.066 |
| B - A, tt seed 7 | 1.943 | 0.091 | 0.589 | 0.085 |
| B - A, tt seed 8 | 1.887 | 0.058 | 1.386 | 0.080 |
| B - A, ff_hot, 2.2 sigma of 8 seeds | 1.531 | not run | 1.471 | not run |
| B - A, ff_hot seed 1 | 0.552 | 0.321 | 0.389 | 0.159 |
| LO - LOB duty, tt, 2.2 sigma of 8 seeds | 2.253 | 1.733 | 1.798 | 1.500 |
| LO - LOB duty, ff_hot, 2.2 sigma of 8 seeds | 3.612 | not run | 2.241 | not run |
| LO - LOB duty, ff_hot seed 1 | -0.344 | -1.661 | -0.447 | -0.706 |

Before is the extracted cell of commit 6b559ba with 200 ns of settling, after the extracted cell
of commit 7591222 with 300 ns: `signoff sim corners/comp_gap.toml comp_gap --corner tt,ff_hot
--samples 8` after `make pex`. The nominal extracted cell read B - A = 0.06 deg at tt and 0.91 deg
at ff_hot (0.33 V) before. After, the gaps no longer follow the latch: the seeds that had 7 to
17 deg gaps and 1.9 deg of difference read 3.6 to 6.6 deg and 0.06 to 0.38 deg. Two seeds with a
large common-mode offset of the latch (both nodes high for several degrees) still reach 0.25 and
0.38 deg at 0.33 V, since the small latch cannot hold A1 and B1 against both first inverters.

The duty difference still follows the mismatch, and no stage after the latch can remove it. The
crossing of LP and LM itself moves: the forward inverters' threshold mismatch (about 14 mV on tt
seed 4) against the 0.49 V/ns slope of LIP - LIM at 0.33 V shifts the rising and falling crossings
by about 29 ps in opposite directions, so LO gains what LOB loses (tt seed 4: LP - LM crossing at
49.08% duty, LO - LOB -2.1%). The preamp is linear at code 0 (gain 3.8, 0.76 V differential), so its
own offset is taken out by the latch coupling. A duty servo was tried on the schematic: LO and LOB
low-passed (50 kohm, about 25 ns), a 5-transistor amplifier with 8/4 um inputs integrating on a MOS
capacitor, and a differential pair steering about 1 uA into LIM and LIP. It took tt seed 1 from
-1.09% to -0.03% at 0.68 V, but its loop rang with a 400 ns period (the amplifier's mirror pole,
with 1/8 um pMOS for matching, sat near the crossover). A drawn version (commit 2d9ff73, with
stronger crossing-latch holders) was measured at commit 4b4a499 and taken out again, because it did
not settle within the gap-charge bench's 120 ns states. At tt the sensor channel's share at code 0
and +FS/2 wandered from 48.8% to 54.0% of full scale in 15 ns windows, and at ff_hot the equal-coil
clock term read 5.5% (`signoff sim signoff/deveddy.toml gap_charge --corner tt`, and ff_hot). Its
phase at ss_cold rose to 48.7 deg (`signoff run signoff/comp.toml`).

## Clock-gap charge

The gap-charge bench (benches/gap_charge.spice) runs the extracted comparator, capacitor array
and mixers with lincomp on the clock lines, and reads each channel's DC differential current in %
of that code's full scale. The residual note describes it. Its nominal figures, from `signoff sim
signoff/deveddy.toml gap_charge --corner CORNER` after `make pex`:

| Cell | Corner | Clock term, code 0 | Clock term, code 5 | Ratio change, code 0 to 5 |
|---|---|---|---|---|
| 4b4a499 (servo) | tt, ff_hot | not settled | not settled | not settled |
| a58a8fb | tt | 0.693% | 0.486% | 0.280% |
| a58a8fb | ff_hot | 0.742% | 0.453% | 0.307% |
| 335256a | tt | 0.048% | 0.167% | 0.085% |
| 335256a | ss_cold | -0.180% | 0.189% | 0.130% |
| 335256a | ff_hot | 0.071% | 0.124% | 0.091% |

The budget is 0.5% for the code-0 term and 0.2% for the ratio change, both channels counted. With
EN low, LO and LOB stay below 0.1 mV (18, 24 and 91 uV at tt, ss_cold and ff_hot).

Most of the term came through the start-up node SU. Its M4 line ran down the left edge of the
central column, over the B driver line, and took 0.47 fF from LOB and 0.20 fF from B2, but
nothing from LO or A2. SU is held low only by MSU2 against the 1 uA pull-up, and it couples
0.23 fF into CP and 0.18 fF into XP, with nearly nothing into CN and XN, so the edges of LOB
reached one side of the signal path alone. SU now leaves the pull-up on M3 to the
axis and runs down the axis on M4, between the two driver lines, to the bias below the latch.
The M3 ends in a dead-end pad in the mirror place, so A1 and B1 each cross it once, and MSU2 is
3 um wide instead of 1 um. ENB's line reached over the A driver only (0.27 fF from LO, 0.03 fF
from LOB) and has a dead-end copy over the B driver. In the extraction LO and LOB now load SU
with 0.051 and 0.054 fF, and every other static net alike except VDD.

With mismatch the code-0 term misses its budget. Over 8 seeds at tt (`signoff sim
signoff/deveddy.toml gap_charge --corner tt --samples 8`, commit 335256a) it reads -1.39% to +1.70%
(mean -0.27%, sigma 0.93%, so 2.2 sigma is 2.0% against 1%), and the ratio change -1.11% to +0.82%.
The comparator's duty difference is only part of it. On a copy of the nominal tt deck, 0.3 uA forced
into LIM moved LO - LOB duty by -1.34% and the code-0 term by -0.26%, while the seeds' duty
difference has a sigma of 1.53%, which accounts for about 0.3% of the term's sigma. Seed 7, with
0.24% of duty difference and 0.05 deg of gap difference, still reads -1.04%, so the mismatch of the
other blocks, which the bench draws too, is likely the larger share.

What is left nominally comes mostly from the NAND cross connections, which are not mirrored: A2
loads XS with 0.109 fF and B2 with 0.029 fF, and LP and LM load XSP with 0.73 and 0.59 fF. On a copy
of the ss_cold deck of that commit, with the couplings of LO, A2, NA2, A1 and LP averaged with those
of their mirror nets, the code-0 term read -0.058% and the ratio change 0.030%, against -0.180% and
0.130% as extracted.

## Layout

The cell is 42.8 um wide and 67.7 um high (2,899 um2), drawn by layout/comp.py with the MOSFET
rows of layout/mos.py, the MIM unit of layout/mim.py and the poly resistor of layout/res.py. The
transistors fill a central column about 19 um wide. On each side a tower holds the MIM column
(12 units) and, outside it, the resistor bank with the 60 um gate-bias resistors standing at full length.
The left tower belongs to the CP side and the right one is its mirror image for the CN side.

![comp layout](comp_layout.png)

The central column, from the bottom:

| Height (um) | Rows |
|---|---|
| 0 to 6 | substrate tie, the sinks MSKP and MSKN in one row |
| 6 to 11 | common-gate pair (mirror images), the reference's nMOS mirror between them |
| 12 to 19 | preamp tail and enable switch, the nMOS input pair; start-up and VG replica on the left, enable inverters and VM replica on the right |
| 19 to 39 | n-well: the pMOS input pair, tail and enable switches, the pMOS mirror, the latch's cross-coupled pair and forward inverters |
| 39 to 46 | latch nMOS: forward inverters, cross-coupled pair, substrate tie |
| 46 to 61 | drivers, the B line (LOB) on the left and the A line (LO) on the right, and the start-up pull-up |
| 61 to 65 | the crossing latch: its pMOS pair in the n-well, its nMOS pair above with a substrate tie of its own |

The MIM column holds, from the bottom, the cross-coupling (bottom plate GP), the lead coupling
(PIP) and the latch coupling (LIM), four units on one plate each. Its bottom plates connect
through a via2 column on the bank side. The bank holds RGP (60 um), RBP and RFP (40 um), RLP and RCM2
in one column, and RR (left) or RB (right) outside. VG and VB cross the top of the cell on M2,
and VM the bottom. The bias and enable lines run up the central column on M4. SU comes down
the axis on M4 from the pull-up above the drivers to 30.4 um and joins its line there, and the
line of ENB that reaches the pull-up's gate on the right has a dead-end copy on the left.

Substrate ties run across the column at three heights and stand at its edges in the nMOS
regions. n-well ties do the same in both wells, so the cell extracts on its own.

### Matching

- MN1 and MN2 are mirror images in one row around the middle source strip, each drain between
  two source strips, with a shorted dummy island at each end. MP1 and MP2 are drawn the same way.
  Magic counts 0.58 um2 of drain on each output in the nMOS row and 1.16 um2 in the pMOS row.
- The forward inverters have one finger each, so ABBA is not possible. Each is a row of its own,
  the pairs placed as mirror images with their drains facing across the axis, and each row has a
  shorted dummy on its outer source strip, in the same diffusion. LIM and LIP meet the nMOS and
  pMOS gates in the gap between the two rows.
- MSKP and MSKN fill one row from the middle outwards around a shared VSS strip, with shorted
  dummies at both ends. The common-gate pair, the towers (couplings and resistors) and the two
  driver lines are mirror images.
- The cross pair's pMOS tail (MXEP) has a shorted copy in the mirror place.
- The crossing latch is two mirror-image pairs, sources facing the axis. Its gates cross the axis
  on M2 at two heights (A1 at the pMOS heads, B1 at the nMOS heads), which is not mirrored.
- What is not mirrored: the NAND cross connections (A2 crosses at 49.7 um, B2 at 50.8 um), the VB
  lead to the left tower, and the bias devices (start-up and VG replica on the left, enable and VM
  replica on the right). Three dead-end M2 stubs take up what they leave unequal on the slow
  pairs: 1.8 um on PIN, 2.0 um on OUTP and 1.8 um on LM.

Magic names the poly resistors after their width (res_high_po_0p35, _0p69, _1p41, with the drawn
body length as l), and signoff matches them to the schematic's res_high_po. With the kit's models
the extracted netlist gave the same phase with either name (tt, 0.33 V, 130 MHz).

## Results

From `signoff run signoff/comp.toml` (report in build/signoff/comp/report.json): DRC clean in the
kit's KLayout deck and in Magic's full rules, LVS matches, pex passes. The bench
(benches/comp_phase.spice) drives CP and CN through 8 + 8 MIM units from anti-phase sines of 0.33
and 1.3 V at 115 and 130 MHz, with 250 fF on each line. Phase is the worst LO edge against the
tank voltage's peak or trough.

With the couplings' resistors at 60 um (~60 kohm, 12 deg of lead each), as first drawn:

| Corner | Phase, schematic | Phase, extracted | Duty, schematic | Duty, extracted | Current, schematic | Current, extracted |
|---|---|---|---|---|---|---|
| tt | 18.9 deg | 33.4 deg | 49.23% | 49.18% | 1.21 mA | 1.24 mA |
| ss_cold | 32.0 deg | 51.7 deg | 48.91% | 48.77% | 0.80 mA | 0.81 mA |
| ff_hot | 9.2 deg | 23.4 deg | 48.80% | 48.26% | 1.81 mA | 1.88 mA |
| Limit | | at most 38 deg | | 48 to 52% | | at most 2.0 mA |

The layout cost 14 to 20 deg of phase, about 300 ps of delay at tt, and the phase row failed at
ss_cold. The worst edge is always the late one at 0.33 V and 130 MHz.

More lead takes the delay back, but the ratio then moves with the code. Both couplings' resistors
were tried at 25, 30, 35, 40 and 60 um. At 25 um the extracted cell read 37.0 deg at ss_cold
(12.8 at tt), but the whole circuit's ratiometric figure rose to 1.2% at tt and 6.9% at ff_hot
(limit 1%), and the duty at ff_hot fell to 47.95%. At 40 um the whole circuit's phase at ss_cold
is 35.3 deg (quad, on the extracted cell) and the ratiometric figure at ff_hot 3.7%; at 60 um it
is 2.1% at ff_hot. We kept 40 um (~40 kohm, ~18 deg of lead each). The runs: deck copies of the
sign-off run of commit 1947712 with the resistors' length changed, and `signoff sim signoff/comp.toml
comp_phase` at each length.

The block's own configuration simulates the extraction with its fingers merged into one device
each (make pex), as the whole circuit does: at tt, 0.33 V and 130 MHz both netlists give 26.08
deg, 49.19% and 1.248 mA, the merged one in 224 s against 440 s (`signoff sim signoff/comp.toml
comp_phase --corner tt` on each, side by side on the same loaded machine, circuit of commit
3a78a97). In the CI run of commit 2f48811 the cell reads 44.9 deg at ss_cold (45.3 deg unmerged,
sign-off run of commit 414c3bf).

The cost is the wiring's capacitance on the comparator's slow nodes. With every extracted wiring
capacitor removed, the extracted netlist gives the schematic's phase (18.9 deg at tt, 32.3 deg at
ss_cold). Removing the capacitors of one group of nets at a time, at tt, 0.33 V and 130 MHz:

| Nets | Wiring on each (fF) | Phase recovered |
|---|---|---|
| OUTM, OUTP | 13.3, 13.9 | 4.1 deg |
| LP, LM (with XS, XSP) | 7.2, 6.9 | 4.1 deg |
| LIM, LIP | 11.5, 11.5 | 3.2 deg |
| PIP, PIN | 14.9, 14.7 | 3.0 deg |
| driver nodes (A1, A2, B1, B2, NA2, NB2, LO, LOB) | up to 12.6 | 2.3 deg |
| XP, XN, GP, GN, CP, CN, SN, SP | up to 16.0 | 1.9 deg |

About a third of each coupling node's wiring is its MIM bottom plate over the substrate (M3 at
12 aF/um2 and 41 aF/um of edge, ~2.5 fF a plate) or the fringe in parallel with its own
coupling, neither of which a layout can avoid. We simulated the extracted netlist with only that
left: 2.5 fF on each plate node, 2 fF on each preamp output, latch node and load node, the
fringes and the driver wiring as drawn. It gives 38.6 deg at ss_cold, and 37.5 deg with the
driver wiring halved. No arrangement of the first schematic could therefore hold 38 deg at ss_cold; its
margin there (6 deg over 32 deg) was set with 2 fF wire estimates on four nodes and no plate
parasitics.

With the crossing latch (commit 7591222, `signoff run signoff/comp.toml`):

| Corner | Phase | Duty | Current | CP, CN range |
|---|---|---|---|---|
| tt | 27.8 deg | 49.14% | 1.257 mA | |
| ss_cold | 46.2 deg | 48.76% | 0.833 mA | CP above 0.260 V |
| ff_hot | 15.0 deg | 49.01% | 1.874 mA | CN below 0.524 V |

The latch adds 1.2 deg of delay at ss_cold (45.0 deg before), and the duty at ff_hot rose from
48.19% to 49.01%. With EN low, LO and LOB stay below 0.1 mV.

The pair balance row (meas/balance.py on the extracted netlist) counts, for each net, every
extracted capacitor on it, whatever its other net, plus its drain and source junctions at 0.95
fF/um2 and 0.037 fF/um (nMOS) or 0.58 fF/um2 and 0.074 fF/um (pMOS), read from the kit's models
at mid-supply. On commit 7591222 it read OUTM - OUTP = -1.16 fF, with OUTP carrying the pMOS
row's two end drains. With the mirror-image input pairs and the stubs (commit 335256a) it reads
OUTM - OUTP = +0.017 fF, LIM - LIP = -0.030 fF, LP - LM = +0.008 fF, PIP - PIN = +0.030 fF and
XP - XN = -0.122 fF (limit 0.2 fF).

The final cell (commit 335256a, `signoff run signoff/comp.toml`):

| Corner | Phase | Duty | Current | CP, CN range |
|---|---|---|---|---|
| tt | 27.3 deg | 49.11% | 1.257 mA | 0.352 to 0.454 V |
| ss_cold | 45.3 deg | 48.74% | 0.833 mA | 0.261 to 0.418 V |
| ff_hot | 14.6 deg | 48.99% | 1.874 mA | 0.441 to 0.524 V |

The phase at ss_cold still misses 38 deg. With EN low, LO and LOB stay below 0.1 mV.

## Extracted wiring

Capacitance only, every coupling summed per net, at the nominal extraction.

| Net | Wiring | Largest parts |
|---|---|---|
| CP, CN | 15.9, 16.0 fF | 5.4 fF to VSS, 3.3 fF to GN or GP (the cross-coupling's fringe) |
| XP, XN | 11.1, 11.2 fF | 3.5 fF to PIP or PIN (lead coupling's fringe), 2.2 fF to CP or CN |
| OUTM, OUTP | 13.3, 13.9 fF | 3.4 fF to LIM or LIP (latch coupling's fringe), 3.3 fF to VSS |
| LIM, LIP | 11.5, 11.5 fF | 5.4 and 5.7 fF to VSS, 3.4 fF to OUTM or OUTP |
| LP, LM | 7.2, 6.9 fF | 1.9 fF to VDD, 1.4 fF to each other |
| LO, LOB | 9.6, 9.8 fF | 5.8 fF to VDD, 1.6 fF to A2 or B2 |

The whole cell carries 386 fF of wiring, 91 fF of it between VDD and VSS.
