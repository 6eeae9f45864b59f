# Corners beyond the locked ones

## Crossed corners

The locked corners pair slow transistors with the low supply, cold and high passives, and fast
transistors with the high supply, hot and low passives. We ran each block's shortest testbench
once at three corners that cross those pairings (`make crossed`, corners in corners/crossed_corners.toml):

| Corner | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.7 V | -40 C | low |
| ff_hot_low_supply | ff | 1.7 V | 85 C | low |
| ff_hot_passives_high | ff | 1.9 V | 85 C | high |

Results, worst of the three corners (and of -40 and 85 C where the row asks for both):

| Block | Testbench | Figure | Worst | Where | Limit |
|---|---|---|---|---|---|
| bias | bias_out | off current at each output | 0.07 nA | ff_hot_low_supply | no row |
| taildac | dac_codes | code current error | -2.11% | ff_hot_passives_high | +-3% |
| taildac | dac_codes | current at VDD - 0.35 V | -1.46% | ff_hot_passives_high | +-3% |
| opamp | opamp_dc | DC gain | 74.36 dB | ff_hot_low_supply | >= 74 dB |
| opamp | opamp_dc | offset sigma, 8 seeds | 0.107 mV | ss_cold_passives_low | <= 0.15 mV |
| opamp | opamp_dc | supply current | 785 uA | ff_hot_passives_high | <= 800 uA |
| tia | stab | phase margin | 61.5 deg | ff_hot_low_supply | >= 45 deg |
| tia | noise | input current noise | 2.64 pA/rtHz | ff_hot_low_supply | <= 30 |
| comp | comp_phase | supply current | 1.53 mA | ff_hot_low_supply | <= 2 mA |
| comp | comp_start | start-up | 0.087 us | ff_hot_low_supply | <= 2 us |
| mixsw | ron (extracted) | switch resistance | 34.2 ohm | ss_cold_passives_low | <= 40 ohm |
| caps | caps_match (extracted) | Csoc/Cin | +0.00016% | ss_cold_passives_low | +-0.03% |
| whole circuit | quad | phase error | 22.6 deg | ss_cold_passives_low, -40 C | <= 45 deg |
| whole circuit | quad | duty error | 0.89% | ss_cold_passives_low, -40 C | <= 2% |
| whole circuit | quad | tank common mode at 4 f_exc | 15.0 mV | ss_cold_passives_low, -40 C | <= 6 mV (open) |
| whole circuit | power | power at code 8 | 7.88 mW | ff_hot_passives_high | <= 12 mW |

Every block worked at every crossing, and every row held but the tank common mode at 4 f_exc,
which misses at the locked corners too (signoff/pending). The op-amp's gain has the least margin:
74.4 dB at ff with the low supply against 75.3 dB at ff_hot. The crossed corners are not part of
CI. Run: `make crossed` on the circuit of the commit that adds this note, the comparator still as
its schematic (commit 058169a).

The drawn comparator alone was run again at the same three corners on its extracted netlist
(`make crossed`, corners/crossed_comp.toml, comp_phase, on the circuit of commit 414c3bf with the
couplings at 40 kohm):

| Figure | ss_cold_passives_low | ff_hot_low_supply | ff_hot_passives_high | Limit |
|---|---|---|---|---|
| phase, worst edge | 40.0 deg | 20.0 deg | 24.6 deg | <= 38 deg (open) |
| duty cycle | 48.8% | 48.4% | 49.3% | 48 to 52% |
| supply current | 1.14 mA | 1.57 mA | 1.36 mA | <= 2 mA |

Its phase misses at ss with low passives as it does at ss_cold (44.9 deg, CI run of commit 2f48811); the duty and the
current hold.

## Seeded ratiometric record

The specification's ratiometric row is nominal, and offsets are not ratiometric, so we also ran
the ratiometric testbench over the 8 mismatch seeds (`make corners MC=1 BENCHES=ratiometric`,
corners/seeded.toml: tt in one run, ss_cold and ff_hot in a second). The figures are the ratio
change from code 0 to code 5 at +FS/2, in % of range-B full scale, on the circuit
of commit 414c3bf. The mixers and the comparator's clock path have changed since (commits 7356f5c
and 335256a), and the record was not run again on them. This record gates nothing.

| Corner | nominal | seed 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.16 | 0.27 | 2.10 | 0.26 | 2.33 | 1.33 | 0.75 | 8.67 | 1.34 |
| ss_cold | 0.73 | not settled | 0.48 | 0.44 | 0.43 | 0.82 | 0.80 | 2.13 | 0.81 |
| ff_hot | not settled | 0.95 | 7.98 | 1.43 | not settled | 5.54 | 0.42 | not settled | 0.65 |

"Not settled": the first state's ratio beats by just over 0.1% of full scale, the settling test of
the measurement code, so the run gives no figure. The seeds that carry large offset residuals
carry the largest ratiometric errors too (seed 7 at tt, seed 2 at ff_hot); seed 7 at ff_hot, the
largest residual of all, gives no ratiometric figure.
