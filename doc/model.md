# Verilog-A model

The model (model/deveddy.va, module deveddy_va) stands where the transistors stood at baseband.
It has the ports of the top cell (VDD VSS IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP
VORN) and no events, so OpenVAF compiles it for ngspice. LSEN and LREF carry each coil's
inductance as a control voltage, 1 V per 100 nH. EN, RANGE and B3..B0 are read as logic levels
against VDD through smooth thresholds. IBIAS sinks the MCU's current through rib, so a tone on the
10 uA source reaches the tail current.

We use it for the records that are too long for transistors (Model records) and hold it against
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
  V_r) e^(j(phi - phig - thetas))} + I_gs and I_r = 4 f gr Re{(ck V_s - cref V_r) e^(j(phi -
  phig - thetar))} + I_gr, where cref and ck follow RANGE.
- The clock's gaps give two terms. Both mixers switch phig ahead of the LO edges, and each
  channel's input carries a DC current, I_gs = igs0 + igs1 A_d + igs2 A_d^2 at the sensor and
  I_gr = igr0 at the reference. EN gates the currents, because they stop with the clock.
- Each output is V = rt I / (1 + s/(2 pi fp)) + voff around vcm, driven through rout (10 ohm).

### Clock gaps

The mixers switch break-before-make, and the charge that each opening switch leaves on its X
node reaches the TIA inputs (Offset residual: what sets it, section Clock gaps). The gap run
(next section) reads both channels at codes 0, 5, 8 and 15, and the data ask for two terms:

- With equal coils the sensor channel carries a DC current of 0.54, 0.38 and 0.54% of full
  scale at code 0 (tt, ss_cold, ff_hot), falling to 0.39, 0.32 and 0.33% at code 15. A straight
  line in A_d left up to 0.02% of full scale (ss_cold, code 0), and the quadratic leaves under
  0.005%.
- The reference channel carries more than its capacitors give, 1.5% at code 0 and 1.4% at codes
  5 to 15 at tt (4.1% and 3.3 to 3.5% at ss_cold). The excess follows tan(phi - thetar) within
  0.002% of full scale, as if the mixers switched 3.6 deg (tt) and 4.5 deg (ss_cold) ahead of
  the LO edges read at VDD/2. As a current on the reference alone it moved D from code 0 to 5 by
  +0.35% of full scale at ss_cold. A copy of the gap run with the sensor coil at +FS/2 (ss_cold,
  codes 0 and 5) showed the same excess in the sensor's signal current, 4.57% and 4.07% against
  the reference's 4.15% and 3.50%. So phig goes into both channels' phase, where it leaves D
  nearly alone, and the reference keeps only a constant igr0.

At ff_hot the clock phase moves by less than a degree over the codes, so phig (8.3 deg there)
is set loosely. Because it acts on both channels, it moves D's change from code 0 to 5 by 0.01
to 0.03% of full scale at every corner. igr0 is -0.003, -0.09 and +0.03% of full scale at code
0 (tt, ss_cold, ff_hot).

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
| Gap run: codes 0, 5, 8 and 15 with equal coils, each at its node amplitude from the tail-code run | caps, comp, mixsw, lincomp; the osc cell's tank without its pair, driven through 10 ohm; TIA inputs held at 0.6 V | phig, igs0..igs2, igr0 |
| Netlist | caps (extracted), lincomp | cin, csoc, crefa, crefb, cka, ckb, by the kit's cap_mim_m3_1 formula |

The comparator stays in the runs that set the split and the clock phase. A stand-in across CP/CN
moved the fitted node capacitance from 1.27 to 1.11 pF, and pure sines read the phase 3 deg late,
because the comparator senses the capacitor current and so the tank's third harmonic three times
over.

The gap run is the gap-charge testbench's clock path at the model's own tail codes (Offset
residual: what sets it, section The testbench). Its tank stand-in is the osc cell's body from the
simulated netlist with the pair taken out, so the tank's common mode resonates with the coils
and node capacitance as in the chip. It runs at code 8's f_exc with 5 ps steps, in states of
90 ns (120 ns for the first, where the comparator starts), each read over its last 40 ns of whole
LO cycles. The fit goes as follows:

- The reference's current is fitted as a share of its capacitor current at the measured clock,
  plus phig times that current's change per radian of clock offset, plus igr0 (least squares
  over the four codes).
- The sensor's gap current is its current less the capacitors' (cin - csoc) term, with the split
  taken as symmetric. With equal coils V_s + V_r is about 3e-5 of A_d, which the phasors do not
  resolve, and reading it put up to 0.1% of full scale of scatter into the term at ss_cold.
  igs0..igs2 are its least squares quadratic over the four codes.
- The channel run's outputs hold both terms at their own amplitude, so gs and gr are fitted with
  the terms in place.

A reference current that runs against its capacitors (LO and LOB not swapped, design review R1)
stops the fit. A clock offset beyond 20 deg is no clock offset but a reference channel that does
not carry its capacitors' current in phase, so phig is then held at 0 and the channel is left to
gr and igr0 (see Planted fault).

The block runs go in two chains, one a worker. One has the coil states, then the frozen-mixer and
channel runs that replay them. The other has the TIAs, the tail codes, then the gap run at their
amplitudes. The gap run costs 144 to 151 s of one core, and the second chain ends before the first
and before the whole-circuit run at every corner, so a corner's wall time does not grow. CPU
seconds of the run of commit 68c1d15 (`signoff sim signoff/deveddy.toml model --corner
tt,ss_cold,ff_hot`, the three corners sharing two cores):

| Corner | Coil chain | Code chain | of which the gap run | Whole-circuit run |
|---|---|---|---|---|
| tt | 182 | 171 | 151 | 189 |
| ss_cold | 183 | 169 | 144 | 210 |
| ff_hot | 181 | 170 | 149 | 195 |

The model bench (model/bench.py) runs the fit beside one whole-circuit transient at +FS/2, range A,
code 8 (1 us, the kick start of the other benches). It prints the model's D as ratio_half and
|D_model - D_transistors| in % of full scale as err_pct, and checks that the compiled model and the
fit's own equations agree within 1e-4 at the pin current that the deck's 10 Mohm leaves. Its wall
time is that of the whole-circuit run, and it uses 545 to 566 s of CPU a corner in the run above
(348 s at tt before the gap run, commit aba3ae4).

## Cards

Fitted by `signoff sim signoff/deveddy.toml model --corner tt,ss_cold,ff_hot` on commit 68c1d15
(2026-12-21), nominal at each corner:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| ct (pF) | 8.183 | 9.047 | 7.296 |
| cns, cnr (pF) | 1.215, 1.214 | 1.472, 1.472 | 1.110, 1.108 |
| gns, gnr (uS) | 51.9, 51.9 | 95.8, 95.8 | 44.9, 45.0 |
| asat (V), rp (ohm) | 2.634, 2712 | 2.837, 2666 | 2.415, 2723 |
| i0, istep (uA) | 523.4, 110.8 | 523.2, 110.2 | 521.6, 111.0 |
| cin = csoc (fF) | 523.4 | 611.4 | 444.6 |
| crefa, crefb (fF) | 26.05, 104.0 | 30.45, 121.6 | 22.11, 88.26 |
| cka, ckb (fF) | 2.247, 8.989 | 2.975, 10.941 | 1.658, 7.299 |
| phi8, phi0 (deg) | 13.43, 19.12 | 25.30, 33.11 | 4.18, 9.12 |
| thetas, thetar (deg) | 1.34, 0.27 | 2.09, 0.44 | 1.08, 0.18 |
| phig (deg) | 3.61 | 4.52 | 8.33 |
| gs, gr | 0.963, 0.979 | 0.968, 0.980 | 1.004, 0.990 |
| igs0 (nA), igs1 (nA/V), igs2 (nA/V^2) | 7.89, 27.47, -2.24 | -4.50, 34.08, -4.19 | 14.31, 17.00, -1.63 |
| igr0 (nA) | -0.15 | -5.01 | 1.58 |
| rts, rtr (kohm) | 9.974, 9.982 | 10.951, 10.959 | 8.851, 8.859 |
| fps, fpr (MHz) | 2.99, 3.33 | 2.23, 2.49 | 4.32, 4.73 |

In that run the model read D = 0.4968, 0.4990 and 0.5158 against the transistors' 0.5016,
0.4996 and 0.5144 (tt, ss_cold, ff_hot), so err_pct = 0.48, 0.06 and 0.14%.

## Limits of the model

- It is held against the transistors at one point, +FS/2 in range A at code 8. gr is fitted in
  range A only. The records compare it with the five-step linearity runs, where the worst of the
  five D is off by 1.62 and 1.44% of full scale at tt (ranges A and B), 0.12 and 0.71% at ss_cold
  and 1.66% at ff_hot in range B (Model records). At tt the gap run's sensor term at code 8 is
  0.43% of full scale where the whole circuit reads D = 0.26% with equal coils, and the fit
  takes the difference out of gs, so the slope comes out 1.4% low. An equal-coil channel run to
  set the term's level read D = 0.74% itself, so it was not kept.
- A card holds nominal capacitors, since the netlist carries no mismatch. At a mismatch seed the
  gap run takes the comparator's and the mixers' mismatch, and Csoc/Cin's, into igs0..igs2, and
  the rest of the residual is folded into gs and gr at the fitted point. The seeded cards have
  not been held against the seeded residual since the gap run came in.
- The clock phase follows the amplitude only through phi8 and phi0, which put it 0.7, 0.9 and
  0.6 deg early at code 5 (tt, ss_cold, ff_hot) against the whole circuit's LO in the
  ratiometric testbench.
- Driving the channel run with one behavioural source per node in place of the series sine
  sources read the clock phase 1.7 deg lower at ss_cold. We have not found why; the series
  sources agree with the phase read in place within 0.3 deg and are the ones used.
- From code 0 to code 5 the model moves D at +FS/2 by -0.22, -0.32 and -0.24% of full scale,
  where the transistors move it by -0.34, -0.53 and +0.38% (table below). The gap terms moved the
  model by -0.10, -0.03 and -0.14%. The gap run's stand-in has neither the pair's even-harmonic
  drive of the tank's common mode (design review R16) nor the oscillator's own harmonics, and at
  ff_hot the gap-charge testbench, which shares that stand-in, also reads the change with the
  wrong sign (Offset residual: what sets it, section The change). The bias-tone record is
  optimistic at every corner for the same reason.

| Corner | D at code 0, model | transistors | D at code 5, model | transistors | Change, model (% FS) | transistors (% FS) |
|---|---|---|---|---|---|---|
| tt | 0.4996 | 0.5048 | 0.4974 | 0.5013 | -0.22 | -0.34 |
| ss_cold | 0.5031 | 0.5080 | 0.5000 | 0.5027 | -0.32 | -0.53 |
| ff_hot | 0.5187 | 0.5069 | 0.5164 | 0.5106 | -0.24 | +0.38 |

Model cards of the run above (Model records), transistors from `signoff sim signoff/deveddy.toml
ratiometric --corner tt,ss_cold,ff_hot` on commit 2f26271 (the circuit of aba3ae4), range A,
+FS/2.


## Planted fault

tests/cases/cka_decimal_slip.patch enters lincomp's range-A curvature capacitor as 9.1 um squares
in place of 0.91 um (171 fF in place of 2.25 fF). The fit reads the capacitor from the netlist.
The gap run's reference current then follows no clock offset (the fit reads -87 deg), so phig is
held at 0 and igr0 takes 16 uA, and the channel run returns gr = 0.31. The model follows the
transistors down to D = 0.178 at tt (transistors 0.176, `signoff sim signoff/deveddy.toml model
--corner tt` on a copy of commit 4ba002b with the patch applied). The fault is aimed at row
model_fit_function, the fit's own D at +FS/2 at tt, so that it reruns one fit and no
whole-circuit transient. At ff_hot the faulted fit of commit aba3ae4 stopped on its split settling
test (the split beat by 2.1e-4 between the window's halves), so that corner could not serve as its
target.
