# Offset residual: what sets it

With equal coils the sensor channel should read zero, because Csoc takes from the anti-phase
reference node the same current that Cin takes from the sensor node. What is left, the residual,
is given here in % of range-A full scale, before trim.

## Contributors

Each figure comes from one forced run of the residual testbench (equal coils, range A, code 0 then
code 8) with nominal devices. The forcing sits in a copy of the run's deck, a current into an
inner node or a source in series with a device, and never in the cells. The column "2.2 sigma"
scales the forced shift to 2.2 standard deviations of that contributor.

First circuit (commit 6b373d5), tank floating between the nodes (tank common mode at 4 f_exc:
65 mV at code 8, 8 mV at code 0):

| Contributor | Forcing | tt code 0 | tt code 8 | ss_cold code 0 | ss_cold code 8 | 2.2 sigma |
|---|---|---|---|---|---|---|
| none | | -0.06 | -0.08 | -0.13 | +0.09 | |
| LO duty | 0.3 uA into the latch input: LO duty -0.72% (code 0), -0.22% (code 8) | -5.15 | -5.27 | -8.08 | -7.79 | 16 at code 8, tt (duty sigma 0.31% over 8 seeds) |
| tank common mode | 0.2 pF from TAIL to VSS on top of the duty forcing: CM at 4 f_exc +20% | +0.24 | -0.31 | -1.98 | -1.19 | scales with the duty term |
| sensor op-amp offset | 0.33 mV in series with the sensor TIA's INP (2.2 x 0.15 mV) | +2.30 | +0.76 | +2.63 | +0.92 | as forced |
| Csoc/Cin | one Csoc unit 1.7% larger: Csoc +0.084% (2.2 x 0.038%) | -1.72 | -1.75 | -1.70 | -1.70 | as forced |
| mixer switches | 3.5 mV on the gate of each mixer's LO switch (2.2 x 1.6 mV) | +0.01 | -0.13 | -0.13 | -0.42 | as forced |

The LO duty term dominates at code 8 and is the product of two things: the tank's common mode
at 4 f_exc and the even harmonics of the mixer clock, which grow with the duty asymmetry. The
common mode is driven by the pair's even-harmonic current, which enters the coils through the
~0.2 pF that the tail DAC's output puts on TAIL (in a deck copy, an ideal tail current source cut the common
mode from 64 to 6.5 mV and the worst seed's residual from 15.5% to 1.7%, tt). The coils in parallel
resonate with the nodes' capacitance near 4 f_exc, so the drive is amplified about 1.3 kohm.

## The fix

The tank is now centre-tapped on TAIL (16 pF from each node to TAIL in place of 8 pF across).
TAIL follows the tank's common mode at 2 and 4 f_exc, so the pair's even-harmonic current closes
through these capacitors on chip and the coils see only what the DAC's capacitance takes from the
small swing left on TAIL. We tried 2, 4, 8 and 16 pF a side (common mode 36, 22, 13 and 8 mV at
code 8, tt, on the worst seed) and kept the full split.

The same forcings on the centre-tapped tank (the oscillator of commit 0cba7d9, every other block
as in the first circuit; common mode at 4 f_exc: 7.4 mV at code 8, 2.9 mV at code 0, tt):

| Contributor | Forcing | tt code 0 | tt code 8 | ss_cold code 0 | ss_cold code 8 |
|---|---|---|---|---|---|
| none | | +0.01 | -0.24 | -0.10 | -0.11 |
| LO duty | as above: LO duty -0.58% (code 0), -0.24% (code 8) at tt | +0.66 | +0.71 | +0.80 | +0.16 |
| tank common mode | as above | +0.68 | +0.58 | +0.65 | +0.19 |

The duty sensitivity at code 8 fell from 23.8 to 3.0% of full scale per % of duty at tt (from
33.6 to 0.7 at ss_cold), and at code 0 from 7.1 to 1.1 (11.1 to 1.4 at ss_cold). The op-amp, Csoc/Cin and switch terms do not depend on the tank and were
not forced again.

## With the drawn comparator

Over the 8 mismatch seeds with the comparator, mixers and capacitor array extracted, most seeds
read under 4.1% of full scale at code 0 and under 1.7% at code 8, but one seed reached 9.95% at tt and 23.7% at ff_hot at code 0
(the sign-off run of commit 414c3bf), and some first states did not settle within 0.1% of full
scale at ff_hot. On the worst tt seed (run on a copy of its deck, commit 1947712, where it read
11.3%) we turned off the mismatch of one device type at a time through the kit's mismatch
parameters, then of the comparator's nMOS alone, then of groups of them:

| Mismatch removed from | Code 0 | Code 8 |
|---|---|---|
| nothing | -11.3 | -2.6 |
| thick-oxide pMOS (oscillator pair) | -11.3 | -2.6 |
| lvt pMOS (op-amps, comparator) | -10.5 | -2.2 |
| every nfet_01v8 | -1.5 | -1.0 |
| the comparator's nMOS | -1.4 | -1.0 |
| the mixers' nMOS | -11.2 | -2.6 |
| the op-amps' nMOS | -11.4 | -2.5 |
| the comparator's input stage and bias | -12.1 | -2.7 |
| the comparator's preamp and latch | -1.6 | -1.0 |
| the comparator's drivers | -10.5 | -2.5 |

So the preamp and latch of the comparator set this seed's residual. Its LO duty stays within
49.6 to 49.7% in every case, the tank common mode at f_exc stays under 0.03 mV and at 4 f_exc
near 4 mV, so neither the duty term nor the common mode above explains it; what path carries the
latch's mismatch into the sensor channel is not found yet. The residual rows stand in
signoff/pending with these figures.

## Clock gaps

The mixers switch break-before-make, so the sensor mixer's X node floats twice a cycle, in gap A
(LO falls, then LOB rises) and gap B (LOB falls, then LO rises). The gap-charge testbench
(benches/gap_charge.spice, post meas/gap.py) reads what the clock does to each channel as a DC
current between the TIA inputs, in % of that code's full scale, which is the reference channel's
current with equal coils since D = I_s / I_r.

### The testbench

It holds caps, comp and both mixers as extracted, the reference mixer with LO and LOB swapped,
and lincomp on the clock lines. The mixer outputs reach the TIAs' virtual grounds through 0 V
probes. We hold the virtual grounds with sources at the TIA's 0.6 V for two reasons:

- The commutated capacitors form R_sc between the TIA inputs (~4 kohm for the sensor mixer), so
  the current a channel delivers depends on the voltage between the inputs. A virtual ground made
  of the TIA's own network (Rf and Cf to a held output) is not one: it lost a third of the
  reference current.
- With the TIAs themselves, in an early version of the testbench, the sensor term agreed within
  0.02% of full scale (tt, code 0), but the probe currents took ~0.4 us to settle against 30 ns.

The tank stand-in is the oscillator's tank capacitors and the sensor head's coils, driven by a
floating differential source through 10 ohm in place of the pair. The tank's common mode then has
the chip's coils and node capacitance, and that path carries most of the clock's effect (see
below). On copies of the testbench at the whole circuit's amplitude and frequency (0.44 V,
118.6 MHz, tt, code 0), a stand-in with 0.5 pF a node and 1 kohm to ground read 0.5% of full
scale per degree of gap difference where the whole circuit read 5.0 (next section). With the
coils it read 3.8, and the tank's common mode at 2 and 4 f_exc matched the whole circuit's within
7% (0.64 and 3.59 mV against 0.66 and 3.63 mV). The split of the node amplitudes at +FS/2 of
range A also comes from the coils, a bench switch shorting 2.5 nH of the sensor coil: 1.0269 at
tt against 1.0270 in the whole circuit's ratiometric testbench.

One transient holds four states of 120 ns: code 0 at +FS/2, code 5 at +FS/2, code 5 and code 0
with equal coils (0.33 and 0.68 V a node, the deck's parameters amp0 and amp5, 117.3 MHz). Each
state is read over its last 40 ns of whole LO cycles, whose halves must agree within 0.05% of
full scale. With 2.5 ps steps in place of 5 ps the figures at tt moved by 0.004% of full scale
(sensor term at code 0 0.508 against 0.505%, change of D -0.101 against -0.098%). A run takes
2.4 to 3 minutes of one core.

In a seeded run the sensor's current with equal coils also holds the Csoc/Cin mismatch, which has
its own row. An AC run before the transient reads Csoc/Cin of the sample from the voltage of the
floating X node with EN low (both switches off), once with the tank driven differentially and once
in common mode. XR, CP and CN are held by 1 uF during that run only, because the array's 1.2 fF
from XR to XS read 0.031% on Csoc/Cin with XR floating. Cin's demodulated current follows from the
step to +FS/2, and the capacitors' term (1 - Csoc/Cin) x I_Cin / I_r is taken out of the clock
term.

| Figure | What |
|---|---|
| clock_c0_pct, clock_c5_pct | sensor channel with equal coils, Csoc/Cin's term taken out, in % of FS |
| clock_nominal_pct | the magnitude of clock_c0_pct |
| sensor_c0_pct, capterm_c0_pct | the sensor channel's current and the capacitors' share of it |
| d_half_c0, d_half_c5, ratio_change_pct | D at +FS/2 and its change from code 0 to 5, both channels |
| fs_c0_ua, fs_c5_ua | full scale: the reference channel's current with equal coils |
| gap_a, gap_b, gap_diff (deg), duty_lo, duty_lob (%) | diagnostics at codes 0 and 5; gaps read at 1.1 V |
| lo_off_max_v | LO and LOB with EN low |

### Sensitivity before the change

Each channel's term against the gap difference B - A, from +4 fF forced on the first inverter of
the LO line (xcomp.a1) and of the LOB line (xcomp.b1) on copies of the deck, a line fitted
through these and the nominal run. Commit 294ce3c, `signoff sim signoff/deveddy.toml gap_charge
--corner tt,ff_hot`, forcing lines before the final .end. Sensitivities in % of FS per degree.

| Corner | Code | B - A (deg) | Sensor term (% FS) | Sensor | Reference | D at +FS/2, both channels |
|---|---|---|---|---|---|---|
| tt | 0 | +0.033 | +0.51 | -4.80 | +0.75 | -5.92 |
| tt | 5 | +0.025 | +0.42 | -2.21 | +0.29 | -2.74 |
| ff_hot | 0 | +0.833 | -1.94 | -3.17 | +0.43 | -3.65 |
| ff_hot | 5 | +0.161 | +0.24 | -1.16 | -0.99 | -0.84 |

The forcing moved B - A by +0.15 and -0.05 deg at tt and by +2.29 and -0.64 deg at ff_hot, code 0.
D at +FS/2 moved by -0.10% of FS from code 0 to 5 at tt and by +3.30% at ff_hot. The same forcing on
copies of the whole circuit's ratiometric deck at commit 6b559ba (tt, code 0, equal coils,
0.44 V, 5 ps steps, 0.8 us) read -5.2% of FS per degree from the TIA outputs and -5.0 with the
TIAs' inputs held by sources, where the design review's table (R20, 0.2 ns steps) had 7.4.

### What the transferred charge depends on

On decks derived from the testbench we drove both mixers from bench clocks with set gaps and
linear edges (caps, both mixers as extracted at commit 294ce3c, lincomp, the same stand-in, tt,
0.33 V, 117.3 MHz, LO 20 deg after the trough as the comparator puts it) and read the sensor's
sensitivity from gap B set 5 ps either side of gap A. Gaps are read at 1.1 V; the comparator's are
~80 ps with 60 ps edges. The figures carry about 0.3% of FS per degree of settling noise.

| Change | Sensor (% FS/deg) |
|---|---|
| none (gaps 80 ps, edges 60 ps) | -5.4 |
| stand-in with 0.5 pF and 1 kohm in place of the coils | +0.1 |
| gaps 40 ps, 160 ps | -4.5, -6.5 |
| gaps 20, 10, 0 ps | +5.2, +29, +45 |
| edges 30 ps, 120 ps; 30 ps edges with 40 ps gaps | -5.3, -5.0, -4.8 |
| switches 48 um, 96 um | -4.3, -6.8 |
| output-side dummies removed | -5.4 |
| the dummies moved to X, same clocks | -8.9 |
| 0.5 pF, 1 pF from X to ground | -3.7, -2.7 |
| V(X) 0.5 V, 0.7 V | -5.1, -5.0 |
| reference mixer and lincomp removed | -4.6 |
| half-width devices on X, gated by ideal inverse clocks | -0.4 |
| the same from inverters in the cell, 4/8 um, 2/4 um | +0.5, -2.1 |

So neither the gap length nor the edge rate sets the sensitivity, as long as the gaps do not
close (below ~20 ps the switches overlap and it rises tenfold). It scales with the charge that
the opening switch leaves on X (switch width, X's capacitance, dummies on X) and it needs the
coils. As the clock falls X dips by ~30 mV for the gap, through the switch's overlap and half its
channel charge, and Cin and Csoc carry the dip onto both tank nodes as common mode. The coils
integrate it. With equal gaps this is a drive at 2 f_exc and its harmonics; a gap difference
adds a part at f_exc, which Cin and Csoc return into X in phase with the clock, where the mixer
rectifies it. Faster edges do not help, because the dip lasts for the gap whatever the edge, and
only a charge on X that cancels the dip as it forms does.

### The change

mixsw now has a half-width device on X for each switch, both ends on X, gated by the inverse of
that switch's clock from an inverter in the cell (4/8 um). As the clock falls, the device's gate
rises and it draws from X the charge that the switch leaves there, and since both are nMOS of the
same length at the same V(X), it tracks the switch's overdrive at every corner. The cell gets a
VDD port for the inverters (doc/mixsw.md). R_on is unchanged (34.2 ohm at ss_cold).

We first took the output-side dummies out as well, since they did not change the sensitivity
(commit f3ce9ae). That took 64 fF off each clock line, the comparator's edges moved, and the
model's agreement with the transistors went from 0.17% to 1.01% of full scale at tt (limit 1%).
With the dummies back (commit 7356f5c) it reads 0.48% (`signoff sim signoff/deveddy.toml model
--corner tt`).

After the change, commit 7356f5c, the same runs:

| Corner | Code | B - A (deg) | Sensor term (% FS) | Sensor | Reference | D at +FS/2, both channels |
|---|---|---|---|---|---|---|
| tt | 0 | +0.036 | +0.65 | -0.67 | +0.73 | -1.22 |
| tt | 5 | +0.023 | +0.47 | -0.16 | +0.25 | -0.50 |
| ff_hot | 0 | +0.856 | +1.19 | +0.61 | +0.30 | +0.46 |
| ff_hot | 5 | +0.176 | +0.46 | +0.26 | -0.82 | +0.65 |

The sensor's sensitivity fell 4.5 to 14 times. That of D at +FS/2 fell 4.9 to 7.9 times, except at
ff_hot, code 5, where the reference channel's -0.82% per degree, which the change did not touch,
leaves it at 1.3 times. The reference's X node is ten times lighter than the sensor's, and what
sets its term is not resolved here. D at +FS/2 moved by -0.22% of FS from code 0 to 5 at tt and
by -0.59% at ff_hot (+3.30% before). At ss_cold the comparator's gaps are equal within 0.005 deg,
and the nominal runs read a sensor term of -0.15% at code 0 and a change of D of +0.14% before the
change, +0.07% and -0.01% after it (`--corner ss_cold` at the two commits).

The whole circuit's D at +FS/2, range A, code 8 reads 0.5018 at tt after the change, INL 0.094%
(`signoff sim signoff/deveddy.toml lin_a --corner tt`). Its ratiometric testbench (`signoff sim
signoff/deveddy.toml ratiometric`) reads, in % of full scale:

| Corner | Range | Before (commit 294ce3c) | After (commit 7356f5c) |
|---|---|---|---|
| tt | A | 0.099 | 0.341 |
| tt | B | 0.163 | 0.166 |
| ff_hot | A | 4.13 | 0.377 |
| ff_hot | B | 2.69 | 0.992 |
| ss_cold | A | | 0.535 |
| ss_cold | B | | 0.608 |

At ff_hot, before the change, range A at code 5 failed the settling test by 0.13% of full scale,
so those figures are read without it. The tt figures before the change come from commit 6b559ba,
whose circuit is that of 294ce3c. We did not run ss_cold before the change (the sign-off run of
00075f5 in the README read 0.73%). Without the output-side dummies (commit f3ce9ae) tt read 0.021
and 0.153%, and ff_hot 1.33 and 1.02% with range B at code 0 unsettled.

### What is left

At zero gap difference the sensor term still reads about +0.7% of FS at code 0, at tt and at
ff_hot, before the change and after it (within 0.15% at ss_cold). A LO/LOB duty difference
explains little of it: the bench clocks read -0.8% of FS per % of duty difference, and the
comparator's LO and LOB duties differ by 0.28% at tt and 0.02% at ff_hot. With ideal symmetric
clocks the bench reads -0.3% (it read -1.1% with the cell as it was). What sets the rest lies in
the comparator's clock or its input current and is not found yet. With it, the nominal term at
code 0 reads 0.65% at tt and 1.19% at ff_hot against the 0.5% of the comparator's budget, and the
change of D from code 0 to 5 reads 0.22% and 0.59% against 0.2%. At ff_hot the gap difference
itself (0.86 deg at code 0, 0.18 deg at code 5) carries 0.5% of it, which equal gaps from the
comparator would take away.

The rest was the comparator's start-up node. Its line ran over the LOB driver and took 0.47 fF
from LOB and 0.20 fF from B2 but nothing from LO or A2, and the weakly held SU passed that on to
CP and XP at f_exc. On copies of the gap-charge deck at tt (commit aba3ae4) the comparator as its
schematic read 0.001% of full scale, the extracted one with every mirror pair's couplings
averaged -0.016%, and the extracted one with 20 fF added on SU 0.33%. SU now runs down the axis
between the two driver lines, its holding device is three times wider, and ENB reaches both lines
alike (commit 335256a; the comparator note, section Clock gaps and duty):

| Corner | Sensor term at code 0 (% FS) | Change of D, code 0 to 5 (% FS) |
|---|---|---|
| tt | 0.048 | 0.085 |
| ss_cold | -0.180 | 0.130 |
| ff_hot | 0.071 | 0.091 |

(`signoff sim signoff/deveddy.toml gap_charge --corner tt,ss_cold,ff_hot` on the branch at
335256a; the sign-off run's figures are in the README.) At ss_cold a deck copy with the driver-side
couplings averaged reads -0.06% and 0.03%, so couplings from A2/B2 into XS and from LP/LM into
the latch's supply node are left, and their geometric source is not found.

Over mismatch the comparator's gaps at code 0 opened to 7 to 20 deg and differed by 1.4 to 1.6
deg on the landed cell (two seeds at tt, commit 7356f5c, `--samples 2`), and the clock term read
1.6 and 2.4% of FS after the capacitors' terms were taken out. On the final cell (commit 335256a, the
gap-charge testbench at tt with `--samples 8`, 1311 s of one core for all 8) the 8 seeds read -1.39 to +1.70%, a sigma of 0.93%, so 2.2 sigma is 2.0% against the 1% of row
gap_seeded. A duty shift forced on a deck copy shows that the comparator's LO/LOB duty mismatch
explains about 0.3% of that sigma, and seed 7, with almost no gap or duty difference, still reads
-1.04%, so the mismatch of the mixers, lincomp and the array probably carries most of it. We did
not separate those.

## Settling at ff_hot

With the mixers of commit 7356f5c the 24 residual runs read at most 2.40% of full scale (ff_hot
seed 7, code 0), and 22 of them settle. Two ff_hot runs fail the settling test, seed 4 at code 0
(D 1.86%, halves 0.108% apart) and seed 6 at code 8 (D 1.24%, halves 0.117% apart), against the
post's 0.1% of full scale. Both figures wander by some 50 uV of V(VOSP, VOSN) with a period near
300 ns, which is as large as the test itself at code 0 (0.1% of 36 mV is 36 uV) and about the
60 uV to which ngspice resolves the 0.6 V outputs at reltol 1e-4. We reran copies of the two decks
with tighter numerics (`signoff sim signoff/deveddy.toml residual --corner ff_hot --samples 8`,
commit aba3ae4; one core each, beside other runs):

| Deck | Numerics | Code 0: D, halves (% FS) | Code 8: D, halves (% FS) | Run time |
|---|---|---|---|---|
| seed 4 | as signed off (reltol 1e-4, steps up to 0.2 ns) | 1.862, -0.108 | 1.384, +0.053 | 5.5 min |
| seed 4 | steps up to 0.1 ns | 1.979, -0.177 | 1.705, +0.001 | 6.0 min |
| seed 4 | steps up to 0.05 ns | 2.132, -0.002 | 1.710, +0.010 | 6.6 min |
| seed 4 | reltol 3e-5 | 1.946, -0.007 | 1.607, +0.020 | 8.8 min |
| seed 4 | reltol 1e-5 | 1.939, -0.001 | 1.615, -0.003 | 10.8 min |
| seed 4 | trtol 1 | 1.982, -0.004 | 1.661, -0.006 | 10.8 min |
| seed 6 | as signed off | 1.752, +0.004 | 1.241, -0.117 | 5.5 min |
| seed 6 | steps up to 0.05 ns | 1.982, -0.040 | 1.375, +0.015 | 5.8 min |
| seed 3, commit 412a362 | as signed off | 0.441, -0.000 | 0.831, -0.155 | |
| seed 3, commit 412a362 | steps up to 0.05 ns | 0.433, +0.001 | 0.703, +0.015 | 4.5 min |

After the comparator's start-up node was rerouted (commit 412a362) the same happens to seed 3 at
code 8, also in the CI run of commit 5a8c135, whose other 23 runs read at most 3.64%. Every tighter setting but the 0.1 ns step settles the states, and a change that only tightens the
numerics cannot remove a physical beat, so the wander is the simulator's. D itself moves by up to
0.3% of full scale between settings, which is the resolution of these figures. The cheapest
setting that settles, steps up to 0.05 ns, costs about half as much again on each of the 24
seeded runs, some 400 s of the 8-core CI run, which would take it past 30 minutes. The sign-off
runs keep reltol 1e-4 and 0.2 ns, and a run that does not settle stays open with its figures.
