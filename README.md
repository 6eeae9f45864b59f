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
              ESD (kit diodes)       | osc:           |               +-- XS - mixsw(LO) ------ tia -- VOSP/VOSN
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
  of up to 21.5% of range-A full scale. doc/residual.md has the contributors and the fix.
- lincomp adds k |V_s| (k = 0.09 of Cref) to the reference current with the sensor mixer's
  polarity. This cancels the bend that the nodes' capacitance puts into the split of the tank
  amplitude between the coils, and with it most of range B's INL and the gain error.

RESULTS_TABLE

## Use

    make typ RANGE=A     # the whole circuit at typical: both baseband outputs and D at five steps
    make check           # tests, the drawn core and its extraction, then `signoff run` on each
                         # configuration in signoff/

Also: `make layout` (GDS of comp, mixsw and caps in build/gds), `make pex` (their Magic extraction
matched by netgen, fingers merged into one device each for the whole-circuit runs), `make
layout-png`, `make tables` and `make sizing` (gm/ID and delay tables, first-cut sizes), `make
corners [MC=1]` (the benches at tt, ss_cold and ff_hot; MC=1 adds the 8 mismatch seeds, with
the ratiometric row over the seeds as a record), `make crossed` (each block's shortest bench at
the corners that cross the locked ones), `make test`, `make plots`. Only `make check` is part of
CI.

Tools it needs: ngspice (45), Magic, netgen and KLayout (used by signoff), `signoff` (the
project's sign-off command; `signoff help`), GNU make, Python 3 with numpy, pytest and gdstk
(`.ci/run` installs them in a venv from requirements.txt), and the SKY130 kit under $PDK_ROOT.
Only a last line of **SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the blocks, hand-written SPICE, each size with its reason beside it |
| layout/ | draw.py (the drawn core), its device generators (mos.py, mim.py, res.py, tech.py), the cells' placements (comp.py, mixsw.py, caps.py), merge.py (fingers of an extraction merged), extract.toml (the configuration `make pex` extracts with) |
| benches/ | ngspice decks; sensorhead.spice models the coils, package and pad ESD (bench only) |
| meas/ | measurement code that the benches' post scripts run (ratio, INL, phase, harmonics, start-up) |
| sizing/ | tables.py (make tables), size.py (first-cut sizes), offset.py (the op-amp's offset by device) |
| signoff/ | deveddy.toml (whole circuit), comp.toml, mixsw.toml, caps.toml (drawn blocks), the locked limits, pending |
| corners/ | configurations for `make corners` and `make crossed` (not part of CI) |
| tests/ | pytest tests of meas/ and sizing/; tests/cases holds the planted faults' patches |
| doc/ | design_review.rst, residual.md, corners.md, failures.md, a note for each drawn block and the op-amp, plots |
