Design review
=============

The architecture was reviewed before any design work, and the first built design was reviewed again; a
review of the trim procedure added the cases C1 and C2, and the review of the controller's flow and
its bench around the model added M1 and M2. The finished specification was reviewed once more for
faults of the part in use that no row reached (R12 to R16, L14 to L18), and the drawn design once more
(R17, R18, L19 to L23). Every finding is kept in the table below with
its failing case, its severity, the fix (or the reason there is none) and the test or run that shows
it. "CI run" is ``make test`` run by ``.ci/run`` on a clean clone. Transistor figures of the rows
R1 to R11 and L1 to L13 were first taken on the schematic; since every leaf block and Cint is drawn,
every row is judged on their extraction. Every transistor conversion co-simulates the SystemVerilog
controller.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The trim reads clip at 255 at GAIN 32, so the -12 % half of the gain range was unusable.
     - serious
     - Both reads at GAIN 63 with OFFSET +8, added back in the procedure.
     - ``make pytest``: test_grid (reference -12..+12 %, pedestals 4/13/23 clocks, both orders),
       test_reads_never_clip; ``make trim CODE_IN=20n,180n`` on transistors.
   * - R2
     - The offset code counted the half LSB twice: 63/127/190 against 64/128/192.
     - serious
     - OFFSET' = round(predicted count) with no added half; the counting half is kept out of the
       pedestal's scaling.
     - ``make pytest``: test_dense_sweep_mean_error (mean within 0.1 LSB); row code_error_typ.
   * - R3
     - The OTA loop bench broken at OUT removed the load that the row names.
     - serious
     - ota_loop is broken at the OTA's inverting gate with Cint, the photodiode through its steering
       gate and the comparator in place.
     - Rows ota_dc_gain and ota_phase_margin at every corner; ``signoff sim signoff/adc.toml
       ota_step --corner tt`` (a VCM step, whose response is the loop's).
   * - R4
     - The gain array's integral error after the trim was in no budget: 2 codes at 150 nA.
     - serious
     - Array budget 0.3 unit of integral error against codes 0 and 63; every unit is a separate
       16 um2 instance.
     - Project row iref_array_inl (bench iref_mismatch, 50 samples at tt, every sample at most
       0.3 unit); ``make pytest``: test_gain_array_pattern_r4_sweep, test_gain_array_within_budget.
   * - R5
     - Reference and pedestal drift had nothing behind them: 4 codes off at ss_cold.
     - serious
     - Pedestal made as a bias current times res_high_po inside the comparator; the reference's two
       step-1 strings share a low-voltage cascode so that the tap's Vds does not follow VDDA.
     - Project row iref_ratio_drift (iref_mismatch, 50 samples, every sample at most 0.3 %);
       ``signoff sim signoff/adc.toml cmp_threshold --corner tt --at temp=0,27,70``; row
       code_error_corners.
   * - R6
     - Eight reset clocks did not empty Cint after a time-out or RST_N: the next code 2 to 10 LSB
       high.
     - serious
     - 64 reset clocks after OVF, UNF, a time-out, RST_N and power-up; reset switch at most
       10 kOhm at ss_cold.
     - Project rows recovery_timeout_back_to_back and recovery_rst_n (bench recovery, every corner);
       RTL bench cases long_reset_after_*; ``signoff sim signoff/adc.toml switch_ron --corner
       ss_cold``.
   * - R7
     - A comparator referred to VCM could trip at the start of de-integration: a small input read 0.
     - serious
     - The comparator compares OUT with SUM, the voltage across Cint.
     - Project rows zero_input_low_threshold and range_ends_flags (bench range_ends at tt: 0 and
       0.5 nA on the mismatch sample, of 50, with the lowest threshold).
   * - R8
     - The range ends gave wrong codes without a flag.
     - serious
     - UNF within the first 3 DEINT clocks, OVF only when N - OFFSET > 256 or at the time-out; the
       trim rejects an intercept under 4 clocks.
     - RTL bench cases unf_*, full_scale_no_ovf, ovf_over_range, timeout_ovf; row range_ends_flags.
   * - R9
     - The planned 10-bit run-up cannot use the blocks unchanged.
     - serious
     - Not built: the 10-bit mode is later work.
     - Open (signoff/pending: mode_10bit).
   * - R10
     - A photodiode current above the OTA's sink outside a conversion lifted SUM to 1.66 V, and the
       next 50 nA code read 156 instead of 77 with no flag.
     - serious
     - The photodiode is parked on VDUM outside a 32-clock settling window at the end of RESET and
       INT; a PMOS clamp gated by PBIAS holds SUM within 80 mV of VDDA under 10 uA, and its sense
       output OVL makes the controller flag a conversion in whose settling window or INT SUM was
       clamped (a burst that ends inside the window).
     - Project rows recovery_burst_idle, recovery_burst_held, recovery_burst_reset,
       recovery_burst_settle, sum_above_vdda and clamp_leakage (benches recovery and clamp_leak);
       RTL bench cases clamp_in_idle_ignored, clamp_in_settling_flagged, long_reset_after_clamp.
   * - R11
     - The row benches fed the OTA and the comparator from an ideal 100 nA, and the offset row left out
       the pedestal's own mismatch.
     - serious
     - Every row bench takes PBIAS and NBIAS from iref and bias with 1 uA into IBIAS; the offset row
       measures the whole threshold about its nominal; cmp_delay ramps at each corner's Iref/Cint.
     - Rows comparator_offset_sigma and ota_*; offset sigma 2.88 mV before, 3.19 mV after (50 samples
       at tt); the other figures before and after are in doc/failures.md ("Row benches fed from an
       ideal bias").
   * - R12
     - Power-up: VG2's 48 pF is charged by the turnaround's 62.5 nA alone. From a supply ramp (tt,
       extracted iref) the reference was at 4.2 nA after 150 us and settled near 400 us, while the
       controller converted after 24 us: a conversion timed out or de-integrated on a rising reference.
     - serious
     - A start-up boost of 300 nA into VCASC and a ready detector (16 unit cells on VG2 against 7.7 nA)
       in the bias block; the controller holds a conversion in its empty reset until RDY has held 192
       clocks, and flags one whose RDY falls in INT or DEINT. doc/design.md, section bias.
     - Project row powerup_code at every corner (bench powerup: 150 nA started 10, 50, 100, 150 and
       300 us after a 1 us ramp from 0 V and 10 us after a 100 us ramp, against the settled code; it
       prints the wake-up time); ``make rtl-test``: held_until_ready, converts_after_ready,
       ready_lost_in_int_flagged.
   * - R13
     - The block decks that feed the model set ``.param vdd=1.8`` after the sign-off header, so the
       model's ss_cold and ff_hot parameters were taken at 1.8 V (the reset switch's Ron read 6.46
       kOhm at ss_cold against 5.92 kOhm at 1.7 V).
     - serious
     - No deck sets vdd; every deck prints vdda_v, and benches/blockparams.py refuses a deck whose
       VDDA is not its conditions' supply.
     - Bench model_inl and model_agreement at every corner (each deck's vdda_v printed);
       ``make model-check`` gives the reset switch's Ron at each corner beside the core row's.
   * - R14
     - 1.5 uA in the settling window, ending 1.5 clocks before INT, then 50 nA read 168 against 77 with
       no flag: SUM sat at 1.50 V as INT began, below the clamp, and the charge left on the
       photodiode's capacitance landed on Cint.
     - serious
     - A second instance of the comparator cell compares SUM with VCM (SHI, about 30 mV); the
       controller flags a conversion that shows SHI or OVL from the settling window to DONE.
     - Project rows overrange_settle_window (1.2, 1.5 and 2 uA ending 12, 4 and 1.5 clocks before INT)
       and overrange_clean_unflagged at every corner (bench overrange); ``make rtl-test``:
       sum_high_in_settling_flagged, sum_high_in_idle_ignored, sum_high_in_empty_reset_ignored.
   * - R15
     - The trim accepted any two distinct currents: 100 and 101 nA gave GAIN 2, OFFSET 31 and codes 8 LSB
       off; 90 and 110 nA left 2.8 LSB.
     - serious
     - trim/procedure.py refuses, before any read and with its reason, a pair whose span cannot hold
       the error at 0 and 200 nA under the reads' quantization (since L20 a whole count in the
       difference of the reads, a span of at least 154.06 nA); ``make trim`` exits with status 2 and
       writes nothing.
     - ``make pytest``: test_reject_close_currents, test_cli_refuses_close_currents (100n,101n and
       90n,110n, and 23n,177n since L20), test_narrowest_span_sweep (276 parts at the narrowest
       accepted span).
   * - R16
     - The controller counted OVL only while ph_int was high, which drops at the edge into DEINT, so a
       clamp in the last two clocks of INT, reported two clocks late by the synchroniser, was never
       flagged.
     - serious
     - The overload watch runs on through DEINT, so the flag is sticky from the settling window to DONE.
     - ``make rtl-test``: clamp_in_last_1_of_int_flagged, clamp_in_last_2_of_int_flagged (both fail on
       the old controller), sum_high_in_last_clock_of_int_flagged; project row overrange_int_end (10 uA
       in the last two clocks of INT, that conversion and the next) at every corner.
   * - R17
     - The SUM-high comparator flagged clean conversions: in INT SUM rides I/(GBW*Cint) above VCM (8 to
       10 mV at full scale) against a threshold of 27 to 34 mV, and a 100 mV supply step inside 1.7 to
       1.9 V lifted SUM to +41 mV, so a clean conversion read 255 with OVF.
     - serious
     - SHI is judged only where charge is gained or lost: through the settling window and on the last
       edge of INT and the one after it, never in the middle of INT or in DEINT. Judging only the
       window's end missed a 1.2 uA burst whose recovery leaves SUM under VCM (9 codes off), so the
       whole window is watched. A supply step in the settling window stays flagged, because the reset
       loop settles SUM with about 1.5 us and such a step leaves 2 to 3 codes; the row that asks it to
       be unflagged stays open in signoff/pending.
     - Project rows supply_step_code_50, supply_step_code_200, supply_step_flags_50,
       supply_step_flags_200 (steps in INT and DEINT), supply_step_settle_flagged_50 and _200,
       clean_200na_flags at every corner, clean_200na_flags_mismatch (8 samples);
       supply_step_settle_50 and _200 open; ``make rtl-test`` sum_high cases; rtl_model_failures.
   * - R18
     - RDY was a start-up threshold only: a supply stalled at 1.3 V left the reference at 62 % with RDY
       high, and a brown-out to 1.1 V for 5 us left it 17.5 % low for tens of microseconds while RDY
       stayed high (26 codes off, unflagged, bench brownout_deint on the previous design at tt). RST_N
       could not restart the controller's hold.
     - serious
     - A supervisor block (sup) drives RDY: a brown-out detector against VCM and a sense of the
       reference's unit current near its settled value, ANDed with the start-up detector. RDY falling
       restarts the controller's hold and flags a conversion in INT, DEINT or DONE; RST_N clears the
       hold and RDY's synchroniser.
     - Project rows supply_stall_no_conversion, supply_stall_code, brownout_deint_code,
       brownout_idle_code, sup_brownout_falling and _rising (1.53 to 1.57 V falling), sup_stall_rdy_low
       and the reference's error at its first use after a brown-out, a stall and power-up (at most
       0.11 %) at every corner; powerup_after_wakeup; ``make rtl-test`` hold and ready cases;
       rtl_model_failures.
   * - L1
     - The trim scaled the synchroniser latency with GAIN (up to 1.3 LSB).
     - lesser
     - The latency is subtracted before the intercept is scaled.
     - ``make pytest``: test_latency_subtracted_before_scaling.
   * - L2
     - Input-pair headroom at ss_cold.
     - lesser
     - OTA load W=20 L=1 and comparator load W=16 L=1 keep Vsg under 0.95 V at ss_cold.
     - ``signoff sim signoff/adc.toml ota_op --corner ss_cold``.
   * - L3
     - INL against the ideal line counts the trim's extrapolation.
     - lesser
     - INL is taken on the trimmed real-value model against the end-point line of its 255
       transition levels, at every corner.
     - Row inl (bench model_inl, parameters from the block benches at each corner);
       ``make pytest``: test_linearity_of_a_known_bow, test_ideal_model_has_no_inl.
   * - L4
     - A reference built of 0.76 nA units would need 1,312 diode units.
     - lesser
     - Two-step mirror: 1 uA into 16 strings, one 62.5 nA tap turned into 77 + 218 + 63 unit cells.
     - Cell area in cells/iref.spice (about 10,200 um2 of gate against 10,500 um2 of Cint).
   * - L5
     - The GAIN rounding line of the budget was 0.32 LSB, not 0.37.
     - lesser
     - Budget line corrected.
     - ``make pytest``: test_corner_budget_sweep.
   * - L6
     - The trim leaves up to half a code of offset, which inputs with whole ideal codes cannot show.
     - lesser
     - None in this mode: finer reads (the 10-bit mode) are the cure.
     - Project row code_error_fraction (bench conversion at tt, eight inputs with fractional ideals,
       largest error and mean printed).
   * - L7
     - GAIN and OFFSET unregistered, phase lines decoded, UNF without the long reset, START not
       synchronised.
     - lesser
     - GAIN and OFFSET latched at START, phase lines from flops, UNF sets the long reset, START
       through two flops.
     - RTL bench cases gain_latched, offset_latched, new_values_at_next_start,
       long_reset_after_unf, start_synchronised, phase_lines_from_flops; ``make rtl-lint`` checks
       that every phase line is driven by a flop.
   * - L8
     - Back-to-back conversions and short idles were never measured on transistors.
     - lesser
     - None needed.
     - Project rows recovery_back_to_back and recovery_idle_2us (bench recovery, every corner).
   * - L9
     - 53 of 90 conversion transients printed the co-simulation's "time reversal".
     - lesser
     - An analog time point 0.1 ns before every clock edge and a 2 ns d_cosim output delay; any such
       message now fails the run, and only trips in the last 0.1 ns before an edge go unchecked.
     - Every transistor conversion (benches/adcsim.py run and check_count).
   * - L10
     - The supply current rang point to point (trapezoidal integration).
     - lesser
     - ``.option method=gear`` in every conversion deck.
     - Row power: 5.091 uW before, 5.086 uW after, on the same design.
   * - L11
     - The tester-capacitance factor used tt's OTA bandwidth, OFFSET' scaled the comparator delay, and
       the model lacked the Ron*Cint and temperature terms.
     - lesser
     - The trim takes the OTA's bandwidth and the comparator delay as inputs (each corner's bandwidth
       from the ota_loop deck); the model carries Ron*Cint and temperature coefficients.
     - Project rows tester_capacitance_typ and tester_capacitance_corners (bench tester_cpd, every
       corner, trims read with 30 pF and 50 pF).
   * - L12
     - The swing margin was only 12 to 13 mV above the row at the capacitor-low crossings.
     - lesser
     - None needed while the row holds.
     - Row swing_margin at every corner; doc/crossings.md (``make crossings``) at the crossings.
   * - L13
     - Documents named issues, reviews and files outside the project; some comments described an
       older design.
     - lesser
     - Documents and comments rewritten in the project's own terms; one documents folder.
     - Read through the repository.
   * - L14
     - The comparator's 3.1 fF trip-feedback MIM had no wiring on Y or D yet; at about 4.9 fF the trip
       lands on the static threshold, and its delay spread from 7.7 to 102 ns over the crossings.
     - lesser
     - The comparator is drawn and its feedback sized on the extraction. The small MIM alone moved
       from 2.36 to 4.01 fF over the capacitor corners, so the feedback is now an accumulation pfet
       (W=1 L=1.1, about 4 % over process) in a well of its own on D. Four attempts are recorded in
       doc/failures.md. Every delay is under 100 ns and none trips ahead of the static threshold on
       the slowest ramp, but the change over the crossings is 59 ns against the architecture's 40 ns;
       it stays listed in signoff/pending with that figure.
     - Project rows cmp_delay_max (at most 100 ns) and cmp_slow_ramp_no_early_trip (bench
       cmp_delay_slow: GAIN 0 into Cint at its high corner) at every corner; ``make crossings``
       (doc/crossings.md) for the six crossings; row cmp_threshold in signoff/core.toml.
   * - L15
     - The trim was computed with different constants in different benches: tester_cpd passed each
       corner's OTA bandwidth, the model's trim the corner's bandwidth and comparator delay, while a
       tester knows only the design's constants.
     - lesser
     - Every bench calls the trim with the design's constants only (trim/procedure.py's defaults), as
       production does.
     - Project rows tester_capacitance_typ and tester_capacitance_corners (bench tester_cpd, every
       corner); bench model_inl (model trim).
   * - L16
     - No row held the ratio of the fixed part to the unit that the trim assumes (218); the array row
       judged the GAIN array against its own end points only.
     - lesser
     - Bench iref_mismatch prints, for each of 50 samples, the fixed part's departure from 218 units
       and what it moves the codes at 50, 100 and 150 nA at the typical trim.
     - Project row iref_fixed_part (the shift at 150 nA, at most half a code; 0.15 code worst of 50
       samples when first run at tt, the fixed part 0.68 % from 218 at worst).
   * - L17
     - The make-before-break bench measured the overlap at 0.9 V crossings of the drives, while the
       1.1 V steering gates conduct over only part of the gate swing.
     - lesser
     - Bench phase_overlap finds each device's conduction level from copies of the switches (a tenth
       of the gate's on-conductance, both ends at 1.1 V) and measures the time both paths conduct at
       each edge of both pairs. The pfets time every edge, because body effect leaves the nfets near
       off at 1.1 V; the real overlap is not smaller than the old figure.
     - Row phase_overlap_min in signoff/core.toml (at least 2 ns; 8.93 / 11.68 / 7.35 ns at tt /
       ss_cold / ff_hot on the extraction when first run, 6.51 ns worst over the six crossings).
   * - L18
     - model_agreement compared whole codes only.
     - lesser
     - The bench also prints, at each of its eight inputs, the difference of the comparator's trip
       position (clocks from the edge that starts de-integration) between model and transistors.
     - Project row model_trip_position (at most 0.25 clock); ``make model-check`` gives the column at
       every corner.
   * - L19
     - cmp_delay_slow fixed Cint at 23.54 pF while the drawn Cint reads 25.39 pF at ss_cold.
     - lesser
     - The deck reads Cint by one-point AC on the drawn block's extraction at the corner.
     - Project row cmp_slow_ramp_no_early_trip (bench cmp_delay_slow prints cint_pf).
   * - L20
     - The trim's span check took half a count for the difference of two reads, which can be off by a
       whole count, and the tests judged 50, 100 and 150 nA only.
     - lesser
     - The check carries one count. Half a code at 0 and 200 nA would then need a span of 228 nA, wider
       than the input range, so the reads' share comes from the 1 LSB the trim must land within: 0.74
       code, a span of at least 154.06 nA (20n,180n is accepted, 23n,177n refused).
     - ``make pytest``: test_narrowest_span_known, test_narrowest_span_sweep (0, 50, 100, 150 and 200 nA
       within 1 code); test_gain_array_within_budget has one part of 900 two codes high at 200 nA, a
       listed miss (tests/cases/known_misses.txt).
   * - L21
     - powerup_code counted a flagged conversion as a pass, so a part that flagged every power-up
       conversion passed.
     - lesser
     - Conversions started after the wake-up time must read within 1 of the settled code with no flag.
     - Project row powerup_after_wakeup (bench powerup_late) at every corner.
   * - L22
     - ota_loop and ota_reset_loop loaded SUM with one comparator; the product has SHI's input there too.
     - lesser
     - Both decks place the second comparator on SUM, as adc_top does.
     - Rows ota_dc_gain, ota_phase_margin, ota_reset_phase_margin.
   * - L23
     - The reference's tail after the boost was taken as 16 us; it is nearer 25 us, and the first
       conversion's margin was not shown.
     - lesser
     - The power-up bench prints the reference's error at the first de-integration after wake-up, from
       OUT's slope against the settled conversion's.
     - Bench powerup: iref_error_first_deint_fast_pct and _slow_pct at every corner (README).
   * - C1
     - A 30 pF tester with a -6 mV OTA offset trimmed 2.4 LSB of offset charge that the 10 pF product
       does not carry.
     - serious
     - The photodiode settles to SUM's level in the settling window before INT; the trim corrects its
       slope from the tester's capacitance to the product's; a 30 kOhm resistor in series with the
       photodiode keeps the OTA's reset loop at 62 deg or more for 10 to 50 pF.
     - Rows tester_capacitance_typ and tester_capacitance_corners; ``signoff sim signoff/adc.toml
       ota_reset_loop --corner C``; ``make pytest``: test_c1_tester_capacitance.
   * - C2
     - A part within every budget read 194 instead of 192: the offset was fitted before GAIN' was
       rounded.
     - serious
     - OFFSET' is computed after GAIN' is rounded, at code 128; the array budget is 0.3 unit.
     - Project row trim_case_code_error (bench trim_case, equation model); ``make pytest``:
       test_c2_offset_after_rounding.
   * - M1
     - RST_N cleared and released every register of the controller directly, so a release close to
       a clock edge could let some registers leave reset one edge before the others.
     - serious
     - A two-flop reset synchroniser: RST_N still clears at once (the phase lines go to RESET at
       once), and every other register is released on the same edge, two edges after RST_N rises.
       START within those two clocks is not taken.
     - Project rows flow_setup_slack_slow, flow_hold_slack_fast (bench flow: recovery and removal
       of the released reset are now timed clock paths); rtl_model_failures (RST_N in every phase);
       ``make rtl-test``: rst_n_async, long_reset_after_rst_n.
   * - M2
     - A conversion lasts one clock more than the sum of its phases in the sequence table: the
       de-integration counter runs from 0 to N, so BUSY is high for the empty reset + 32 + 256 + N + 2
       clocks.
     - lesser
     - The README and the datasheet give the controller's own count; the design is unchanged.
     - Project row rtl_model_failures (bench rtl_model checks BUSY's length in every conversion).
