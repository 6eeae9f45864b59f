# Verilog-A model

The model (model/deveddy.va, module deveddy_va) stands where the transistors stood at baseband.
It has the ports of the top cell (VDD VSS IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP
VORN) and no events, so OpenVAF compiles it for ngspice. LSEN and LREF carry each coil's
inductance as a control voltage, 1 V per 100 nH. EN, RANGE and B3..B0 are read as logic levels
against VDD through smooth thresholds. IBIAS sinks the MCU's current through rib, so a tone on the
10 uA source reaches the tail current.

We use it for the records that are too long for transistors (doc/records.md) and hold it against
one whole-circuit transient at each corner in CI (rows model_function and model_agreement).

## Equations

- Each die node sees the coil behind its bond wire and pin (series R = 2 pi fq L / q, cpin,
  lbond) in parallel with its own capacitance and conductance to ground (cns, gns and cnr, gnr).
  This gives the node admittances Y_s and Y_r.
- The pair drives the tank differentially, so the split is V_r = -(Y_s/Y_r) V_s and the tank
  capacitance ct does not enter it.
- f_exc solves Im(j w ct + Y_s Y_r / (Y_s + Y_r)) = 0 by eight fixed-point steps.
- The differential amplitude is A_d = asat tanh((2/pi) I_tail rp / asat), with I_tail = (i0 +
  code x istep) I_bias / ibnom.
- The LO's phase error is phi8 at code 8's amplitude a8 and phi0 at code 0's a0, interpolated in
  ln A_d.
- Each channel demodulates its capacitor currents as phasors: I_s = 4 f gs Re{(cin V_s + csoc
  V_r) e^(j(phi - thetas))} and I_r = 4 f gr Re{(ck V_s - cref V_r) e^(j(phi - thetar))}, where
  cref and ck follow RANGE.
- Each output is V = rt I / (1 + s/(2 pi fp)) + voff around vcm, driven through rout (10 ohm).

gs and gr are not in the architecture's equations. They are each channel's share of its
capacitor current once the mixers switch, taken from a channel run. A frozen-mixer .ac read the
sensor channel 2.1% low, which put D 1.4% of full scale low.

## Fit

`make model` runs the model bench at tt, ss_cold and ff_hot through `signoff sim`. At each corner
model/fit.py runs the blocks through the corner's header and the leaf netlist that signoff
hands it (the drawn cells as extracted), fits, writes a card (build/model/CORNER.model) and
compiles the model with OpenVAF. The block runs are listed below.

| Run | Blocks | Fits |
|---|---|---|
| Tail codes: codes 0, 5, 8 and 15 with equal coils, mixer clock held | bias, taildac, osc, caps, lincomp, mixsw; 300 ohm across CP/CN for the comparator | asat, rp, i0, istep, rib |
| Coil states: +FS/2 at code 0, then +FS/2, 0 and -FS/2 at code 8 | the same, with the comparator in place and the TIA inputs held at 0.6 V through 22 ohm | cns, cnr, gns, gnr, ct; phi8, a8, phi0, a0 |
| TIA: .ac and a transient, R_sc across the inputs | tia (opamp, Rf, Cf) | rts, rtr, fps, fpr; voffs, voffr, vcm |
| Frozen mixers: .ac at f_exc, LO held high | caps, lincomp, mixsw, both TIAs; 300 ohm across CP/CN | thetas, thetar |
| Channel run: the coil-state run's node waveforms at +FS/2 (mean and harmonics 1 to 5) | comp, caps, mixsw, lincomp, both TIAs | gs, gr |
| Netlist | caps (extracted), lincomp | cin, csoc, crefa, crefb, cka, ckb, by the kit's cap_mim_m3_1 formula |

The comparator stays in the runs that set the split and the clock phase. A stand-in across CP/CN
moved the fitted node capacitance from 1.27 to 1.11 pF, and pure sines read the phase 3 deg late,
because the comparator senses the capacitor current and so the tank's third harmonic three times
over.

The model bench (model/bench.py) runs the fit beside one whole-circuit transient at +FS/2, range
A, code 8 (1 us, the kick start of the other benches). It prints the model's D as ratio_half
and |D_model - D_transistors| in % of full scale as err_pct, and checks that the compiled model
and the fit's own equations agree within 1e-4. It costs 170 to 290 s of one core a corner, the
more when the machine is loaded.

## Cards

Fitted by `make model` on commit 586d908 (2026-12-20), nominal at each corner:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| ct (pF) | 8.158 | 9.060 | 7.278 |
| cns, cnr (pF) | 1.265, 1.265 | 1.448, 1.447 | 1.145, 1.145 |
| gns, gnr (uS) | 62.2, 62.4 | 88.9, 88.8 | 47.1, 47.4 |
| asat (V), rp (ohm) | 2.634, 2712 | 2.837, 2666 | 2.415, 2723 |
| i0, istep (uA) | 523.4, 110.8 | 523.2, 110.2 | 521.6, 111.0 |
| cin = csoc (fF) | 523.4 | 611.4 | 444.6 |
| crefa, crefb (fF) | 26.05, 104.0 | 30.45, 121.6 | 22.11, 88.26 |
| cka, ckb (fF) | 2.247, 8.989 | 2.975, 10.94 | 1.658, 7.299 |
| phi8, phi0 (deg) | 13.17, 18.90 | 25.01, 32.84 | 3.90, 8.87 |
| thetas, thetar (deg) | 1.18, 0.06 | 1.85, 0.16 | 0.94, 0.00 |
| gs, gr | 0.984, 0.993 | 1.001, 1.012 | 1.007, 0.990 |
| rts, rtr (kohm) | 9.974, 9.982 | 10.951, 10.959 | 8.851, 8.859 |
| fps, fpr (MHz) | 2.99, 3.33 | 2.23, 2.49 | 4.32, 4.73 |

In that run the model read D = 0.4972, 0.4976 and 0.5148 against the transistors' 0.4990,
0.4956 and 0.5140 (tt, ss_cold, ff_hot), that is within 0.20% of full scale. The clean-clone CI
run of 00075f5 gave the same cards and err_pct = 0.17, 0.20 and 0.09%.

## Limits of the model

- It is held against the transistors at one point, +FS/2 in range A at code 8. gr is fitted in
  range A only. The records compare it with the five-step linearity runs: at the ends of range B
  it is off by up to 1.4% of full scale (doc/records.md).
- A card holds nominal capacitors, since the netlist carries no mismatch. At a mismatch seed the
  comparator's and the mixers' part of the residual is folded into gs and gr at the fitted point,
  so cards fitted at the seeds do not reproduce the seeded residual.
- The clock phase follows the amplitude only through phi8 and phi0. From code 0 to code 5 at
  ss_cold the model moves D by 0.29% of full scale where the transistors move it by 0.73%, so
  the bias-tone record is optimistic there.
- Driving the channel run with one behavioural source per node in place of the series sine
  sources read the clock phase 1.7 deg lower at ss_cold. We have not found why; the series
  sources agree with the phase read in place within 0.3 deg and are the ones used.

## Planted fault

tests/cases/cka_decimal_slip.patch enters lincomp's range-A curvature capacitor as 9.1 um squares
in place of 0.91 um (171 fF in place of 2.25 fF). The fit reads the capacitor from the netlist
and the channel run returns gr = 0.50, so the model follows the transistors down to D = 0.175 at
tt (transistors 0.174). The fault is aimed at row model_fit_function, the fit's own D at +FS/2 at
tt, so that it reruns one fit and no whole-circuit transient; at ff_hot the fit of the faulted
circuit stops on its split settling test (the split beats by 2.1e-4 between the window's halves),
so that corner could not serve as its target.
