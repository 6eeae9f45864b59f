# mixsw: mixer switches

The sensor and reference channels each have one mixsw, a single-balanced passive current mixer.
Two nMOS switches commutate the current of node X (the capacitor array's low-impedance node) into
the TIA inputs OP and ON at f_exc. LO high connects X to OP and LOB high connects X to ON. The
reference instance gets LO and LOB swapped at the top level.

The clock is break-before-make, so X floats twice a cycle, in gap A (LO falls, then LOB rises)
and gap B (LOB falls, then LO rises). Two half-width devices with both ends on X hold its charge
through the gaps. Each is gated by the inverse of one switch's clock, made by a small inverter in
the cell, so it draws from X the charge that the opening switch leaves there, as the switch
opens. The reasons and the figures are in the note "Offset residual: what sets it", section Clock
gaps.

| Port | Direction | Function |
|---|---|---|
| X | in | current from the capacitor array |
| LO, LOB | in | full-swing mixer clocks from comp, 126 MHz |
| OP, ON | out | to the TIA inputs, 0.6 V common mode |
| VDD | supply | the two clock inverters |
| VSS | supply | body of every nMOS, substrate tie ring |

| Device | Size | Nets |
|---|---|---|
| MP, MN | nfet_01v8, W = 64 um (8 x 8 um), L = 0.15 um | X-OP on LO, X-ON on LOB |
| CP, CN | nfet_01v8, W = 32 um (4 x 8 um), L = 0.15 um | both ends on X, gates LOX and LOBX |
| DP, DN | nfet_01v8, W = 32 um (4 x 8 um), L = 0.15 um | OP on LOB, ON on LO |
| inverters | nfet_01v8 4 um and pfet_01v8 8 um, L = 0.15 um | LO to LOX, LOB to LOBX |

Each output keeps a half-width dummy clocked by the opposite phase, which takes the charge that
its switch releases onto the output when it opens. The dummies do not change the sensitivity to
the gaps. Without them each clock line lost 64 fF, the comparator's edges moved, and the model's
agreement with the transistors read 1.01% of full scale at tt (limit 1%) against 0.48% with them.
The inverters add ~15 fF to each clock line.

## Layout

The cell is 30.5 um x 12.7 um (388 um2), drawn by layout/mixsw.py with the device generator in
layout/mos.py. MP and MN share one diffusion row of 16 fingers in pairs around shared X strips
(X LO OP LO X LOB ON LOB X ...), so each X strip serves one MP and one MN finger and the two
switches see the same gradients. DP sits beside MP's end finger and DN beside MN's, and outside
them CN (left) and CP (right), all their strips on X. LO gates are contacted by a poly bar above
the row and LOB gates by one below it, joined with the dummies' bars. A substrate tap ring on M1
surrounds the five devices.

The LO inverter stands right of the ring, its nMOS and pMOS side by side in their own tie rings.
LO reaches its gates on M3 from the end of the LO line, and LOX returns on M2 to CP's bar. The
LOB inverter is the same drawing turned half a turn about the ring's centre, so the cell still
maps onto itself under a half turn with LO and LOB, OP and ON, LOX and LOBX exchanged. The two
n-well ties meet on an M4 line across the cell, which carries the VDD port.

Every source and drain strip of the row carries li, M1 and M2 over its full 8 um. Three M3 bands
across the ring collect OP (top), X (middle) and ON (bottom) through via2 on their own strips. LO
and LOB are M2 lines over their poly bars.

![mixsw layout](mixsw_layout.png)

## Results

From `signoff run signoff/mixsw.toml` on commit 7356f5c (DRC clean in KLayout and Magic, LVS
match). The row is judged on the extracted netlist. The bench (benches/mixsw_ron.spice) holds X
and the idle output at 0.6 V, drives 100 uA into and out of the measured output, and reports the
worse direction.

| Corner | R_on, extracted | Limit |
|---|---|---|
| tt | 23.7 ohm | |
| ss_cold | 34.2 ohm | at most 40 ohm |
| ff_hot | 21.0 ohm | |

The two switches read the same to four digits. The 40 ohm limit leaves 10 ohm for the TIA's input
within the 50 ohm of R_on + R_X.

Extracted wiring capacitance (capacitance only, every coupling summed per net):

| Net | Wiring | Largest part |
|---|---|---|
| X | 64.9 fF | 26.6 fF to each of OP and ON |
| OP, ON | 33.7 fF each | 26.6 fF to X |
| LO, LOB | 11.0 fF each | 4.8 fF to VSS |
| LOX, LOBX | 7.5 fF each | 2.9 fF to VDD |
| VDD | 20.9 fF | 10.8 fF to VSS |

Most of the X to output coupling lies between neighbouring strips, which carry stacked M1 and M2.
It is shorted by the on switch and, through the off switch's side, carries about 0.1% of the
signal current in quadrature at f_exc, so we kept the stacked strips for their lower resistance.
Wire resistance is not extracted.
