# Review table

One line for each finding of the design review of the plan ("Design review of the plan", R1 to
R15), for R19 of the review after the first circuit, and for each case of the second review of
the plan (S1, S2) that held: the test or run that
covers it, or why it is not covered yet. Figures quoted here come from the runs named in the
README's table of results.

| finding | what | covered by |
|---|---|---|
| R1 | reference channel sign | The reference mixsw gets LO and LOB swapped in cells/deveddy.spice. Row function_typ (lin_a.ratio_half within 0.45..0.55 at tt) and the sign seen at all five steps of lin_a/lin_b; measurement test `test_lin_negative_ratio_shows_negative` (a wrongly wired channel reads negative). |
| R2 | phase measured from the wrong edge | meas/core.py `phase_errors`: LO rising against the trough of V(LSEN,LREF), LO falling against its peak; rows phase and phase_stretch (bench quad). Tests `test_phase_error_swapped_clock_reads_180`, `test_phase_error_correct_clock_reads_its_delay`. |
| R3 | tank voltage limiting at code 8 | Shunt res_high_po in cells/osc.spice for R_p,diff ~2.1 kohm. lin_b prints node_headroom_v and tail_margin_v; project row tank_headroom (>= 0.2 V); row linearity_b. |
| R4 | TIA output common mode | Rf 10 k, Cf 6.3 pF, CM 0.6 V (cells/tia.spice). The R14 output-range guard in every top-level bench (0.25..1.0 V); out_min_v/out_max_v printed; lin_b runs range B at code 8 (+-FS). Code 15 in range B is not run by any bench yet. |
| R5 | offsets are not ratiometric | Systematic offset by sizing; project row opamp_offset_systematic (opamp_dc.vos_sys_mv within +-0.2 mV); the ratiometric row is nominal (met at tt and ss_cold, no figure at ff_hot: signoff/pending). The seeded ratiometric record (`make corners MC=1`) and its datasheet statement are not made yet: the datasheet is pending. |
| R6 | pad ESD forward bias | benches/sensorhead.spice: a stack of six kit n+/p-well diodes to VSS and one p+/n-well diode to VDD at each pad. Every top-level bench prints esd_peak_ua (conduction current only); project row pad_diode_current (<= 1 uA, lin_b). |
| R7 | tail DAC compliance at ss, 1.7 V, -40 C | Pair W 200 um near weak inversion, n-well on TAIL (cells/osc.spice); wide-swing cascoded DAC. Project rows tail_dac_before_oscillation (startup.tail_pre_v <= 1.30 V at every corner, -40 and 85 C) and dac_compliance (dac_codes.sat_pct). |
| R8 | comparator input stage cut-off at high codes | Class-A common-gate input at ~0.4 mA a side (cells/comp.spice). quad runs code 15 and prints the CP/CN extremes; project rows comparator_inputs_low and comparator_inputs_high. |
| R9 | tank MIM bottom plate on one node | Two 4 pF halves anti-parallel with their plate parasitics estimated (cells/osc.spice). Row residual (8 seeds, every corner) and the project row residual_code0. |
| R10 | tank node loading bends D | Node loads balanced in cells/caps.spice (Cbal copies Cref's load; Ccomp across the tank through the comparator's differential input). Rows linearity_b and function_typ; lin_a prints the gain (slope). |
| R11 | channel phase mismatch | Mixer switches 64 um (R_on 25 ohm tt, 36 ohm ss, -40 C from sizing/tables.py); TIA input impedance at 126 MHz ~22 ohm capacitive (bench stab prints zin_*). Row ratiometric; the clock's make-before-break overlap, not the channel phase, was what moved the ratio (Design failures: comparator); break-before-make drivers fixed it. |
| R12 | capacitor mismatch | 25 fF cap_mim_m3_1 units as separate instances (cells/caps.spice); `python3 sizing/size.py caps` prints the Csoc/Cin sigma; rows residual and residual_code0 with 8 seeds. |
| R13 | CI time | Codes, ranges and coil steps stepped within one run by the pin drivers and bench switches; faults aimed at the stab bench. The whole-circuit transients take longer than the planned minute (README: run times). |
| R14 | plausible numbers from a dead or clipped circuit | meas/post.py prints no ratio unless both tank nodes swing >= 0.2 V and every output stays within 0.25..1.0 V over the window; tests `test_dead_tank_prints_no_ratio`, `test_clipped_output_prints_no_ratio`, `test_startup_dead_tank_prints_nothing`. |
| R15 | duty error in the phase budget | quad prints duty_err_pct at codes 0 and 15; project row clock_duty (<= 2%). |
| R19 | residual budget at code 0 | Op-amp input pair 22680 um2 a side, loads and their resistors at four times the first cut's area (cells/opamp.spice); `python3 sizing/offset.py` gives 0.124 mV by device. Project row opamp_offset (opamp_dc.vos_mv, sigma over 8 seeds <= 0.15 mV, every corner); docs/opamp.md. The extracted Csoc/Cin part waits for the layout. |
| S1 | TIAs latched with inputs and outputs at VDD | Start-up devices in cells/opamp.spice (tail-steering helpers and a replica-fed load bias). The startup bench starts with all TIA inputs and outputs at VDD and the first stages latched low; project row tia_recovery (recover_us <= 2 us, every corner at -40 and 85 C). |
| S2 | residual at the lowest code | The residual bench steps code 0 then code 8 and prints the larger magnitude as residual_pct; project row residual_code0 (8 seeds, every corner). The op-amp's input pair is sized for an offset sigma of 0.102 mV (`python3 sizing/size.py opamp`), 0.124 mV with the rest of the op-amp (R19). |

Not covered as the plan asked:
- The stability row's input network is a bench model of the commutated mixer (30 ohm of switch,
  1 pF at each input's X node, R_sc = 8 kohm across the inputs), not the transistor mixsw and caps
  cells; the stab bench breaks both loops inside the op-amp cell (its opamp_core and opamp_cms).
- The architecture's settling criterion for D (0.05% of full scale) is not resolved by these runs;
  the post scripts test 0.1% (Design failures, item 28).
