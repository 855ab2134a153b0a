# Design failures

Each failure met while building the design: what failed, its cause, its fix. Newest last.

## Reference trim range short of +-12 % (trim, iref)
- **Failed:** the trim tests' grid point at -12 % reference error (tests/test_trim.py::test_grid) was
  rejected: GAIN' 66.2, outside 0..63.
- **Cause:** the plan's array, 176 nA + GAIN x 0.762 nA, spans 176..224 nA, which reaches 200 nA only
  for reference errors from -10.7 % to +13.6 %; the specification asks for +-12 %. The reads' own
  quantization moves GAIN' by up to about 1.5 steps on top.
- **Fix:** 218 fixed units and a unit of 62.5 nA / 77 = 0.812 nA (177..228 nA, -12.3 %..+13.0 %), set
  by cell counts in cells/iref.spice (diode D 77 cells, fixed part 218 cells); the trim clamps a GAIN'
  within one step beyond an end to that end. The model and the trim take the ratio 218 from
  model/adc_model.py.

## Offset computed before GAIN' was rounded (trim)
- **Failed:** second review case 2: a part within every budget read 194 instead of 192.
- **Cause:** the offset was fitted at zero input, so GAIN's rounding error piled up at the top of the
  range.
- **Fix:** OFFSET' is computed after GAIN' is rounded and puts the predicted count right at code 128
  (trim/procedure.py); tests/test_trim.py::test_second_review_case2.

## Half of the count scaled with the pedestal (trim)
- **Failed:** tests/test_trim.py::test_dense_sweep_mean_error: mean error -0.107 LSB against +-0.1.
- **Cause:** the intercept P carries the counting's half clock (a count is ceil(x)); scaling all of P by
  Iref(63)/Iref(GAIN') scaled that half too.
- **Fix:** the half is taken out of P before the scaling and put back after; mean error -0.026 LSB.

## GAIN array budget of 0.5 unit too loose (trim budget)
- **Failed:** tests/test_trim.py::test_gain_array_within_budget with arrays scaled to 0.5 unit of
  integral error: 8 of 900 instances read 2 codes off.
- **Cause:** 0.5 unit is 0.25 % of Iref at mid-code; with GAIN's rounding and the reads' quantization it
  leaves too little of the one code.
- **Fix:** the array's budget is 0.3 unit (as the second review suggests); 0 of 900 miss. The iref
  design's estimate is 0.28 unit at 3 sigma (cells/iref.spice); its 50-sample bench is pending (R4).

## Reset switch at 45 kOhm (rst_sw)
- **Failed:** bench switch_ron at ss_cold: 45 kOhm against the 10 kOhm of review R6.
- **Cause:** L = 0.5 um; at 1.1 V the PMOS has Vsg 1.1 V, close to its threshold, and the NMOS has
  0.6 V of gate drive less body effect.
- **Fix:** L = 0.15 um, NMOS W=1, PMOS W=4: 5.9 kOhm at ss_cold, 3.4 kOhm at tt.

## Floating integrator at the operating point (benches)
- **Failed:** the first transistor conversion started with OUT at 1.72 V and took microseconds to
  settle.
- **Cause:** before the Verilog runs, d_cosim's outputs are 0, so PH_RST was low at the operating point:
  the reset switch was open and SUM had no DC path.
- **Fix:** the co-simulation wrapper gives PH_RST inverted and the bench inverts it back with an XSPICE
  inverter (rtl/adc_cosim.sv, benches/adcsim.py): at the operating point the reset switch is closed.

## Transistor conversion at 90 s (benches)
- **Failed:** one conversion took 85 to 100 s of one core against the 60 s budget.
- **Cause:** the 4 MHz clock was an analog pulse turned digital by an adc_bridge: each of about 1,300
  edges forced a few analog time steps.
- **Fix:** the clock is an XSPICE d_osc (digital only; it reaches only the controller). A conversion
  now takes 27 to 45 s at tt (bench conversion).

## "time reversal" from the Icarus shim (benches)
- **Failed:** the power deck was voided by signoff: the log held 'Error: time reversal ... in Icarus
  Shim VPI', near DONE.
- **Cause:** d_cosim cannot step back; when ngspice rejects a time point at which the Verilog has
  already run, the Verilog keeps its later time. With a 1 ps Verilog precision every sub-nanosecond
  step-back was reported.
- **Fix:** the controller and its wrapper use a 1 ns precision (the controller has no delays); a single
  conversion's run stops as soon as DONE is high (`stop when`), so the settling after the result is not
  simulated; every conversion's count is checked against the analog comparator's trip time
  (benches/adcsim.py check_count), so a run that went out of step fails instead of giving a code.

## Comparator delay twice its budget (cmp) - open
- **Failed:** cmp_delay: 207 ns at tt (195 to 215 ns over corners) against the architecture's 100 ns.
- **Cause:** the preamp's output node (about 10 fF) gets only gm x ramp x t at the trip; it must move
  about 13 mV before the gain stage switches.
- **Fix so far:** first cut 347 ns; a clamp follower holds the preamp output near the switching level,
  the gain stage's sink is doubled and the first inverter skewed: 207 ns. The delay is inside OFFSET and
  its spread over corners (20 ns) is inside the 40 ns budget, so the codes are not hurt; the budget stays
  open in docs/review.md.

## Comparator current at ff_hot (cmp) - open
- **Failed:** cmp_delay at ff_hot: 1.04 uA against the 0.9 uA budget (0.54 uA at tt).
- **Cause:** not confirmed; likely the skewed first inverter conducting at the waiting level.
- **Fix:** open. The power row is judged at tt only (5.1 uW in all).

## OTA phase margin at the end of integration (ota)
- **Failed:** with Rz = 150 kOhm the loop had 62.9 deg at ff_hot with the OTA sinking 220 nA at
  OUT = 0.3 V.
- **Cause:** the second stage drops to 580 nA there and loses about 30 % of its transconductance.
- **Fix:** Rz = 240 kOhm: 67 deg at worst (bench ota_loop, pm_lo_deg).

## 10 nA step at SUM disagrees with the loop's phase margin (ota bench, review R3)
- **Failed:** the step's 12.5 % overshoot implies 55.7 deg; ota_loop measures 78.6 deg.
- **Cause:** a current injected at SUM also runs through Cint straight into the OTA's output impedance,
  so the response is not the closed loop alone.
- **Fix:** ota_step also steps VCM by 1 mV, whose response at SUM is the closed loop of ota_loop: no
  overshoot, which means at least 76 deg, in agreement with 78.6 deg.

## Reference mirror built of wide and unit devices (iref)
- **Failed:** the first netlist drew the fixed part and the diode as wide multi-finger devices.
- **Cause:** the kit scales each corner's Vth shift by the instance's total width: wide devices and a
  unit would differ by about 1.8 mV (4.5 %) at ss and ff.
- **Fix:** every matched group is built of equal cells with m= (current) and mult= (mismatch).

## Reference unit 0.4 % small (iref)
- **Failed:** fixed_per_unit read 231.97 against 231.
- **Cause:** a shared cascode moved its Vgs by 8 mV between GAIN 0 and 63.
- **Fix:** a cascode per bit and for the fixed part, from cells matched to the cascode-bias diode.

## Tester's capacitance at IPD moved the trim (second review case 1)
- **Failed:** bench tester_cpd (trim read with 30 pF at IPD and a -6 mV OTA offset, then 10 pF):
  62/127/192 with the photodiode steered to SUM for the last 2 reset clocks; 65/129/194 once the
  photodiode stayed at SUM outside de-integration.
- **Cause:** two effects. (1) The OTA follower needs microseconds to settle the capacitance at IPD
  through the reset switch; 2 clocks (500 ns) removed only about a sixth of the offset charge
  (comparator trip times: +1.76 clocks for +20 pF with 2 early clocks, -0.33 with 60). (2) To ramp OUT
  at Iin/Cint the OTA needs (Iin/Cint)/wu at SUM; that charge on the capacitance at IPD never reaches
  Cint: a gain loss of 0.065 % per pF (1.3 % between 30 pF and 10 pF).
- **Fix:** the photodiode leaves SUM only during de-integration (rtl/adc_ctrl.sv), so it sits at SUM's
  level long before integration; the trim corrects the slope from the tester's capacitance to the
  product's (trim/procedure.py, make trim CPD_TESTER=...). tester_cpd: 64/128/192.

## Count cross-check too tight (benches)
- **Failed:** conversion at tt: "counted 207 clocks, but the comparator tripped 204.988 clocks into
  de-integration".
- **Cause:** the trip came 3 ns before a clock edge; the adc_bridge sees the comparator only at analog
  time points and the Verilog runs in 1 ns ticks, so the sample fell after the edge. The check allowed
  2 ns.
- **Fix:** trips within 5 ns of an edge are not judged (either count is right there).
