# Review table

Every finding of the plan's design review (`../shared/design-review.md`: R1-R9, L1-L5) and of the
second review (issue 4: cases 1 and 2, entered in doc/design_review.rst), with the test or run that
shows it fixed, or why it stands open. "Run" names the command that made the figure; transistor runs
are on the schematic (the core is not drawn yet) with the SystemVerilog controller co-simulated.

| Finding | Fix in the design | Test or run | Result | Status |
|---|---|---|---|---|
| R1 trim reads clip at 255 | reads at GAIN 63, OFFSET +8 (trim/procedure.py) | `make pytest`: test_grid (7 reference errors -12..+12 % x pedestals 4/13/23 clocks x both orders), test_reads_never_clip; `make trim CODE_IN=20n,180n` on transistors | 42 of 42 grid cases within 1 code; reads 18..246 over +-12 % and pedestals 4..23 | fixed at tt; on transistors at tt by `make trim` |
| R2 half LSB counted twice | OFFSET' = round(...) with no added half; the counting half is kept once (not scaled with the pedestal) | `make pytest`: test_dense_sweep_mean_error; `make typ` | 5,265 codes within 1, mean -0.026 LSB; codes 64/128/192 exactly at tt (bench conversion) | fixed |
| R3 loop bench removed the load | ota_loop broken at the OTA's inverting gate, 21 pF MIM, 10 pF at SUM, reset open, DC through a 1e12 H path across Cint | `signoff sim signoff/adc.toml ota_loop --corner C`; `signoff sim signoff/adc.toml ota_step --corner tt` | PM 78.6 / 82.2 / 75.8 deg (tt / ss_cold / ff_hot; CI run, comparator in place), A0 87.8 / 86.9 / 88.3 dB. ota_step: a 1 mV VCM step gives 0 % overshoot (PM >= 76 deg), agreeing; the 10 nA step at SUM gives 12.5 % because the step also passes through Cint into the output impedance (docs/failures.md) | loop bench fixed on the schematic. The 10 nA step asked for does not agree with the loop's margin by the second-order rule (cause in docs/failures.md); the VCM step, whose response is the loop's, stands in. ota_step is not in `make test` (run by hand at tt). On the extracted core when drawn (pending) |
| R4 gain array integral error unbudgeted | array budget 0.3 unit of integral error against codes 0 and 63 (tighter than the plan's 0.5, second review case 2); unit cells of 16 um2, each a separate instance | `make pytest`: test_gain_array_pattern_r4, test_gain_array_within_budget; `signoff sim signoff/adc.toml iref_gain --corner tt` | R4's pattern (1.52 units) gives 2 codes: beyond the budget; 900 instances at 0.3 unit all within 1 code; iref_gain inl_units 0.0025 (no mismatch); a 10-sample mismatch run gave 0.063..0.235 units | open: the 50-sample iref mismatch bench is not built (signoff/pending) |
| R5 corner drift unbudgeted | pedestal = bias current x res_high_po inside cmp (no ratioed pair); reference ratio by unit counts | cmp_threshold `--at temp=0,27,70`, `--at vdd=1.7,1.8,1.9` (tt); iref_gain at ss/ff 27 C against ss_cold/ff_hot | pedestal within +0.82 mV of its 27 C, 1.8 V value (limit +-1 mV); reference ratio drift -0.22 % / +0.20 % (limit 0.3 %) on the nominal sample | partly: the iref per-sample drift bench is pending; `make corners` gives the codes |
| R6 8 reset clocks after a fault | 64 reset clocks after OVF, time-out, RST_N and power-up (rtl/adc_ctrl.sv); reset switch 5.9 kOhm at ss_cold | `signoff sim signoff/adc.toml recovery --corner tt`; `signoff sim signoff/adc.toml switch_ron --corner ss_cold`; RTL bench cases long_reset_after_ovf / _timeout / _rst_n | 100 nA after a 300 nA time-out back to back: 140; after RST_N at clock 200 of 220 nA: 140; after a long idle: 140 (`make review` in the CI run). rst_sw 5.92 kOhm at ss_cold (limit 10) | fixed at tt; recovery at ss_cold is pending |
| R7 comparator referred to VCM trips early | the comparator compares OUT with SUM (cells/adc_top.spice) | `signoff sim signoff/adc.toml range_ends --corner tt` | 0 nA: 14 de-integration clocks; 0.5 nA: 14; no UNF; 220 nA: OVF (`make review` in the CI run) | fixed at tt with the nominal pedestal; the low-pedestal mismatch sample run is pending |
| R8 range ends without flags | UNF within the first 3 DEINT clocks, OVF only when N - OFFSET > 256 or at time-out; trim rejects an intercept under 4 clocks | RTL bench (unf_at_start, unf_within_3, full_scale_no_ovf, ovf_over_range, timeout_ovf); range_ends; test_reject_small_intercept | all pass; 220 nA gives OVF on transistors | fixed |
| R9 10-bit run-up | not built (later work) | - | - | open: 10-bit mode not built (signoff/pending) |
| L1 latency scaled with GAIN | latency subtracted before the intercept is scaled | `make pytest`: test_latency_subtracted_before_scaling | within 1 code | fixed |
| L2 pair headroom at ss_cold | OTA load W=20 L=1, comparator load W=16 L=1 (weak inversion) | ota_op, cmp (helper runs) at ss_cold | OTA load Vsg 0.908 V, pair Vds - Vdsat 0.27 V; comparator load Vsg 0.92 V | fixed |
| L3 INL against the ideal line | INL to be taken against the end-point line of the transition levels | - | - | open: the model's INL bench is not built (signoff/pending) |
| L4 reference area | two-step mirror: 1 uA into 16 strings, one 62.5 nA tap turned around into 77 + 218 + 63 unit cells | cells/iref.spice area count | 9,622 um2 of gate against about 10,500 um2 of Cint | fixed |
| L5 GAIN rounding term | budget line 0.37 LSB (0.41 LSB with the 0.812 nA unit) | test_corner_budget_sweep | within 3 codes with every drift term at its bound | fixed |
| Case 1 (second review) offset trim depends on the tester's capacitance at IPD | the photodiode stays at SUM in every phase but de-integration (rtl/adc_ctrl.sv), so its capacitance sits at SUM's level before integration; the trim corrects its slope from the tester's capacitance to the product's, for the OTA-bandwidth gain term found on the way (trim/procedure.py); the tester's capacitance is allowed 0..50 pF, an input of `make trim` | RTL bench photodiode_at_sum_in_reset, photodiode_off_sum_in_deint; `make pytest`: test_second_review_case1_tester_capacitance; project row review_case1_tester_cpd: `signoff sim signoff/adc.toml tester_cpd --corner tt` | transistors, 30 pF tester and -6 mV offset, then 10 pF: 64/128/192 (before: 62/127/192 with 2 early clocks, 65/129/194 without the slope correction); model: within 1 code over 27 instances with the OTA's bandwidth +-15 % | fixed at tt |
| Case 2 (second review) 2-code error with every term in budget | OFFSET' computed after GAIN' is rounded, at code 128; array budget 0.3 unit | `make pytest`: test_second_review_case2, test_gain_array_within_budget; project row review_case2_trim (bench review_case2, equation model) | the case's part reads 64/128/192 exactly | fixed |
| Comparator delay budget (architecture) | - | `signoff sim signoff/adc.toml cmp_delay --corner C` | 207 / 215 / 195 ns (tt / ss_cold / ff_hot) against 100 ns; spread 20 ns within 40 ns | open (docs/failures.md) |
| Comparator current budget (architecture) | - | cmp_delay idd_ua | 0.54 uA tt, 1.04 uA ff_hot against 0.9 uA | open at ff_hot |
