# mixsw: mixer switches

The sensor and reference channels each have one mixsw, a single-balanced passive current mixer.
Two nMOS switches commutate the current of node X (the capacitor array's low-impedance node) into
the TIA inputs OP and ON at f_exc. LO high connects X to OP and LOB high connects X to ON. The
reference instance gets LO and LOB swapped at the top level. Each output has a half-width dummy
clocked by the opposite phase, which takes the charge that its switch releases when it opens.

| Port | Direction | Function |
|---|---|---|
| X | in | current from the capacitor array |
| LO, LOB | in | full-swing mixer clocks from comp, 126 MHz |
| OP, ON | out | to the TIA inputs, 0.6 V common mode |
| VSS | supply | body of every device, substrate tap ring |

| Device | Size | Nets |
|---|---|---|
| MP, MN | nfet_01v8, W = 64 um (8 x 8 um), L = 0.15 um | X-OP on LO, X-ON on LOB |
| DP, DN | nfet_01v8, W = 32 um (4 x 8 um), L = 0.15 um | OP on LOB, ON on LO |

## Layout

The cell is 13.7 um x 10.8 um (148 um2), drawn by layout/mixsw.py with the device generator in
layout/mos.py. MP and MN share one diffusion row of 16 fingers in pairs around shared X strips
(X LO OP LO X LOB ON LOB X ...), so each X strip serves one MP and one MN finger and the two
switches see the same gradients. DP sits beside MP's end finger, DN beside MN's. LO gates are
contacted by a poly bar above the row and LOB gates by one below it. The cell maps onto itself
under a half turn with LO and LOB, OP and ON exchanged, so both clock lines and both outputs have
the same wiring.

Every source and drain strip carries li, M1 and M2 over its full 8 um. Three M3 bands across the
cell collect OP (top), X (middle) and ON (bottom) through via2 on their own strips. LO and LOB are
M2 lines along the top and bottom edges. A substrate tap ring on M1 carries VSS.

![mixsw layout](mixsw_layout.png)

## Results

From `signoff run signoff/mixsw.toml` (DRC clean in KLayout and Magic, LVS match). The row is
judged on the extracted netlist. The bench (benches/mixsw_ron.spice) holds X and the idle output
at 0.6 V, drives 100 uA into and out of the measured output, and reports the worse direction.

| Corner | R_on, schematic | R_on, extracted | Limit |
|---|---|---|---|
| tt | 23.7 ohm | 23.7 ohm | |
| ss_cold | 34.0 ohm | 34.2 ohm | at most 40 ohm |
| ff_hot | 21.1 ohm | 21.0 ohm | |

The two switches read the same to four digits. The 40 ohm limit leaves 10 ohm for the TIA's input
within the 50 ohm of R_on + R_X.

Extracted wiring capacitance (capacitance only, every coupling summed per net):

| Net | Wiring | Largest part |
|---|---|---|
| X | 49.9 fF | 23.2 fF to each of OP and ON |
| OP, ON | 31.1 fF each | 23.2 fF to X |
| LO, LOB | 8.9 fF each | 3.8 fF to VSS |

Most of the X to output coupling lies between neighbouring strips, which carry stacked M1 and M2.
It is shorted by the on switch and, through the off switch's side, carries about 0.1% of the
signal current in quadrature at f_exc, so we kept the stacked strips for their lower resistance.
Wire resistance is not extracted.
