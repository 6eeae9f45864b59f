# deveddy

Transistor-level IP on the open SKY130 kit: an eddy-current displacement front end for an
industrial microcontroller. It excites a pair of off-chip flat coils (100 nH each) near 120 MHz
with a pMOS cross-coupled LC oscillator and gives the MCU two baseband voltages whose ratio
D = V(VOSP,VOSN)/V(VORP,VORN) = dL/(beta L0) is the sensor coil's inductance change, in range A
(beta = 0.05, +-5% of L0) or range B (beta = 0.2). Its heart is sensor offset compensation: a
capacitor equal to the input capacitor draws current from the anti-phase reference coil and
cancels the standoff part of the sensor current before the mixer. It follows the architecture of
"A 19.8-mW Eddy-Current Displacement Sensor Interface with Sub-Nanometer Resolution" (IEEE JSSC
53(8), 2018), sections II and III.

```
 off chip (bench model)                        deveddy
 Lsen 100nH -- pin --1.5nH-- LSEN ---+----------------+-- Cin 500f ---+
              ESD (6 diodes to VSS)  | osc:           |               +-- XS - mixsw(LO) ------ tia -- VOSP/VOSN
                                     | thick-oxide    +-- Csoc 500f --+   (from LREF)
 Lref 100nH -- pin --1.5nH-- LREF ---+ pMOS pair,     +-- Cref 25f|100f -- XR - mixsw(LOB,LO) -+- tia -- VORP/VORN
                                     | 16 pF from     +-- Ck (lincomp, k |V_s|) - mixer(LO) ---+
                                     | each node      +-- Ccomp 200f x2 -- CP/CN - comp -- LO/LOB -> mixers
                                     | to TAIL
 IBIAS, EN -- bias -- IDAC -- taildac (B3..B0: 520 uA + code x 109.3 uA) -- TAIL
```

Blocks, one a file in cells/: bias, taildac, osc, caps, mixsw, lincomp, comp, opamp (leaves),
tia and deveddy (levels above). Every block is transistors and the kit's resistors and
capacitors. The core (comp, mixsw and the capacitor array caps) is drawn by layout/draw.py with
gdstk, and every whole-circuit testbench simulates its extracted netlists.

Two things set this circuit apart from the plain architecture:

- The tank is centre-tapped on TAIL (16 pF from each node), so the pair's even-harmonic current
  closes on chip. With the tank floating between the nodes it reached the coils, whose common
  mode resonates near 4 f_exc, and the mixer clock's duty asymmetry turned that into a residual
  of up to 21.5% of range-A full scale. The note "Offset residual: what sets it" gives the
  contributors (section Contributors) and the fix (section The fix).
- lincomp adds k |V_s| (k = 0.09 of Cref) to the reference current with the sensor mixer's
  polarity. This cancels the bend that the nodes' capacitance puts into the split of the tank
  amplitude between the coils, and with it most of range B's INL and the gain error.
- Each mixer switch has a half-width device on X gated by its inverse clock, which draws from X
  the channel charge that the opening switch leaves there. The mixers switch break-before-make,
  so X floats in the clock's two gaps, and without it a difference between the gaps turned into
  offset at 4 to 7% of range-A full scale per degree; with it, 0.7% at tt. The note "Offset
  residual: what sets it" (section Clock gaps) gives the mechanism and the runs.

## Conditions of use

The datasheet gives these in its pin table and operating conditions:

- EN low stops the bias, the tail current and the clock (LO = LOB = 0), but the comparator still
  draws supply current, so EN low is not a power-down state.
- After EN rises, read the outputs only once both output common modes have settled at 0.6 V. EN
  low can leave the TIAs' outputs near VSS (at 27 C and 85 C), and from there the TIAs take longer
  than the 2 us of the row "TIAs leave the latched state" and settle well after the tank has
  started. That row holds only from the state that its testbench forces (inputs and outputs at
  VDD, first stages low).
- The LSEN and LREF pads swing to about -1.6 V, so their ESD must stay off there. Every figure
  assumes six stacked kit diodes to VSS in isolated p-wells and one diode to VDD, about 100 fF in
  all. A single diode to VSS conducts from -0.45 V and clips the tank (design review R6).

## Results

Every row's worst figure and where it fell, from the clean-clone CI run of `.ci/run` on commit
5a8c135 (2026-12-21, 8 cores): `make check`, that is the drawn core and its extraction, then the
tests and `signoff run` on signoff/deveddy.toml (the whole circuit and the model) and, beside it,
on comp, mixsw and caps (the drawn blocks alone). Verdicts: deveddy OPEN, comp OPEN, mixsw PASS,
caps PASS; 142 tests pass. The planted faults were caught: a slipped decimal point in one Miller
capacitor (tests/cases/miller_cap_typo.patch) by the stability row, a slipped decimal point in
lincomp's range-A curvature capacitor (tests/cases/cka_decimal_slip.patch) by the fitted model's
function row at tt, and a capacitor-array strip drawn one row low (tests/cases/cbal_row_slip.patch)
by the Csoc/Cin row. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high),
ff_hot (ff, 1.9 V, 85 C, res and cap low); "temp=" rows also ran at the other end of the
temperature range. "Extracted core" means that the comparator, the mixers and the capacitor
array were simulated as extracted from their layout (capacitance only) and every other block as
its schematic; "extracted clock path" is the gap-charge testbench (the same three blocks
extracted, lincomp as its schematic, the tank a stand-in of its capacitors and the coils). The
model rows compare the fitted model with one whole-circuit run. The table is written by
doc/results_table.py from that run's spec/table.md files.

| Row | Limit | Worst | Unit | Where | Status | Judged on |
|---|---|---|---|---|---|---|
| Start-up: tank reaches 90% of its final amplitude after EN rises, lowest bias code | at most 5 | 0.99839 | us | ss_cold temp=85 | met | extracted core |
| Quadrature clock: phase error of the mixer clock, worst edge, lowest and highest bias code | at most 45 | 35.475 | deg | ss_cold temp=-40 | met | extracted core |
| Quadrature clock, stretch: phase error at most 20 degrees | at most 20 | 35.475 | deg | ss_cold | missed (stretch) | extracted core |
| Offset compensation: ratio with equal coils, range A, before trim, in % of range A full scale | at most 10 |  | % |  | not measured | extracted core |
| Ratiometric suppression: ratio change from code 0 to code 5 at half full scale, both ranges, in % of full scale | at most 1 | 0.76084 | % | ff_hot | met | extracted core |
| Linearity, range A: ratio INL over five steps, in % of full scale | at most 0.5 | 0.13529 | % | ss_cold | met | extracted core |
| Linearity, range B: ratio INL over five steps, in % of full scale | at most 0.5 | 0.40215 | % | ss_cold | met | extracted core |
| Linearity, range A, stretch: INL at most 0.1% of full scale | at most 0.1 | 0.13529 | % | ss_cold | missed (stretch) | extracted core |
| Linearity, range B, stretch: INL at most 0.1% of full scale | at most 0.1 | 0.40215 | % | ss_cold | missed (stretch) | extracted core |
| Noise: sensor-channel input current noise at 1 kHz, an estimate from .noise | at most 30 | 2.9596 | pA/rtHz | ff_hot | met | extracted core |
| Power at typical, mid bias code (code 8) | at most 12 | 7.4599 | mW | tt | met | extracted core |
| Main function at typical: ratio at +half full scale, range A, code 8 (ideal 0.5) | at least 0.45, at most 0.55 | 0.49947 |  | tt | met | extracted core |
| Main function at every corner: ratio at +half full scale, range A, code 8 (ideal 0.5) | at least 0.4, at most 0.6 | 0.51466 |  | ff_hot | met | extracted core |
| Phase margin of every TIA feedback loop, differential and common mode, with its real networks | at least 45 | 63.171 | deg | ff_hot | met | schematic |
| Self-biased comparator start-up: full-swing clock after a slow supply ramp | at most 2 | 0.086502 | us | ff_hot | met | extracted |
| Verilog-A model against transistors: ratio at +half full scale, range A, code 8, in % of full scale | at most 1 | 0.22924 | % | ff_hot | met | model, against the extracted core |
| Verilog-A model, fitted from this corner's block runs: ratio at +half full scale, range A, code 8 | at least 0.4, at most 0.6 | 0.51687 |  | ff_hot | met | model, against the extracted core |
| Offset residual at the lowest bias code (code 0, range A full scale 36 mV), before trim (second review of the plan, case 2) | at most 10 |  | % |  | not measured | extracted core |
| Model equations fitted from the block runs alone: ratio at +half full scale, range A, code 8 | at least 0.4, at most 0.6 | 0.49895 |  | tt | met | model, fit alone |
| TIAs leave the latched state (inputs and outputs at VDD while unbiased) after EN rises (second review of the plan, case 1) | at most 2 | 1.5987 | us | ss_cold temp=-40 | met | extracted core |
| V(TAIL) before oscillation at code 0, within the DAC's compliance (design review R7) | at most 1.3 | 1.2204 | V | ss_cold temp=-40 | met | extracted core |
| Tank current-limited at code 8, range B, +-FS: DAC compliance above the highest node peak (design review R3) | at least 0.2 | 0.2715 | V | ss_cold | met | extracted core |
| Peak conduction current of the pad ESD diodes, range B, code 8, +-FS (design review R6) | at most 1 | 0.0039922 | uA | ff_hot | met | extracted core |
| Comparator inputs CP and CN stay above -0.3 V at codes 0 and 15 (design review R8) | at least -0.3 | 0.26603 | V | ss_cold temp=-40 | met | extracted core |
| Comparator inputs CP and CN stay below VDD + 0.3 V (2.0 V at the low supply) at codes 0 and 15 (design review R8) | at most 2 | 0.52265 | V | ff_hot temp=85 | met | extracted core |
| Mixer clock duty cycle within 50 +- 2% at codes 0 and 15 (design review R15) | at most 2 | 0.90914 | % | ss_cold temp=-40 | met | extracted core |
| Tail DAC: each code's current within 3% of 520 uA + code x 109.3 uA, V(TAIL) 0.6 V to VDD - 0.35 V | at least -3, at most 3 | -2.117 | % | ff_hot | met | schematic |
| Tail DAC still saturated at V(TAIL) = VDD - 0.35 V: current within 3% of its value at 0.8 V (design review R7) | at least -3, at most 3 | -1.5197 | % | ff_hot | met | schematic |
| Op-amp DC gain with each output anywhere within 0.3..0.9 V | at least 74 | 75.344 | dB | ff_hot | met | schematic |
| Op-amp input noise at 1 kHz (.noise) | at most 60 | 12.46 | nV/rtHz | ff_hot | met | schematic |
| Op-amp supply current, CMFB and bias included | at most 800 | 784.83 | uA | ff_hot | met | schematic |
| Op-amp input offset, sigma over 8 mismatch seeds (design review R19) | at most 0.15 | 0.10437 | mV | ss_cold, sigma of 8 samples | met | schematic |
| Op-amp systematic input offset (design review R5) | at least -0.2, at most 0.2 | -1.0445e-09 | mV | ff_hot | met | schematic |
| Tank common mode at 2 f_exc, larger node, code 15 (design review R16) | at most 6 | 4.2638 | mV | ff_hot temp=-40 | met | extracted core |
| Tank common mode at 4 f_exc, larger node, code 15 (design review R16) | at most 6 | 13.369 | mV | tt temp=-40 | missed | extracted core |
| Phase margin of the reference TIA's loops, differential and common mode, with its own input network | at least 45 | 58.675 | deg | ff_hot | met | schematic |
| Pair headroom at the node peaks, code 8, range B, +-FS: V(TAIL) above the higher node (design review R3) | at least 0.2 | 0.0266 | V | ff_hot | missed | extracted core |
| Clock-gap and duty term at code 0, sensor channel with equal coils, in % of code 0's full scale | at most 0.5 | 0.17992 | % | ss_cold | met | extracted clock path |
| Change of D at +half full scale from code 0 to code 5, both channels' clock terms counted, in % of full scale | at most 0.2 | 0.13047 | % | ss_cold | met | extracted clock path |
| LO and LOB with EN low, highest level | at most 0.1 | 9.1197e-05 | V | ff_hot | met | extracted clock path |
| LO edges against the trough and peak of V(LSEN, LREF), worst edge of 0.33 and 1.3 V at 115 and 130 MHz | at most 38 | 45.271 | deg | ss_cold | missed | extracted |
| LO duty cycle, worst case of the four drives | at least 48, at most 52 | 48.739 | % | ss_cold | met | extracted |
| Supply current, largest of the four drives | at most 2 | 1.8743 | mA | ff_hot | met | extracted |
| Largest capacitance difference of the slow node pairs OUTM/OUTP, LIM/LIP, LP/LM, PIP/PIN, XP/XN in the extracted cell: every extracted capacitor on a net plus its drain and source junctions (design review R24) | at most 0.2 | 0.122 | fF | tt | met | extracted |
| Switch on-resistance, X to OP and X to ON, gate at VDD, nodes at 0.6 V, worse switch and direction | at most 40 | 34.222 | ohm | ss_cold | met | extracted |
| Csoc/Cin after extraction, from the currents into XS at 126 MHz (design review R19) | at least -0.03, at most 0.03 | 0.0002053 | % | ss_cold | met | extracted |
| Capacitance that LSEN and LREF each see at 126 MHz, their difference, worse range | at least -10, at most 10 | -0.19669 | fF | ff_hot | met | extracted |

![D against dL](doc/d_vs_dl.png) ![start-up](doc/startup.png) ![clock against the tank](doc/clock.png)

Plots from that run (`make plots`): D against dL in both ranges at code 8, tt; the start-up
envelope at code 0 at every corner and both ends of the temperature range; LO against the tank at
code 0, tt. The drawn core: doc/comp_layout.png, doc/mixsw_layout.png and doc/caps_layout.png
(`make layout-png`).

The datasheet (`make datasheet`, generated from the same run) adds the pins, the operating
conditions, the typical figure of every row, the source of every figure, the seeded records and
the model records.

Not met, each with its reason and attempts in signoff/pending:

- residual and residual_code0: 23 of the 24 seeded runs read at most 2.63% of range-A full scale
  at tt, 3.06% at ss_cold and 3.64% at ff_hot (code 0; code 8 at most 2.06%), against the 10%
  limit. The run of ff_hot seed 3 has no figure: its code-8 state wanders by 0.155% of full scale
  between the window's halves against the 0.1% settling test (D 0.83%; code 0 settles at 0.44%).
  The wander is the simulator's (reltol 1e-4 resolves the outputs to ~60 uV); steps of 0.05 ns
  settle it at 0.70%, but would cost some 400 s of CI ("Offset residual: what sets it", section
  Settling at ff_hot). Three of the 24 runs (tt seed 5, ss_cold seeds 5 and 8) still take their
  operating point from ngspice's transient fallback, which signoff notes (failure note 75).
- tank_cm_4f: the tank common mode at 4 f_exc reads 8.6 to 13.4 mV at code 15 against the 6 mV
  budget, after four attempts.
- pair_headroom: the pair keeps 27 to 47 mV above the node peaks at code 8; the tank is
  voltage-limited there since it was centre-tapped.
- comp_phase (the drawn comparator alone): 45.3 deg at ss_cold, 0.33 V and 130 MHz, against the
  38 deg budget; the whole circuit's phase row reads 35.5 deg.
- gap_seeded (`make gapseeds`, not part of CI): the clock-gap term over 8 seeds at tt reads a
  sigma of 0.93% of full scale against 0.45% (2.2 sigma within 1%); the comparator's duty
  mismatch explains about a third of it.

The Verilog-A model (the note "Verilog-A model") is fitted at each corner from block runs,
now with each channel's clock-gap term from a gap run at codes 0, 5, 8 and 15, and agrees with
the whole circuit at +FS/2, range A, code 8, within 0.23% of full scale (tt 0.05%, ss_cold 0.11%,
ff_hot 0.23%) in the run above.

The model records (`make records`, in the datasheet and its own note "Model records") sweep
the Verilog-A model where the transistors are too slow for CI, each record held against a
transistor point of the run above, with the cards that the run's model bench fitted. In short:

- D at +FS/2, code 8, agrees with the transistors within 0.22% of full scale in range A and
  0.42% in range B at every corner.
- INL over 41 steps: 0.09 to 0.15% in range A and 0.48 to 0.53% in range B, against the
  specification's 0.5% over five steps.
- D at codes 0 and 5 (range A, +FS/2) is held against the ratiometric runs: the model's D is off
  by -0.39 and -0.23% of full scale at tt, -0.71 and -0.38% at ss_cold and +1.26 and +0.71% at
  ff_hot, so its change from code 0 to 5 misses the transistors' by 0.16, 0.34 and 0.56%. At
  ff_hot the two move D in opposite directions: the gap run's tank stand-in has neither the
  pair's even-harmonic drive nor the oscillator's harmonics.
- A 2 kHz tone of 7% on IBIAS is suppressed in D by 42 to 51 dB (the reference design reports
  34 dB); the model's code-0-to-5 change is smaller than the transistors', so these figures are
  optimistic.
- Cards at the mismatch seeds (`make model MC=1`) were not refitted with the gap term, so the
  records hold no seeded figures this time.

Offsets are not ratiometric, so the ratiometric row was also run over the 8 mismatch seeds, as a
record that gates nothing: up to 8.7% of full scale at tt on the seed with the largest residual,
on the circuit of commit 414c3bf, before the mixers and the comparator's clock path changed; it
was not run again ("Corners beyond the locked ones", section Seeded ratiometric record). The crossed corners (ss with
low passives, ff with the low supply, ff with high passives; `make crossed`) hold every row but
the tank common mode at 4 f_exc and the drawn comparator's own phase (same note, section Crossed
corners).

CI time: the clean-clone runs of `.ci/run` on 5a8c135 and on a67d0fc (documents and the
datasheet generator on top, the same figures to the last digit) took 2197 and 2203 s on the 8
cores of this machine (`make check` 2176 and 2189 s), so the 30 minutes that the project aims at
are not met. signoff's spec check
of the whole circuit took 2008 s and its faults 163 s; the drawn blocks' configurations and the
tests ran beside it. The spec check's runs add up to about 14,900 s of one core (kept 93% of the
cores busy): the 24 seeded residual runs 5,360 s, lin_a and lin_b 3,690 s, ratiometric 1,530 s,
quad and startup at their three temperatures 1,880 s, the model bench and the fit 940 s of wall
time on up to three cores a corner, comp_start 730 s and the gap-charge testbench 490 s. So even
a perfect packing of the cores would take 31 minutes. The fault on lincomp now reruns one fit at
tt; it used to rerun the model bench, whole-circuit transient included, at every corner. Earlier clean-clone runs took 1517 to 1922 s on 00075f5, ef5066e and 8ea0283, before the
gap-charge testbench, the mixers' and the comparator's new devices and the model's gap run.
Making the 24 seeded residual runs cheaper moved their figures (failure notes 56 to 58).

## Use

Two commands:

    .ci/run              # what CI runs: checks that the machine's tools are there, installs the
                         # Python packages of requirements.txt in a venv, then runs make check
    make check           # the test command: the drawn core and its extraction, then the tests
                         # and `signoff run` on each configuration in signoff/, side by side

While designing: `make typ RANGE=A` (the whole circuit at typical: both baseband outputs and D at
the five steps), `make layout` (GDS of comp, mixsw and caps in build/gds), `make pex` (their Magic
extraction matched by netgen, fingers merged into one device each for the whole-circuit runs),
`make layout-png`, `make tables` and `make sizing` (gm/ID and delay tables, first-cut sizes),
`make corners [MC=1]` (the benches at tt, ss_cold and ff_hot; MC=1 adds the 8 mismatch seeds),
`make crossed` (each block's shortest bench at the corners that cross the locked ones), `make
gapseeds` (the gap-charge testbench over the 8 seeds at three corners, row gap_seeded), `make
test`, and from the last `signoff run`: `make plots`, `make records` (model records held against
its transistor figures) and `make datasheet` (RUN= names the run's folder, COMMIT= and DATE= the
run's commit and date, which signoff does not keep; the generator checks the commit against the
run's source files). Only `make check` is part of CI.

## Tools

ngspice (45), Magic, netgen and KLayout (used by signoff), `signoff` (the project's sign-off
command; `signoff help`), OpenVAF (the model), GNU make, Python 3 with numpy, pytest and gdstk
(`.ci/run` installs them in a venv from requirements.txt), matplotlib for the plots
(requirements-plots.txt), and the SKY130 kit under $PDK_ROOT. Only a last line of **SIGNOFF
PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the blocks, hand-written SPICE, each size with its reason beside it |
| layout/ | draw.py (the drawn core), its device generators (mos.py, mim.py, res.py, tech.py), the cells' placements (comp.py, mixsw.py, caps.py), merge.py (fingers of an extraction merged), extract.toml (the configuration `make pex` extracts with) |
| benches/ | ngspice decks; sensorhead.spice models the coils, package and pad ESD (bench only) |
| meas/ | measurement code that the benches' post scripts run (ratio, INL, phase, harmonics, start-up) |
| model/ | deveddy.va (the Verilog-A model), fit.py with capacitors.py, tank.py and fitting.py (its fit from block runs, `make model`), bench.py (the model bench), cards.py (cards side by side), records.py (`make records`) |
| sizing/ | tables.py (make tables), size.py (first-cut sizes), offset.py (the op-amp's offset by device) |
| signoff/ | deveddy.toml (whole circuit), comp.toml, mixsw.toml, caps.toml (drawn blocks), the locked limits, pending |
| corners/ | configurations for `make corners` and `make crossed` (not part of CI) |
| tests/ | pytest tests of meas/, sizing/, the model's fit, the datasheet generator and the records; tests/cases holds the planted faults' patches |
| doc/ | the datasheet and its generator, the model records, engineering notes (design review, offset residual, corners, design failures, one for each drawn block and the op-amp), plots |
