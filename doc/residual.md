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
