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

RESULTS_TABLE

## Use

    make typ RANGE=A     # the whole circuit at typical: both baseband outputs and D at five steps
    make check           # the measurement code's tests, then `signoff run` on signoff/deveddy.toml

Also: `make tables` (gm/ID, switch and inverter-delay tables in ngspice), `make sizing` (first-cut
sizes from them, cited in the cells' comments), `make corners [MC=1]` (the benches at tt, ss_cold
and ff_hot; MC=1 adds the 8 mismatch seeds), `make test`.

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
| sizing/ | tables.py (make tables) and size.py (first-cut sizes) |
| signoff/ | deveddy.toml (benches, rows of the project, fault), the locked limits, pending |
| tests/ | pytest tests of meas/; tests/cases holds the planted fault's patch |
| docs/ | review.md (review findings and what covers them), failures.md (design failures met) |
