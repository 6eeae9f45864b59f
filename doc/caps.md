# caps: capacitor array

The array holds the front end's coupling capacitors as 64 cap_mim_m3_1 units of 25 fF, each its
own instance, inside a ring of 36 dummy units. Cin (LSEN to XS) and Csoc (LREF to XS) must stay
equal after extraction, because Csoc cancels the standoff part of the sensor current. We draw the
array so that a half turn about its centre maps it onto itself with LSEN and LREF exchanged: every
LSEN wire is the image of an LREF wire, XS is its own image, and the extracted couplings of the
two tank nodes to XS come out equal. The common centroid of Cin and Csoc keeps process gradients
out of the ratio, which extraction cannot show.

The layout is drawn by `layout/caps.py` with gdstk (`make layout` writes build/gds/caps.gds).
The MIM unit comes from `layout/mim.py`, the range switches and the inverter from `layout/mos.py`.

![caps layout](caps_layout.png)

## Ports

| Port | Metal | Side | Function |
|---|---|---|---|
| LSEN | M4 | left, upper | sensor tank node: Cin, Cbal, Ccomp (CP) |
| LREF | M4 | right, lower | reference tank node: Csoc, Cref, Ccomp (CN) |
| XS | M2 | left and right, middle | sensor mixer input, Cin and Csoc bottom plates |
| XR | M2 | bottom | reference mixer input, Cref |
| CP | M2 | left, upper | comparator input from LSEN |
| CN | M2 | right, lower | comparator input from LREF |
| RANGE | M2 | bottom | range B when high |
| VDD | M2 | bottom | range inverter supply |
| VSS | M2 | bottom | dummies, Cbal, switches, substrate tap |

XS is brought out at both sides so that the level above can take it from either. Both leads
belong to the half-turn image, and with one lead only Csoc/Cin moved by -0.0017%.

## Floor plan

The cell is 52.2 um wide and 65.8 um high (3,433 um2). Units sit on a 5.2 um pitch, 10 by 10 with
the ring. The range switches and the inverter are placed below the ring, so the bottom dummy row
lies between them and the nearest LREF wiring. Seen from above, with LSEN on the left:

```
D D D D D D D D D D      D  dummy, both plates on VSS
D P P P P P P P P D      P  Ccomp, LSEN to CP
D I S S I S I I S D      I  Cin, LSEN to XS
D I S S I R B I S D      S  Csoc, LREF to XS
D I S S B R I I S D      B  Cbal, LSEN to VSS
D I S S B R I I S D      R  Cref on YB, LREF to the range switches
D I S X B S I I S D      X  Cref on XR, LREF to XR
D I S S I S I I S D      N  Ccomp, LREF to CN
D N N N N N N N N D
D D D D D D D D D D
```

- Each core column carries one tank node on an M4 strip over its top plates. The LSEN columns run
  up to the LSEN bus between the main rows and the CP row, and the LREF columns down to the LREF
  bus above the CN row. The column pattern I S S I S I I S is its own image with I and S
  exchanged.
- Cin and Csoc both have their centroid on the array's centre. So do Cbal and Cref, which form the
  cluster in the middle.
- The Cin and Csoc bottom plates are one M3 sheet (XS), with the cluster's plates cut out 1.2 um
  wide (capm.2b). Units of one net stacked in a column share a plate, and each cluster plate is
  led down on M2 under the sheet.
- The CP and CN rows have one sheet each. They are not interleaved with each other, but each is
  the other's image, so their wiring is equal.
- The ring is one VSS sheet, and each dummy ties its top plate to it with a via3 beside the capm.

The unit is drawn 3.39 um square against the schematic's 3.386 um. An even number of 5 nm steps
keeps every plate edge on the grid with the unit centred on a grid point, which the half-turn
symmetry needs. The model gives 25.06 fF a unit (25.00 fF at 3.386 um), and LVS compares sizes
within 1%.

## Results

From `signoff run signoff/caps.toml` (SIGNOFF PASS): DRC clean in the kit's KLayout deck and in
Magic's full rules, LVS matches 68 devices and 9 ports, and the extracted netlist carries 152.1 fF
of wiring. The bench (benches/caps_match.spice) drives each tank node at 126 MHz with the other
at AC ground, reads the currents into XS, XR, CP and CN held at 0.6 V, and runs range A and range
B.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Csoc/Cin - 1, worse range (%) | 0.000085 | 0.00021 | 0.000050 | -0.03 to 0.03 |
| LSEN load - LREF load, worse range (fF) | -0.196 | -0.194 | -0.197 | -10 to 10 |
| Cin (fF) | 523.37 | 611.42 | 444.61 | |
| LSEN load, range A and B (fF) | 844.54 | 985.42 | 718.52 | |
| LREF load, range A (fF) | 844.74 | 985.61 | 718.72 | |
| Cref, range A (fF) | 26.05 | 30.45 | 22.11 | |
| Cref, range B (fF) | 103.99 | 121.56 | 88.25 | |
| Ccomp, each side (fF) | 208.62 | 243.84 | 177.12 | |

The Csoc/Cin figures are at the simulator's resolution, since the extracted couplings to XS are
equal to the attofarad. The remaining load difference comes from the cluster's M2 leads, which
cross under the LREF bus and have no image under the LSEN bus. Mismatch is not simulated here.
The random MIM mismatch (0.038% sigma for 20 units, design review R12) is the larger term of the
residual budget, and the layout holds the systematic part far below it.

## Extracted wiring

Magic's coupling capacitance between the ports (fF), apart from the MIM devices. VSS stands for
ground.

| | LSEN | LREF | XS | XR | CP | CN | YB | VSS |
|---|---|---|---|---|---|---|---|---|
| LSEN | | 3.55 | 22.11 | 0.02 | 8.12 | | 0.09 | 8.64 |
| LREF | 3.55 | | 22.11 | 0.99 | | 8.12 | 2.77 | 5.18 |
| XS | 22.11 | 22.11 | | 1.20 | 1.56 | 1.56 | 2.26 | 25.25 |
| XR | 0.02 | 0.99 | 1.20 | | | 0.56 | 2.35 | 6.24 |
| CP | 8.12 | | 1.56 | | | | | 6.98 |
| CN | | 8.12 | 1.56 | 0.56 | | | 0.55 | 7.93 |

The M4 strips over the XS sheet give most of the 22.11 fF from each tank node to XS, about 4% of
Cin. The MIM devices add 501.3 fF from each tank node to XS, 200.5 fF to CP and to CN, 100.3 fF
from LSEN to VSS (Cbal) and 25.1 fF plus 75.2 fF from LREF to XR and YB (Cref), at tt.

## Verification

`signoff run signoff/caps.toml` runs DRC, LVS, extraction, the bench at the three corners and the
planted fault. The fault (tests/cases/cbal_row_slip.patch) enters the Cbal strip one row low, so a
Cin unit leaves the common centroid while the device counts stay the same. LVS still matches, and
the ratio row catches it with Csoc/Cin at -0.097% to -0.133%.
