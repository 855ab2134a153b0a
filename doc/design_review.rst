Design review: cases of the second review
=========================================

The second review of the plan (issue 4) read the plan and the specification; it simulated nothing.
Each case that held for the plan is entered here in brief. The project's full review table, with the
test or run for every finding, is ``docs/review.md``.

Case 1: the offset trim depends on the capacitance at IPD
---------------------------------------------------------

During reset the photodiode node sits at VDUM while SUM sits at VCM plus the OTA's offset. When
integration starts, the capacitance at IPD jumps to SUM's level and its charge, offset times
capacitance, lands on Cint. A tester with 30 pF trims that charge away; the product's 10 pF photodiode
then brings only a third of it, and every code moves by about 2.4 LSB (limit 1.5). It held for the plan.

Fix: the controller steers the photodiode to SUM for the last two reset clocks, while the reset switch
is still closed, so the capacitance settles at SUM's level before integration and carries no offset
charge (``rtl/adc_ctrl.sv``, ``PD_EARLY``). The photodiode current then flows through the reset switch
for those clocks; the charge it leaves is the current times the switch's resistance times Cint, a gain
term (at most 0.5 LSB at full scale at ss_cold) that the trim removes. The trim procedure states the
tester's allowed capacitance at IPD: up to 50 pF, settled within the two clocks
(``trim/procedure.py``). Shown by ``tests/test_trim.py::test_second_review_case1_tester_capacitance``
and the RTL bench's ``photodiode_early`` case.

Case 2: a 2-code error at typical with every term in budget
------------------------------------------------------------

With the reference 2.2 % low, a 22.5 mV threshold and a gain-array error of -0.49 unit at code 37, the
plan's trim fitted the offset at zero input before rounding GAIN, so the rounding error piled up at the
top of the range: 194 instead of 192. It held for the plan.

Fix: OFFSET' is computed after GAIN' is rounded and makes the predicted count exact at code 128, so the
rounding error is split over the range; the gain array's integral-error budget is 0.3 unit instead of
0.5 (at 0.5, 8 of 900 model instances still read 2 codes off). Shown by
``tests/test_trim.py::test_second_review_case2`` and ``test_gain_array_within_budget``.
