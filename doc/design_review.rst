Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given
only the requirements and the plan. They worked concrete cases through it and recomputed its
budgets. R1 to R15 are that round, S1 and S2 a second round on the revised plan, R16 to R19 the
faults that the first circuit showed and the reviews of their fixes. N1 and later come from the
review of the changes made to close the corners, R20 to R25 from the review of the clock
gaps measured on the first drawn core, and D1 from a review of the datasheet. Every row gives
the failing case, its severity, the fix (or the reason for none) and the test or run that covers
it.

Severity: *binding* means a binding row of the specification would be missed, *budget* means a
block budget or margin would be missed without a binding row failing, *bench* means a bench
would report a false figure, and *document* means a document would mislead a user.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reference channel sign: tt, code 8, range A, +FS/2 reads D = -0.5 with both mixers wired
       alike.
     - binding
     - The reference mixsw gets LO and LOB swapped.
     - Rows function_typ and function_corners; test
       ``test_lin_negative_ratio_shows_negative``.
   * - R2
     - Phase measured from the wrong tank edge reads 180 deg plus the error.
     - bench
     - LO rising against the trough of V(LSEN,LREF), falling against its peak.
     - Row phase; tests ``test_phase_error_swapped_clock_reads_180`` and
       ``test_phase_error_correct_clock_reads_its_delay``.
   * - R3
     - Code 8, R_p 2.5 kohm, +FS range B: voltage limiting clips only the larger node.
     - binding
     - R_p,diff ~2.1 kohm with a poly shunt; current-limited at code 8.
     - Rows linearity_b and tank_headroom (lin_b).
   * - R4
     - lin_b, Rf 17 kohm: outputs swing to 0.12 V, second stage in triode.
     - binding
     - Rf 10 kohm, Cf 6 pF, output CM 0.6 V.
     - Output-range guard of R14 in every top-level bench; row linearity_b.
   * - R5
     - Offsets are not ratiometric: one sigma of op-amp offset moves D by ~1.2% FS from code 0
       to 5.
     - budget
     - No chopping in this release; the nominal row stands as specified, the seeded spread is
       recorded.
     - Row ratiometric (nominal); ``make corners MC=1`` record in the README.
   * - R6
     - Code 15, range B, ff, 85 C: a single pad diode to VSS conducts at -0.45 V.
     - binding
     - Bench pad ESD of six stacked kit diodes to VSS and one to VDD.
     - Row pad_diode_current (lin_b).
   * - R7
     - ss, 1.7 V, -40 C, code 0: V(TAIL) 1.31 V against the DAC's 1.35 V limit.
     - binding
     - Pair in its own n-well on TAIL near weak inversion; wide-swing cascoded DAC.
     - Rows tail_dac_before_oscillation (startup) and dac_compliance (dac_codes).
   * - R8
     - Code 15, ff: Ccomp current 255 uA peak cuts off a 100 uA input stage.
     - binding
     - Class-A common-gate input at ~0.4 mA a side.
     - Row phase at code 15; rows comparator_inputs_low and comparator_inputs_high (quad).
   * - R9
     - One 8 pF MIM puts ~55 fF of plate on one node: 6.9% FS residual.
     - binding
     - Tank plates split evenly between the nodes (now eight 4 pF units, bottom plates on the
       nodes).
     - Rows residual and residual_code0.
   * - R10
     - Range B, 0.9 to 1.2 pF a node: INL 0.29 to 0.38% and +4 to 6% of gain.
     - binding
     - Node loads balanced and kept small; the remaining bend is cancelled by the curvature
       capacitor of N2.
     - Rows linearity_b and function_typ.
   * - R11
     - Sensor node 1.05 pF with 115 ohm against the reference's 0.4 deg: 0.44 to 0.64% FS from
       code 0 to 5.
     - binding
     - Mixer switches 64 um (R_on 24 ohm tt, 34 ohm ss_cold).
     - Row ratiometric; mixsw row ron (extracted).
   * - R12
     - MIM mismatch claimed at 2.8%/sqrt(um2); the kit's model gives 0.47%/sqrt(um2).
     - budget
     - 25 fF units as separate instances; Csoc/Cin sigma 0.038%.
     - Rows residual and residual_code0 (8 seeds).
   * - R13
     - 88 whole-circuit transients at 2 minutes each exceed 30 minutes of CI.
     - budget
     - Codes, ranges and coil steps stepped within one run; faults on block benches.
     - The CI run's time in the README.
   * - R14
     - A dead or clipped circuit gives a plausible D.
     - bench
     - No D unless the tank swings >= 0.2 V and every output stays within 0.25 to 1.0 V.
     - Tests ``test_dead_tank_prints_no_ratio``, ``test_clipped_output_prints_no_ratio``.
   * - R15
     - A 3% duty error adds 5.4 deg on the worst edge.
     - binding
     - Duty 50 +- 2%, half of its error in the phase budget.
     - Row clock_duty (quad); comp_duty (comp, extracted).
   * - S1
     - TIAs latched with inputs and outputs at VDD before EN.
     - binding
     - Start-up devices in the op-amp.
     - Row tia_recovery (startup, -40 and 85 C).
   * - S2
     - Residual at the lowest code, where additive offsets weigh most.
     - binding
     - Residual bench steps code 0 then 8.
     - Row residual_code0 (8 seeds, every corner).
   * - R16
     - Tank common mode near 4 f_exc (65 mV at code 8) demodulated by LO duty asymmetry: worst
       seed 21.5% FS.
     - binding
     - Tank centre-tapped on TAIL (N1): the pair's even-harmonic current closes on chip, 4 f_exc
       common mode 64 -> 7 mV at code 8, tt.
     - Rows residual, residual_code0, tank_cm_2f, tank_cm_4f; the contribution table
       (doc/residual.md).
   * - R17
     - A 1 pF common-mode damper on each node raises range-B INL 0.46 -> 0.98%.
     - binding
     - No damper.
     - Row linearity_b.
   * - R18
     - The model's split formula misses node loads and the tank-side phase: 3.3% FS.
     - binding
     - Fit node capacitance, conductance and tank phase from an oscillator run at +-FS/2.
     - Row model_agreement: the node loads and conductances are fitted from the oscillator run with the comparator in place at +FS/2, 0 and -FS/2 (the Verilog-A model note, section Fit).
   * - R19
     - Block limits as written sum to 17.9% FS at code 0.
     - binding
     - Op-amp offset sigma <= 0.15 mV, Csoc/Cin after extraction within 0.03%, random terms at
       2.2 sigma.
     - Rows opamp_offset (8 seeds), csoc_cin_ratio (caps, extracted), residual_code0.
   * - N1.a
     - The centre tap leaves the tank common mode at 4 f_exc at 9 to 14 mV a node at code 15
       against the 6 mV budget (quad, every corner); 7.4 mV at code 8, tt.
     - budget
     - Four tap sizes tried (2, 4, 8, 16 pF a side); with an ideal tail current source the common
       mode still reads 5.8 mV at code 8, and 7.1 mV with the pad diodes made linear, so most of
       what is left is driven at the nodes, not through TAIL. No fix yet. The residual's duty term
       is 3.0% of full scale per % of duty at code 8 (tt), inside the residual limit.
     - Row tank_cm_4f (open, with its attempts); doc/residual.md.
   * - N1.b
     - Code 8 is voltage-limited once TAIL no longer follows the node peaks: the pair keeps
       36 mV of V_sd at the peak (tt, +-FS range B), and tank_headroom, which measures the DAC's
       compliance above the peak, cannot see it.
     - budget
     - The pair's own headroom is measured (lin_b pair_vsd_v). The limiting is kept: both nodes
       are limited alike and the INL rows hold (range A 0.27%, tt). Restoring current limiting
       (R_p,diff ~1.4 kohm) would cost a third of the code-0 amplitude.
     - Row pair_headroom (open); rows linearity_a, linearity_b.
   * - N2.a
     - The curvature capacitor loads LSEN alone: D +0.89% of range-A full scale at every step,
       and function_typ reads 0.554 at tt (limit 0.55).
     - binding
     - A copy of the curvature capacitors on LREF, plates to VSS; the range-A capacitor also
       takes the node loading's gain out (ratio_half 0.5015 at tt).
     - Rows function_typ, residual.
   * - N2.b
     - The planned model has no k abs(V_s) term in the reference current: 3.9% of full scale apart
       from the transistors in range B.
     - bench
     - The model gets the term, with the capacitors read from the netlist.
     - Row model_agreement (open: the model is the next piece of work).
   * - N3.a
     - With the larger op-amp pair the operating point of one residual seed fails gmin and source
       stepping and falls back to a transient operating point that never ends.
     - bench
     - .nodeset hints for both op-amps in the benches that start enabled (benches/nodeset.spice).
     - Residual runs at every seed; the CI run's time.
   * - N3.b
     - The TIA pole is 2.26 / 2.99 / 4.25 MHz (ss_cold / tt / ff_hot) against 3 MHz +-20%, and the
       stability row only sees the sensor TIA's input network (reference TIA: 58.6 deg at
       ff_hot).
     - budget
     - A stability bench with the reference channel's network. The pole spread is the poly and
       MIM corners' own (-18% / +29% on Rf Cf) and is not corrected.
     - Rows stability, stability_reference.
   * - N4.a
     - The shortened first states do not settle within 0.1% of full scale (6 of 24 residual seeds,
       ratiometric and lin at ss_cold).
     - binding
     - First states of 1.0 us with a start-up kick 100 times larger (oscillation up in ~0.1 us);
       the ratiometric range change gets 1.0 us.
     - Rows residual, ratiometric, linearity_a, linearity_b.
   * - N4.b
     - The whole run took 38 minutes against the 30 minutes that CI aims at; each simulated
       microsecond costs 1.3 to 1.7 times more than before (op-amp pair instances, extracted
       fingers).
     - budget
     - Extracted fingers merged back into one device each (layout/merge.py), the operating-point
       hints, the larger kick.
     - The CI run's time in the README.

   * - R20
     - The clock's two non-overlap gaps differ, and the sensor channel turns the difference into
       offset: 4 to 7% of range-A full scale per degree of gap B - A at code 0 (tt seed 7 9.9%,
       ff_hot seed 7 23.8%).
     - binding
     - The sensitivity cut at the mixer (half-width devices on X gated by in-cell inverse
       clocks), the driver lines' first inverters cross-coupled so that both gaps follow the
       crossing of LP and LM, and the start-up node rerouted off the LOB line.
     - Rows residual, residual_code0, ratiometric, gap_nominal, gap_ratiometric; row gap_seeded
       (``make gapseeds``, open at 2.0% for 2.2 sigma at tt).
   * - R21
     - A wider gap costs duty, phase and tank common mode.
     - budget
     - No gap was widened. The charge left on X is cancelled instead (the mixer note, and the
       residual note's section Clock gaps, for the trials).
     - Rows comp_duty, phase, tank_cm_4f; the gap-charge testbench's sensitivity table before and
       after.
   * - R22
     - The gap term is a charge per cycle, so a constant gap difference moves D from code 0 to 5,
       and the reference mixer adds its own term.
     - binding
     - Both channels are read on the gap-charge testbench and the error is stated in D (change
       of D at +FS/2 from code 0 to 5, limit 0.2% of full scale).
     - Rows gap_ratiometric (gap_charge), ratiometric.
   * - R23
     - Both lines from one latch node trade the gap term for a duty term.
     - binding
     - Each line still starts from its own latch node, and the first inverters of the two lines
       are cross-coupled, so both switch near the crossing of LP and LM. A duty servo was tried
       and removed: it took 0.4 to 0.6 us to settle, longer than a testbench state. The duty
       mismatch is left to matching.
     - Rows gap_seeded (``make gapseeds``, open), clock_off (gap_charge), comp_duty.
   * - R24
     - The slow node pairs of the drawn comparator are unbalanced (OUTP 0.6 fF more wiring, LP
       0.3 fF more than LM).
     - binding
     - Mirror-image input pairs and shorted mirror copies of the crossings; 0.12 fF worst pair.
     - Row comp_balance (comp, extracted); row gap_nominal at ff_hot.
   * - R25
     - The gap cannot be read honestly from comp_phase's edges and linear load.
     - bench
     - A gap-charge testbench with caps, comp and both mixers extracted, lincomp, a tank
       stand-in with the sensor head's coils, and the TIA inputs held at 0.6 V through current
       probes; it prints each channel's DC current in % of that code's full scale.
     - Rows gap_nominal, gap_ratiometric, clock_off; tests ``tests/test_gap.py``.
   * - N5.a
     - mixsw gains a VDD port for its local clock inverters, which the architecture's port list
       does not have (X LO LOB OP ON VSS).
     - bench
     - Port order X LO LOB OP ON VDD VSS in the cell, the top level and every testbench.
     - Row ron (mixsw, extracted); every top-level testbench.
   * - N5.b
     - The lincomp fault reran the model testbench, whole-circuit transient included, at every
       corner, and at ff_hot the faulted fit stopped on its split settling test and gave no
       figure.
     - bench
     - The fault is aimed at row model_fit_function, the fit alone at tt.
     - Faults check of the sign-off run.
   * - N5.c
     - Two ff_hot residual runs fail the settling test by the simulator's resolution at code 0.
     - binding
     - None taken: the cheapest numerics that settle them cost ~400 s of CI (the residual note,
       section Settling at ff_hot).
     - Rows residual, residual_code0 (open).
   * - D1
     - EN low draws comparator current and can leave the TIAs near VSS at 27 and 85 C (slower
       than the TIA row), and the tank pads reach -1.6 V.
     - document
     - Stated in the pin table and operating conditions.
     - Datasheet; README.
