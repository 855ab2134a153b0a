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

Fix: the controller keeps the photodiode at SUM in every phase but de-integration, so its capacitance
sits at SUM's level long before integration starts and carries no offset charge (``rtl/adc_ctrl.sv``).
Steering it to SUM only for the last two reset clocks, as first tried, was not enough: the OTA follower
needs microseconds to settle that capacitance through the reset switch. On the transistors a second
effect showed: to ramp OUT the OTA needs a small error at SUM, whose charge on the capacitance at IPD
never reaches Cint, a gain loss of 0.065 % per pF. The trim procedure therefore takes the tester's
capacitance at IPD as an input (0 to 50 pF, default the photodiode's 10 pF) and corrects the slope to
the product's (``trim/procedure.py``). Shown by the project row ``review_case1_tester_cpd`` (bench
``tester_cpd``: trim with 30 pF and a -6 mV offset, then 10 pF, on transistors at tt) and by
``tests/test_trim.py::test_second_review_case1_tester_capacitance``.

Case 2: a 2-code error at typical with every term in budget
------------------------------------------------------------

With the reference 2.2 % low, a 22.5 mV threshold and a gain-array error of -0.49 unit at code 37, the
plan's trim fitted the offset at zero input before rounding GAIN, so the rounding error piled up at the
top of the range: 194 instead of 192. It held for the plan.

Fix: OFFSET' is computed after GAIN' is rounded and makes the predicted count exact at code 128, so the
rounding error is split over the range; the gain array's integral-error budget is 0.3 unit instead of
0.5 (at 0.5, 8 of 900 model instances still read 2 codes off). Shown by
``tests/test_trim.py::test_second_review_case2`` and ``test_gain_array_within_budget``.
