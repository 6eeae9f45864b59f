# deveddy

Transistor-level IP on the open SKY130 kit: an eddy-current displacement front end for an
industrial microcontroller. It excites a pair of off-chip flat coils (100 nH each) near 126 MHz
with a pMOS cross-coupled LC oscillator and gives the MCU two baseband voltages whose ratio
D = V(VOSP,VOSN)/V(VORP,VORN) = dL/(beta L0) is the sensor coil's inductance change, in range A
(beta = 0.05, +-5% of L0) or range B (beta = 0.2). Its heart is sensor offset compensation: a
capacitor equal to the input capacitor draws current from the anti-phase reference coil and
cancels the standoff part of the sensor current before the mixer. It follows the architecture of
"A 19.8-mW Eddy-Current Displacement Sensor Interface with Sub-Nanometer Resolution" (IEEE JSSC
53(8), 2018), sections II and III.

```
 off chip (bench model)                          deveddy
 Lsen 100nH -- pin --1.5nH-- LSEN ---+------------------+-- Cin 500f ---+
              ESD (kit diodes)       |  osc: thick-ox   |               +-- XS - mixsw(LO) ------- tia -- VOSP/VOSN
                                     |  pMOS cross pair +-- Csoc 500f --+   (from LREF)
 Lref 100nH -- pin --1.5nH-- LREF ---+  2 x 4 pF MIM    +-- Cref 25f|100f (RANGE) -- XR - mixsw(LOB,LO) - tia -- VORP/VORN
                                     |  anti-parallel   +-- Ccomp 200f x2 -- CP/CN - comp -- LO/LOB -> both mixers
 IBIAS, EN -- bias -- IDAC -- taildac (B3..B0: 520 uA + code x 109.3 uA) -- TAIL
```

Blocks, one a file in cells/: bias, taildac, osc, caps, mixsw, comp, opamp (leaves), tia and
deveddy (levels above). Every block is transistors and the kit's resistors and capacitors.

## Results

Every row's worst figure and where it fell, on the schematics (no layout is drawn yet), from the
clean-clone CI run of `.ci/run` (`make check`, then `signoff run signoff/deveddy.toml`) on commit
f252bce, 2026-12-20, 03:01 to 03:38 UTC, on 8 cores: verdict SIGNOFF OPEN; the planted fault
(tests/cases/miller_cap_typo.patch, a slipped decimal point in one Miller capacitor) was caught by
the stability row. The table is build/signoff/deveddy/spec/table.md of that run, reformatted.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.9 V, 85 C,
res and cap low); "temp=" rows also ran at the other end of the temperature range.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Start-up: tank reaches 90% of its final amplitude after EN rises, lowest bias code | at most 5 us | 0.96039 us | ss_cold temp=85 | met on the schematic |
| Quadrature clock: phase error of the mixer clock, worst edge, lowest and highest bias code | at most 45 deg | 24.852 deg | ss_cold temp=85 | met on the schematic |
| Quadrature clock, stretch: phase error at most 20 degrees | at most 20 deg | 24.798 deg | ss_cold | missed on the schematic (stretch) |
| Offset compensation: ratio with equal coils, range A, before trim, in % of range A full scale | at most 10 % | - | - | not measured |
| Ratiometric suppression: ratio change from code 0 to code 5 at half full scale, both ranges, in % of full scale | at most 1 % | - | - | not measured |
| Linearity, range A: ratio INL over five steps, in % of full scale | at most 0.5 % | 0.22002 % | ss_cold | met on the schematic |
| Linearity, range B: ratio INL over five steps, in % of full scale | at most 0.5 % | 0.54431 % | ff_hot | missed on the schematic |
| Linearity, range A, stretch: INL at most 0.1% of full scale | at most 0.1 % | 0.22002 % | ss_cold | missed on the schematic (stretch) |
| Linearity, range B, stretch: INL at most 0.1% of full scale | at most 0.1 % | 0.54431 % | ff_hot | missed on the schematic (stretch) |
| Noise: sensor-channel input current noise at 1 kHz, an estimate from .noise | at most 30 pA/rtHz | 5.1988 pA/rtHz | ff_hot | met on the schematic |
| Power at typical, mid bias code (code 8) | at most 12 mW | 7.2907 mW | tt | met on the schematic |
| Main function at typical: ratio at +half full scale, range A, code 8 (ideal 0.5) | at least 0.45, at most 0.55  | 0.52174 | tt | met on the schematic |
| Main function at every corner: ratio at +half full scale, range A, code 8 (ideal 0.5) | at least 0.4, at most 0.6  | 0.52624 | ff_hot | met on the schematic |
| Phase margin of every TIA feedback loop, differential and common mode, with its real networks | at least 45 deg | 61.923 deg | ff_hot | met |
| Self-biased comparator start-up: full-swing clock after a slow supply ramp | at most 2 us | 0.086471 us | ff_hot | met on the schematic |
| Verilog-A model against transistors: ratio at +half full scale, range A, code 8, in % of full scale | at most 1 % | - | - | not measured |
| Verilog-A model, fitted from this corner's block runs: ratio at +half full scale, range A, code 8 | at least 0.4, at most 0.6  | - | - | not measured |
| Offset residual at the lowest bias code (code 0, range A full scale 36 mV), before trim (second review of the plan, case 2) | at most 10 % | - | - | not measured |
| TIAs leave the latched state (inputs and outputs at VDD while unbiased) after EN rises (second review of the plan, case 1) | at most 2 us | 1.0472 us | ss_cold temp=85 | met on the schematic |
| V(TAIL) before oscillation at code 0, within the DAC's compliance (design review R7) | at most 1.3 V | 1.2174 V | ss_cold temp=-40 | met on the schematic |
| Tank current-limited at code 8, range B, +-FS: DAC compliance above the highest node peak (design review R3) | at least 0.2 V | 0.45764 V | ss_cold | met on the schematic |
| Peak conduction current of the pad ESD diodes, range B, code 8, +-FS (design review R6) | at most 1 uA | 0.0054907 uA | ff_hot | met on the schematic |
| Comparator inputs CP and CN stay above -0.3 V at codes 0 and 15 (design review R8) | at least -0.3 V | 0.21226 V | ss_cold temp=-40 | met on the schematic |
| Comparator inputs CP and CN stay below VDD + 0.3 V (2.0 V at the low supply) at codes 0 and 15 (design review R8) | at most 2 V | 0.56844 V | ff_hot temp=85 | met on the schematic |
| Mixer clock duty cycle within 50 +- 2% at codes 0 and 15 (design review R15) | at most 2 % | 0.78282 % | ss_cold temp=-40 | met on the schematic |
| Tail DAC: each code's current within 3% of 520 uA + code x 109.3 uA, V(TAIL) 0.6 V to VDD - 0.35 V | at least -3, at most 3 % | -2.117 % | ff_hot | met on the schematic |
| Tail DAC still saturated at V(TAIL) = VDD - 0.35 V: current within 3% of its value at 0.8 V (design review R7) | at least -3, at most 3 % | -1.5197 % | ff_hot | met on the schematic |
| Op-amp DC gain with each output anywhere within 0.3..0.9 V | at least 74 dB | 75.77 dB | ff_hot | met on the schematic |
| Op-amp input noise at 1 kHz (.noise) | at most 60 nV/rtHz | 26.372 nV/rtHz | ff_hot | met on the schematic |
| Op-amp supply current, CMFB and bias included | at most 800 uA | 784.33 uA | ff_hot | met on the schematic |
| Comparator supply current with both mixers' clock loads (block bench, 250 fF a line) | at most 2 mA | 1.8101 mA | ff_hot | met on the schematic |

Not met, each with its reason in signoff/pending (figures from the same run):
- residual and residual_code0 (offset compensation with mismatch, 8 seeds a corner): worst 21.5% of
  range A full scale at code 8 (ss_cold) and 19.7% at code 0 (ff_hot), limit 10%; 3 of 24 runs gave
  no figure (not settled within 0.1% of full scale). Without mismatch, at tt: 0.11%.
- ratiometric: 0.88% of full scale at tt and 0.80% at ss_cold (limit 1%); no figure at ff_hot,
  where the ratio wanders by about +-0.3% of full scale in range A at code 5.
- linearity_b: 0.544% at ff_hot (limit 0.5); 0.457% at tt, 0.348% at ss_cold.
- model_agreement, model_function: the Verilog-A model is not built yet.

Plots from the same run (written by doc/plots.py, `make plots`):
![D against the coil step](doc/d_vs_dl.png) ![clock against the tank](doc/clock.png)

Run times in that run (one ngspice thread a run, 8 at a time): `make check` took 2201 s (37 min,
over the 30 minutes that CI aims at). A whole-circuit transient takes 1 to 12 minutes, not the one
minute planned (each run's time from that run's files, 8 runs sharing the machine): power (1.0 us
simulated) 67 s, quad (1.2 us) 78 to 102 s, startup (2.5 us) 120 to 193 s, residual (2.1 us) 280
to 360 s, ratiometric (3.9 us) 485 to 529 s, lin_a and lin_b (4.8 us) 643 to 723 s. The ratio
benches run at reltol 1e-4 (the sensor output is the difference of two currents ~20 times larger,
and D must be resolved to ~0.1% of full scale), with ~2.4 times the time steps of the default (85,843 against 35,588 in two tt runs of lin_a
during design); the
whole circuit has 188 MOSFETs.

## Use

    make typ RANGE=A     # the whole circuit at typical: both baseband outputs and D at five steps
    make check           # the measurement code's tests, then `signoff run` on signoff/deveddy.toml

`make typ RANGE=A` took 589 s in the clean clone of commit f252bce (one lin_a run on one thread)
and printed D = -1.0444, -0.5253, -0.0006, 0.5217, 1.0442 for dL = -FS .. +FS (INL 0.19%).

Also: `make tables` (gm/ID, switch and inverter-delay tables in ngspice), `make sizing` (first-cut
sizes from them, cited in the cells' comments), `make corners [MC=1]` (the benches at tt, ss_cold
and ff_hot; MC=1 adds the 8 mismatch seeds), `make test`. The bench bias_out (the bias block's
outputs against pin voltage) carries no row, so `signoff run` does not run it; run it with
`signoff sim signoff/deveddy.toml bias_out`. Neither `make tables` nor `make corners` is part of CI.

Tools it needs: ngspice (45), `signoff` (the project's sign-off command; `signoff help`), GNU make,
Python 3 with numpy and pytest (`.ci/run` installs them in a venv from requirements.txt), and the
SKY130 kit under $PDK_ROOT. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the blocks, hand-written SPICE, each size with its reason beside it |
| benches/ | ngspice decks; sensorhead.spice models the coils, package and pad ESD (bench only) |
| meas/ | measurement code that the benches' post scripts run (ratio, INL, phase, start-up) |
| sizing/ | tables.py (make tables), size.py (first-cut sizes) and offset.py (the op-amp's input offset by device) |
| signoff/ | deveddy.toml (benches, rows of the project, fault), the locked limits, pending |
| tests/ | pytest tests of meas/; tests/cases holds the planted fault's patch |
| doc/ | review.md (review findings and what covers them), failures.md (design failures met), opamp.md (the op-amp and TIA: offset budget, results) |
