# Op-amp and TIA

The op-amp (cells/opamp.spice) is a fully differential two-stage Miller amplifier with a pMOS (lvt)
input pair, degenerated nMOS loads, nMOS common-source second stages and a CMFB that injects
current into the first-stage outputs against its own 0.6 V reference. Each TIA (cells/tia.spice)
wraps it with Rf = 10 kohm and Cf = 6.3 pF a side and 11.9 pF of MIM from each input to VSS. The
sensor TIA sees the commutated capacitors as about 8 kohm between its inputs, so the op-amp's
input offset reaches the output about 3.5 times larger, and at the lowest bias code its sigma must
stay within 0.15 mV (design review R19).

We size the offset by device rather than by seed: `python3 sizing/offset.py tt ss_cold ff_hot`
puts a 0 V source at every gate and in series with every resistor, refers each one's output to the
input at the opamp_dc operating point, and weighs it with the kit's matching constant. The seeded
rows then confirm the sum.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| IREF | in | 10 uA drawn out of the pin by the bias block; no current turns every branch off |
| INP, INN | in | inputs, common mode 0.6 V in the TIA |
| OUTP, OUTN | out | outputs, common mode 0.6 V; OUTP rises when V(INP) > V(INN) |

## Sizes that set the offset

| Devices | Size | Offset share (mV, tt) | Why |
|---|---|---|---|
| input pair | 7 x 900/3.6 um a side (22680 um2) | 0.102 | Pelgrom 10.9 mV um; L = 3.6 keeps the channel's delay small (below) |
| CMFB reference devices MRA, MRB | 160/4 um each | 0.062 | larger ones cost the CM loop 10 to 25 deg at ff_hot |
| loads ML1, ML2 | 75.2/8 um, 0.2 V of poly below | 0.028 | sigma(Vt) 0.14 mV, 0.15 mV of offset per mV |
| load resistors | 2 x 11.46/199 um a side | 0.015 | 0.043% a unit |
| fixed loads and resistors | 18.8/8 um over 20 kohm | 0.011 | |
| second stage and the rest | | 0.005 | |
| sum (root of squares) | | 0.124 | 0.126 at ss_cold, 0.123 at ff_hot |

The pair's gate (about 42 pF a side) is most of the TIA's input capacitance. It also carries the
mixers' DM current at 252 MHz, so there is no capacitor across the inputs. Its channel
charge delays the pair's current by about 3.6 ns at ff_hot, which is why the pair is wide at
L = 3.6 rather than long. The compensation moved with it: Cc 2.74 pF, Rz 4.4 kohm, and Cf 6.3 pF
to bring the pole back to 3 MHz. The replica, the start-up helpers and the replica's helper are
scaled with the pair.

## Results

Schematic, from the runs listed below (build/final). Corners: tt (1.8 V, 27 C), ss_cold (ss,
1.7 V, -40 C, res and cap high), ff_hot (ff, 1.9 V, 85 C, res and cap low).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| offset sigma, 8 seeds (mV) | <= 0.15 | 0.101 | 0.104 | 0.099 |
| offset sigma, 20 seeds (mV) | | 0.110 | 0.111 | 0.109 |
| offset sigma by device (mV) | | 0.124 | 0.126 | 0.123 |
| systematic offset (mV) | within +-0.2 | 3e-10 | 8e-10 | -1e-9 |
| gain, outputs 0.3..0.9 V (dB) | >= 74 | 78.8 | 80.0 | 75.3 |
| gain, outputs at 0.6 V (dB) | | 81.1 | 81.7 | 78.4 |
| e_n at 1 kHz (nV/rtHz) | <= 60 | 11.1 | 9.4 | 12.5 |
| supply current (uA) | <= 800 | 772 | 759 | 785 |
| TIA phase margin DM (deg) | >= 45 | 77.2 | 91.4 | 63.2 |
| TIA phase margin CM (deg) | >= 45 | 77.2 | 84.4 | 74.0 |
| TIA gain margin DM (dB) | | 8.8 | 9.5 | 9.0 |
| TIA pole (MHz) | 3 +-20% at tt | 2.99 | 2.26 | 4.25 |
| sensor input current noise (pA/rtHz) | <= 30 | 2.09 | 1.77 | 2.64 |
| start-up t90 (us), -40 / 85 C | <= 5 | 0.87 / 0.90 | 0.91 / 0.98 | 0.85 / 0.90 |
| TIA recovery (us), -40 / 85 C | <= 2 | 1.28 / 1.33 | 1.60 / 1.47 | 1.17 / 1.26 |

The gain margins are read from the stability bench's loop data (stab.dat), not printed by it.
The mixers see 22 ohm at 126 MHz at one input, 23 ohm in common mode and 10 ohm a side in DM at
252 MHz (tt), against 38, 45 and 15 ohm with the first cut's smaller pair.

![TIA loop gains](tia_loops.png)

Commands (each writes its runs under build/final):

    signoff sim signoff/deveddy.toml opamp_dc --corner tt,ss_cold,ff_hot --samples 8 -j 2 --out build/final/opamp_dc
    signoff sim signoff/deveddy.toml opamp_dc --corner tt,ss_cold,ff_hot --samples 20 -j 2 --out build/final/opamp_dc20
    signoff sim signoff/deveddy.toml stab --corner tt,ss_cold,ff_hot -j 2 --out build/final/stab
    signoff sim signoff/deveddy.toml noise --corner tt,ss_cold,ff_hot -j 2 --out build/final/noise
    signoff sim signoff/deveddy.toml startup --corner tt,ss_cold -j 2 --out build/final/startup
    signoff sim signoff/deveddy.toml startup --corner ff_hot -j 2 --out build/final/startup_ff
    python3 doc/plots.py build/final/stab/spec doc

## Caveats

- Recovery from the latched state is slower than before (1.6 us against 1.05 us at ss_cold, limit
  2 us). With the inputs at VDD the pair's gate is accumulated, close to its whole oxide
  capacitance, and the outputs must pull it down through Rf.
- The supply current varies by 10 to 15 uA (sigma) with mismatch, mostly through the IREF mirror,
  and one of 20 seeds at ff_hot reached 804 uA. The current row is judged without mismatch.
- The sample sigma over 8 seeds scatters by about 25%, so 0.10 mV there stands for a true sigma
  near 0.12 mV, as the budget by device says.
