# Design failures

Each failure met while building the design: what failed, its cause, its fix. Newest last.

## Reference trim range short of +-12 % (trim, iref)
- **Failed:** the trim tests' grid point at -12 % reference error (tests/test_trim.py::test_grid) was
  rejected: GAIN' 66.2, outside 0..63.
- **Cause:** the first array, 176 nA + GAIN x 0.762 nA, spans 176..224 nA, which reaches 200 nA only
  for reference errors from -10.7 % to +13.6 %; the specification asks for +-12 %. The reads' own
  quantization moves GAIN' by up to about 1.5 steps on top.
- **Fix:** 218 fixed units and a unit of 62.5 nA / 77 = 0.812 nA (177..228 nA, -12.3 %..+13.0 %), set
  by cell counts in cells/iref.spice (diode D 77 cells, fixed part 218 cells); the trim clamps a GAIN'
  within one step beyond an end to that end. The model and the trim take the ratio 218 from
  model/adc_model.py.

## Offset computed before GAIN' was rounded (trim)
- **Failed:** review case C2: a part within every budget read 194 instead of 192.
- **Cause:** the offset was fitted at zero input, so GAIN's rounding error piled up at the top of the
  range.
- **Fix:** OFFSET' is computed after GAIN' is rounded and puts the predicted count right at code 128
  (trim/procedure.py); tests/test_trim.py::test_c2_offset_after_rounding.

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
- **Fix:** the array's budget is 0.3 unit; 0 of 900 miss. The 50-sample mismatch row iref_array_inl
  holds it on the schematic (worst sample 0.219 unit).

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
  Shim VPI', near DONE. Later, with 1 ns Verilog ticks, 5 of 8 conversions at tt still printed it, all
  at the edge that ends de-integration.
- **Cause:** d_cosim runs the Verilog only up to accepted analog points, but a step could cross a
  clock edge by up to the 20 ns maxstep. When the Verilog changed an output at that edge, d_cosim cut
  the step back to the edge, so ngspice restarted from the last point before it. If that retry was
  rejected (truncation error), the next point fell several ns before the time the Verilog had reached,
  and the shim reported it. An input at such a point reached the Verilog after the edge it belonged to.
- **Fix:** the deck puts an accepted analog point 0.1 ns before every edge the controller sees (a 0 V
  PWL source), and d_cosim's output delay is maxstep/10 (2 ns), longer than the first step after such
  a point, so it posts the outputs at once and never cuts a step back. The wrapper's precision is 1 ps
  again. A shim message is now a failed run (benches/adcsim.py run). Over the tt and ff_hot conversion
  benches and 8 conversions at tt the messages went from 15 to 0.

## Comparator delay twice its budget (cmp)
- **Failed:** cmp_delay: 207 ns at tt (195 to 215 ns over corners) against the architecture's 100 ns.
- **Cause:** after balance the signal current into the preamp's output A is only about 19 pA/ns. A
  (14.5 fF with Miller) must rise about 20 mV before MP7 lets Y fall, and the Miller charge of that
  fall, returned through MP7 and the clamp follower, is about as large as the signal charge.
- **Fix so far (kept):** first cut 347 ns; a clamp follower holds A near the switching level, the gain
  stage's sink is doubled and the first inverter skewed: 207 ns.
- **Attempts:** a W=4 L=1 mirror with MP7 at 300 nA gave 143 ns and a W=2 L=0.5 mirror at 400 nA
  130 ns, both with about twice the load's offset; a replica follower sensing the clamp current gave
  209 ns and moved the threshold by 2.9 mV. None was taken.
- **Fix:** a 3.1 fF MIM from Y to the mirror gate D. As Y starts to fall it pulls D down, and the extra
  mirror current lifts A faster than the Miller charge holds it back. No DC flows in it, so the static
  threshold and the offset stay. Delay 62.7 / 47.3 / 80.4 ns at tt / ss_cold / ff_hot (spread 33 ns,
  budget 40 ns); the capacitor's own corner sets most of the spread. At 4.9 fF the ss_cold delay fell
  to 3 ns, the trip coming with the static threshold, so the capacitor stays under 4 fF.
- **Still open:** at the crossings (doc/crossings.md) the delay spans 7.7 ns (ff, 1.9 V, 70 C, R/C high)
  to 102 ns (ss, 1.7 V, 0 C, R/C low), against 100 ns and 40 ns of change. Over supply and temperature
  at one process and passive corner it moves by 10 ns at most (0.04 clock), and the trim at 27 C takes
  up the rest; the conversion stays within 1 code at every crossing.

## Comparator current at ff_hot (cmp)
- **Failed:** cmp_delay at ff_hot: 1.00 uA against the 0.9 uA budget (0.53 uA at tt).
- **Cause:** at ff_hot Y waits only 0.29 V under VDDA, and the skewed first inverter's short PMOS
  conducted against its long NMOS: the supply current rose from 0.73 to 1.44 uA as Y neared the trip.
- **Fix:** a current-starved detector in its place, a PMOS common source (W=0.42 L=0.5) against one
  NBIAS unit, which never draws more than 100 nA: 0.49 / 0.50 / 0.50 uA. A first version with a
  short PMOS (L=0.15) tripped at 18.5 mV instead of 26.7 mV at ff_hot and drew 5.7 uA.
- **Also:** MP7 at L=0.35 instead of 0.5 brings its Vsg at ss_cold from 0.98 V to 0.94 V (review L2), so
  both pair devices keep 0.30 V of Vds; the nominal threshold moves from 29.15 to 29.65 mV, which the
  trim absorbs.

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

## Tester's capacitance at IPD moved the trim (review case C1)
- **Failed:** bench tester_cpd (trim read with 30 pF at IPD and a -6 mV OTA offset, then 10 pF):
  62/127/192 with the photodiode steered to SUM for the last 2 reset clocks; 65/129/194 once the
  photodiode stayed at SUM outside de-integration.
- **Cause:** two effects. (1) The OTA follower needs microseconds to settle the capacitance at IPD
  through the reset switch; 2 clocks (500 ns) removed only about a sixth of the offset charge
  (comparator trip times: +1.76 clocks for +20 pF with 2 early clocks, -0.33 with 60). (2) To ramp OUT
  at Iin/Cint the OTA needs (Iin/Cint)/wu at SUM; that charge on the capacitance at IPD never reaches
  Cint: a gain loss of 0.065 % per pF (1.3 % between 30 pF and 10 pF).
- **Fix:** the photodiode was kept on SUM outside de-integration, and the trim corrects the slope from
  the tester's capacitance to the product's (trim/procedure.py, make trim CPD_TESTER=...). tester_cpd:
  64/128/192. The photodiode now sits on SUM only in a 32-clock settling window at the end of RESET and
  in INT (next failure), which settles the offset charge the same way.

## Count cross-check too tight (benches)
- **Failed:** conversion at tt: "counted 207 clocks, but the comparator tripped 204.988 clocks into
  de-integration".
- **Cause:** the trip came 3 ns before a clock edge; the adc_bridge sees the comparator only at analog
  time points and the Verilog runs in 1 ns ticks, so the sample fell after the edge. The check allowed
  2 ns.
- **Fix:** trips within 5 ns of an edge were not judged. With the analog point 0.1 ns before each
  edge ("time reversal" above), only trips in that last 0.1 ns are left unjudged.

## Timestep too small at the edge points (benches)
- **Failed:** with an analog point before every clock edge, 2 of 8 conversions at tt stopped at one of
  them near 130 us with 'Timestep too small ... trouble with node "vg5#branch"'. Gear or trapezoidal
  integration made no difference, and neither did itl4=40.
- **Cause:** the GAIN levels and VCM came from voltage sources whose only load is gate capacitance.
  On the short first-order step after a breakpoint their branch currents did not settle within abstol.
- **Fix:** VCM is a Norton source with 1 kOhm, which has no branch current to converge, and the GAIN
  levels now come from the controller through a dac_bridge, as the phase lines do.

## Supply current rang point to point (benches)
- **Failed:** the VDDA current of the conversion transient alternated between time points, from -1.9
  to 7.3 uA during integration and from -17.8 to 23.9 uA during de-integration (power deck, tt).
- **Cause:** trapezoidal integration rings on stiff nodes.
- **Fix:** `.option method=gear`. The current now stays within 2.62 to 3.06 uA. The power figure moved
  from 5.091 to 5.086 uW, and the codes at 100 and 200 nA (GAIN 32, OFFSET 0) did not move.

## Over-range photodiode current lifted SUM above VDDA (controller, R10)
- **Failed:** at tt, GAIN 32, OFFSET 0, a 50 nA conversion read 156 (no flag) instead of 77 after 1 uA
  for 30 us in IDLE; SUM peaked at 1.66 V.
- **Cause:** the photodiode sat on SUM in IDLE, where its current flows through the closed reset switch
  into OUT, and the OTA can sink only its 800 nA class-A current.
- **Fix:** the photodiode is parked on VDUM in IDLE, in the empty part of RESET, in DEINT and in DONE,
  and moves to SUM for a settling window of 32 clocks at the end of RESET and for INT (rtl/adc_ctrl.sv).
  A PMOS clamp on SUM, gated by PBIAS (cells/clamp.spice), holds SUM within 80 mV of VDDA when 10 uA
  flows in INT. The recovery rows read 77 after the burst in IDLE, after two 10 uA conversions and after
  a burst that ends in the empty part of RESET.

## Burst ending inside the settling window (controller, clamp)
- **Failed:** recovery at tt: 10 uA ending 4 clocks into the settling window, then 50 nA: code 122 against
  77, no flag (21 and 51 codes off at ss_cold and ff_hot).
- **Cause:** in the settling window the photodiode is on SUM through the closed reset switch, so an
  over-range current drives SUM to the clamp. After the burst the OTA pulls SUM back at 1 uA, about
  10 us for 10 pF, longer than what is left of the 8 us window, and the rest lands on Cint.
- **Fix:** the clamp has a sense device, a quarter of it against one NBIAS unit, whose inverter gives OVL
  once SUM is within about 150 mV of VDDA. The controller synchronises OVL and flags the conversion
  (OVF, code 255, long reset next) when it sees it while the photodiode is on SUM. The co-simulation's
  count check no longer judges the count of an OVF conversion, which reads 255 whatever it counted.

## Reference ratio drift in two mismatch samples (iref)
- **Failed:** iref_ratio_drift, 50 samples at tt: 0.317 % and 0.312 % against 0.3 % (mean 0.205 %).
- **Cause:** the tap string's drain (VDDA less the PMOS string's Vsg) moved about 0.1 V with the supply,
  at about 1.1 % of ratio per volt, while the input string's did not; that left 0.2 % of systematic
  drift and little room for the sample's own.
- **Fix:** a low-voltage cascode over the input string and over the tap, both gated by IBIAS (nfet W=8
  L=4, weak inversion), so both strings see the same Vds. A first cut at W=4 L=2 left 2 to 3 mV between
  the two strings' tops. Worst sample now 0.166 %, mean 0.061 %.

## A trim test lost its failing instance (trim tests)
- **Failed:** test_gain_array_pattern_r4 no longer showed R4's pattern reading 2 codes off at its five
  reference errors once the comparator delay was taken out of the offset's scaling (L11).
- **Cause:** the pattern's 2-code instances fall between the case's five points; the case samples too
  sparsely.
- **Fix:** the case stayed in as a listed miss (tests/cases/known_misses.txt); the pattern's harm is shown
  over 123 instances by test_gain_array_pattern_r4_sweep. With the faster comparator (its delay in the
  model's default parameters now 62.7 ns) one of the five points reads 2 codes off again, so the case
  passes and is no longer listed.

## Row benches fed from an ideal bias (benches, R11)
- **Failed:** ota_loop, comparator_offset, cmp_threshold and cmp_delay drove PBIAS from an ideal 100 nA;
  the offset row subtracted each sample's own pedestal; cmp_delay ramped at a fixed 9.52 mV/us.
- **Cause:** the benches were written before the bias chain was settled.
- **Fix:** each deck feeds 1 uA into iref's IBIAS and takes PBIAS and NBIAS from iref and bias; the
  offset is the whole threshold less a fixed nominal (29.15 mV, tt); cmp_delay reads Iref and Cint in
  the deck and ramps at their ratio. Figures before and after (`signoff sim signoff/adc.toml BENCH
  --corner C`, the OTA of the time):

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | comparator offset sigma, 50 samples (mV) | 2.88 -> 3.19 | 2.86 -> 3.40 | 2.96 -> 3.06 |
  | comparator threshold (mV) | 29.33 -> 29.15 | 31.73 -> 32.57 | 26.66 -> 25.67 |
  | de-integration ramp (mV/us) | 9.52 -> 9.63 | 9.52 -> 8.62 | 9.52 -> 10.85 |
  | comparator delay (ns) | 206.9 -> 206.7 | 214.8 -> 217.3 | 195.3 -> 193.1 |
  | comparator current (uA) | 0.538 -> 0.527 | 0.487 -> 0.491 | 1.038 -> 1.002 |
  | OTA loop phase margin (deg) | 78.64 -> 78.55 | 82.24 -> 82.74 | 75.80 -> 75.38 |

## OTA's reset loop short of 55 deg (ota, pdsw)
- **Failed:** ota_reset_loop, the OTA as a follower through the reset switch with the photodiode's
  capacitance on it and 220 nA sunk: 52.1 deg at ff_hot with 10 pF, about 30 deg with a 50 pF tester.
- **Cause:** the capacitance at IPD sits straight on the OTA's output in RESET, and sinking 220 nA
  lowers gm6; the output pole falls to the crossover.
- **Fix:** the second stage carries 1.0 uA (ten units instead of eight, still balanced against the load)
  and Rz is 320 kOhm; and a 30 kOhm res_high_po in series with the photodiode (pdsw) isolates its
  capacitance above about 100 kHz for 50 pF. The loop now has 62.4 deg or more from 1 to 50 pF at
  every corner and crossing. The 30 kOhm settles 50 pF in 2 us, well inside the 8 us window.

## Comparator decks slow with the bias chain in place (benches)
- **Failed:** cmp_threshold and comparator_offset became about ten times slower once iref fed them.
- **Cause:** below its trip the comparator's clamp follower defeats Newton at almost every sweep point,
  and each such point then runs gmin stepping through the whole of iref.
- **Fix:** a coarse sweep from 1.08 V in 1 mV steps, then 20 uV steps only over the interval that holds
  the crossing: 50 samples in about 100 s.

## Unstable loop read as a large phase margin (ota benches)
- **Failed:** with the Miller capacitor ten times too small, ota_loop printed 186 deg and the row passed.
- **Cause:** the unwrapped phase sat a turn high, so 180 + phase came out over 180 deg.
- **Fix:** a margin over 180 deg is taken as the negative one it is (ota_loop, ota_reset_loop): the same
  case now reads -174 deg.

## A conversion on Magic's extraction took four minutes (benches, layout)
- **Failed:** `signoff sim signoff/adc.toml power --corner tt` took 236 s of one core on the extracted
  core, against 90 s asked and about 25 s on the schematic.
- **Cause:** Magic extracts every unit cell of iref as its own device: 1,058 devices where the
  schematic has about 150 instances with m and mult.
- **Fix:** layout/merge_parallel.py merges devices with the same nets, model, W and L into one instance
  with m=N mult=N (the schematic's form) and drops tied dummies, keeping every wiring capacitor; the
  adc configuration simulates that netlist. The power deck gives 5.50105 uW and the same DONE time on
  both netlists, in 26 s instead of 236 s.

## Layout rules met while drawing the core (layout)
- nsdm.1 and psdm.1: implants 0.13 um past devices 0.27 um apart left gaps under 0.38 um; one implant
  band is drawn over each whole row.
- m1.3ab: dummies tied with full m1 plates merged into metal over 3 um wide, which needs 0.28 um of
  space; each dummy is tied with two m1 columns and a bar.
- Magic LU.2: the middles of the 122 um strings and the inner array tiles were more than 15 um from a
  substrate tap; a p-tap runs under every array rail and two tap rows cross the string stack.
- LVS: six columns of the fixed part floated where the X bus started at the steering's join; the bus now
  spans from the leftmost track.

## Controller reset released without a synchroniser (adc_ctrl)
- **Failed:** the flow's timing of the routed controller showed RST_N going straight to the clear pin
  of every register; its release could only be bounded on the wire, not timed against the clock.
- **Cause:** an asynchronous reset with an asynchronous release; a release near a clock edge can let
  part of the state machine leave reset one edge early.
- **Fix:** a two-flop reset synchroniser (asserted at once, released on a clock edge). The co-simulated
  benches now release RST_N at 0.1 us so that the controller is out of reset before the first START
  (review M1).

## Asynchronous inputs unconstrained in the flow (flow)
- **Failed:** a `set_max_delay -from` on comp, ovl, start and rst_n with no input delay left the first
  synchroniser flops unconstrained.
- **Cause:** without an input delay the ports have no startpoint for OpenSTA.
- **Fix:** a 0 ns input delay on clk, then the 5 ns bound and no hold check (flow/constraint.sdc).

## Fanout check crashes in OpenROAD (flow)
- **Failed:** `sta::max_fanout_violation_count` ended the timing script with signal 11, with or without
  a fanout limit; `check_setup -unconstrained_endpoints` did the same once parasitics were extracted.
- **Cause:** the tool, not the design.
- **Fix:** each check is called on its own through `sta::check_timing_cmd`; the bench prints no fanout
  figure.

## Reference noise counted twice (noise)
- **Failed:** the integrator's .noise in DEINT showed 31 mV/rtHz at 1 Hz across Cint.
- **Cause:** the reference, steered to SUM in that deck, integrated its own noise on Cint, which the
  reference's own term already counts.
- **Fix:** the integrator's DEINT deck parks the reference on VDUM; its noise is counted once.

## The reference fault did not reach the model (fault iref_bit4_unit)
- **Failed:** the first patch drew one bit-4 unit as a dummy and dropped it from the schematic, and
  `signoff extract` refused the layout (bit 4's cascode W=8 in the schematic, 7.5 in the drawing).
- **Cause:** each unit's cascode sits under it, so a dummy unit also takes a cascode out of bit 4.
- **Fix:** the patch also sets bit 4's cascode to m=15; model_iref_table then reads 0.76 unit (tt).

## Step-1 tap spread across rows (iref layout)
- **Failed:** a first drawing moved the step-1 tap's six cells between two rows, alternating by series
  position, to interleave it with the input strings.
- **Cause:** the cells of a string do not weigh alike: at 62.5 nA the drain-end cell moves the current
  by 0.24 %/mV of threshold and the source-end cell by 0.07 %/mV (NMOS and PMOS strings alike), so
  offsets that alternate from one position to the next do not cancel and a vertical gradient was left.
- **Fix:** the tap stays the middle string, at the centroid of the inputs' cells of every series
  position, with a dummy string above and below; the PMOS pair is interdigitated ABBA with dummies at
  both ends, and VCASC leaves the pair on a 6 um run instead of 128 um across it.
- **Note:** the re-extraction numbers the devices differently, so the same seeds give the array units
  other mismatch draws. iref_array_inl's worst of 50 moved from 0.248 to 0.294 unit (limit 0.3); with
  the old device order restored every sample matched the old run to 1.2e-4 unit.
## Lone input stack below m3's minimum area (phase layout)
- **Failed:** DRC of phase in KLayout (m3.6, 1 error) and Magic (met3.6, 3 errors) at the PH_RST input.
- **Cause:** every input is an m1-to-m3 stack of 0.33 x 0.4 um on its column's gate, joined to the
  net's m3 track. PH_RST has one column only, so its track was the stack alone, 0.13 um2 of m3 against
  0.24 um2.
- **Fix:** a track with a single stack runs on to the cell's edge (layout/phase.py), which also gives
  the port room for its strap.

## Reference overlap read as 205 ns at one crossing (phase_overlap bench)
- **Failed:** phase_overlap at the crossing ff, 1.9 V, 0 C printed 205.5 ns for the reference pair's
  falling edge, against about 5 ns at the other edges.
- **Cause:** there the iref nfet reaches a tenth of its gate's on-conductance only at 1.898 V, 2 mV
  below VDDA. The kick of the reference pair's rising edge carried RD across that level at 400 ns, and
  the measure for the falling edge at 600 ns took that crossing.
- **Fix:** each edge is searched from its own input edge on, and an nfet whose level lies within
  50 mV of VDDA is left out of the timing, which can only shorten the overlap. The same crossing now
  reads 5.31 ns on the schematic and 7.03 ns on the extraction.

## Reference held at zero after a boost into VG2 (bias start-up)
- **Failed:** a first start-up boost of 500 nA into VG2 raised VG2 to its settled level within 25 us
  at tt, but the reference still sank nothing until 75 us.
- **Cause:** the cascodes' gates (VCASC, about 6 pF) are charged only by the turnaround's 62.5 nA
  through the cascode diode's drain, so with VG2 up and VCASC low every sink sat in triode.
- **Fix:** the boost goes into VCASC, from where it reaches VG2 through the cascode diode.

## Reference 140 % high after the boost (bias start-up)
- **Failed:** with 500 nA into VCASC and the sense set near 96 % of the settled unit current, the
  reference overshot to +140 % and then undershot to -34 %, settling to 0.35 % only after 150 us.
- **Cause:** the sense node H moves on a few nA, so it takes microseconds to turn the boost off, while
  VG2 rises 20 mV/us; the charge left on VCASC then pushes VG2 on.
- **Fix:** 300 nA of boost and a sense threshold near 60 %, so that the overshoot lands near the
  settled value; the controller holds a conversion for 192 clocks after RDY, which covers the rest of
  the settling (within 0.35 % before de-integration at every corner).

## Ready reported before the bias was up (bias start-up)
- **Failed:** RDY read high from 0.5 us to 17 us after a supply ramp at ff_hot, before any current
  flowed.
- **Cause:** the sense's load comes from PBIAS, which sits at VDDA until IBIAS has charged the
  reference's input strings (about 15 us); with no load, the sense's leakage pulled H low.
- **Fix:** 50 fF from VDDA to H, which lifts H with the supply and holds it until the load takes over.
## Sixteen plates of equal area read 0.9 % high (cint)
- **Failed:** the first array, 16 plates of 25.625 um (the area of one 102.5 um plate), read 21.26 pF
  at tt on its schematic against 21.07 pF for the single plate (cint_cap, --schematic).
- **Cause:** the MIM model widens every plate's w and l by its edge term (sw_cap_mim_dw, 0.15 um at
  tt and 0.245 um at the high corner), so cutting the plate into 16 adds that edge 16 times.
- **Fix:** plates of 25.51 um (cells/cint.spice, layout/cint.py), 21.07 pF at tt.

## Extracted Cint 1.73 pF above its MIM (cint)
- **Failed:** the first extraction read 23.0 pF at tt, 1.74 pF of it wiring between SUM and OUT, which
  left the ss_cold value close to any band drawn from the MIM's +-11 % alone.
- **Cause:** Magic counts m4-to-m3 overlap (84 aF/um2, 0.88 pF) under the top plate, where capm
  screens the two in silicon. The m5 shield on OUT adds 0.77 pF over the m4 sheet.
- **Fix:** none to the drawing. The top plate stays the kit's usual full m4 sheet, and the shield stays.
  The row's band takes the drawn wiring (18.5 to 25.7 pF), and the benches that need Cint read it
  from the cint cell, so the model follows the drawn value.
## Comparator delay tripled on the extraction (cmp)
- **Failed:** cmp_delay at tt on the first drawn cmp: 280 ns against 62.7 ns on the schematic, with
  the same 3.1 fF MIM.
- **Cause:** wiring on the high-impedance nodes. A and D ran on neighbouring tracks in both channels
  (2.3 fF between them, which opposes the trip feedback), and A had a second track over the PMOS row.
  A carries about 6 fF of wiring and Y about 7 fF in any arrangement, and the trip feedback no longer
  outweighed the Miller charge.
- **Fix:** A leaves the mirror's middle strip straight down on m3 and meets XMP7's gate on a short
  spur, the pair's A strips sit side by side in the middle, and A's only track neighbour is VDDA:
  181 ns at tt with the 3.1 fF MIM. The rest is the feedback's sizing below.

## Comparator delay spread over the passive corners (cmp)
- **Failed:** the delay spans 7.7 to 102.2 ns over the corners and crossings on the schematic, against
  100 ns at most and 40 ns of change.
- **Cause:** the trip feedback was a 1 x 1.2 um MIM. At that size its perimeter term dominates, and
  the kit moves it from 3.11 fF to 4.01 fF (cap high) and 2.36 fF (cap low), while the gate
  capacitances it works against stay within a few percent.
- **Attempts,** each on the extraction, delay_ns of benches/cmp_delay.sp (corners tt, ss_cold, ff_hot;
  crossings ss 1.9 V 0 C R/C high, ff 1.7 V 70 C low, ss 1.7 V 70 C high, ff 1.9 V 0 C low, ss 1.7 V
  0 C low, ff 1.9 V 70 C high), and delay_slow_ns of benches/cmp_delay_slow.sp (GAIN 0 into 23.54 pF):

  | XCF | tt | ss_cold | ff_hot | ss 1.9 0 H | ff 1.7 70 L | ss 1.7 70 H | ff 1.9 0 L | ss 1.7 0 L | ff 1.9 70 H | slow, lowest |
  |---|---|---|---|---|---|---|---|---|---|---|
  | 1. MIM w=3 l=1.2 (8.5 fF) | 62.8 | 43.4 | 84.0 | 42.1 | 82.8 | 19.4 | 98.3 | 122.3 | -28.3 | -53.2 (ff 1.9 70 H) |
  | 2. pfet W=1 L=1, accumulation | 74.7 | | 82.6 | | | | | 102.3 | 55.7 | |
  | 3. pfet W=1 L=1.15 | | | | | | | | 87.2 | 27.8 | 10.8 (ff 1.9 70 H) |
  | 4. pfet W=1 L=1.1, drawn | 56.7 | 61.3 | 62.4 | 58.8 | 64.8 | 49.5 | 66.3 | 88.6 | 29.6 | 10.8 (ff 1.9 70 H) |

  Attempts 2 and 3 put the pfet in place of the MIM in the netlist extracted with the MIM; attempt 1
  resized the MIM there. Attempt 4 is the drawn block (layout/cmp.py), run from its own extraction.
- **Fix (kept):** XCF is a pfet W=1 L=1.1 in its own well, gate on Y and diffusions, tap and well on
  D, in accumulation until the trip. The delay is 49.5 to 66.3 ns over the three corners and the four
  crossings whose resistor and capacitor corners go with the process, and 29.6 to 88.6 ns over all
  nine: at most 100 ns everywhere, and never ahead of the static threshold on the slowest ramp (10.8
  ns at least).
- **Still open:** 59 ns of change against 40. What is left comes from the two crossings that pair a
  process with the other passive corner (ss with R/C low, ff with R/C high), through Cint's slope and
  the pedestal resistors, which the feedback capacitor no longer sets. A larger XCF lowers the
  ss, R/C-low delay but widens the spread (attempt 3 against 4), and a smaller one does the reverse
  (attempt 2).
## Start-up logic's tap too close to the sense ring (bias layout)
- **Failed:** `signoff run signoff/core.toml --only drc,lvs`: KLayout psdm.1 (psdm spacing 0.38 um) at
  two places on the bias block's first drawing.
- **Cause:** the inverters' substrate tap sat 0.6 um above the sense ring, so its psdm came within
  0.34 um of the ring's psdm.
- **Fix:** the inverters and the boost switch moved 0.3 um up in layout/bias.py. The tap is joined to
  the ring on m1 as before.

## Via stacks with too little m3 (bias layout)
- **Failed:** the same run: KLayout m3.6 (3 places) and Magic met3.6 (9 edges), m3 area under
  0.24 um2.
- **Cause:** the three m1-to-m4 stacks (NBIAS at its capacitor, VDDA at the two capacitors' top plates)
  were 0.4 x 0.4 um, which leaves an m3 island of 0.16 um2 where no m3 wire continues.
- **Fix:** m1-to-m4 stacks are 0.5 x 0.5 um (0.25 um2). DRC in KLayout and Magic is then clean.
## Clamp row too slow on the core's extraction (clamp)
- **Failed:** benches/clamp_leak.sp in signoff/core.toml ran for over 18 minutes at tt and had done
  310 of the 461 points of its 10 uA sweep when it was stopped.
- **Cause:** the deck takes PBIAS from the drawn iref, which signoff/core.toml simulates from Magic's
  own extraction (1081 devices). ngspice fell back to gmin stepping at every DC point, about 3.5 s each.
  The merged extraction that signoff/adc.toml uses runs the same deck in 22 s.
- **Fix:** the core row runs benches/clamp_alone.sp, the clamp and the bias cell alone with the
  reference's 100 nA copy as an ideal sink (under 1 s a corner). It reads 1.5028 pA, as clamp_leak.sp
  does, and 72.8 against 73.2 mV for the clamp level at tt.

## Injected charge moved with the time step (pdsw charge bench)
- **Failed:** the first charge deck read SUM's charge off an ideal integrator (a 1e6 gain on 21 pF,
  OUT near 1.1 V). Between a 1 ns and a 0.1 ns step at tt, q_int_start_fc went from 0.187 to 0.126
  and the PS-closing edge from -0.077 to -0.169 fC. A bleed from SUM to VCM instead put OUT at about
  400 V, and every charge came out in whole femtocoulombs.
- **Cause:** OUT sat near 1.1 V, where the solver's relative tolerance is 1.1 mV (23 fC on 21 pF), and
  still 0.23 fC at reltol 1e-5. The default chgtol of 10 fC is also far above the charges measured.
  With the bleed, SUM's 0.4 pA of leakage through 1 GOhm, times the gain, set OUT's level.
- **Fix:** SUM is held by a 1.1 V source whose current is integrated on 1 pF near 0 V (1 mV a
  femtocoulomb), with chgtol at 1e-17 and a 0.2 ns step (benches/pdsw_charge.sp). The split edges then
  agree within 0.006 fC between 1 ns and 0.2 ns steps, and the phase-driven total (0.322 fC) within
  0.003 fC between 0.2 ns and 0.1 ns.

## First drawing too tall for its picture (pdsw layout)
- **Failed:** with the resistor upright beside the gates, the cell's picture at 600 px wide was 4041 px
  tall and 61 kB.
- **Cause:** the resistor and its heads, 34 um long, are about five times the height of the gate block.
- **Fix:** the resistor is turned to lie along the channel, PDI end first (layout/pdsw.py). The cell
  is 38.17 x 7.05 um and its picture 600 x 111 px, 3.9 kB.

## SUM displaced flagged clean conversions (controller)
- **Failed:** review R17: a supply step inside 1.7 to 1.9 V during INT lifted SUM above SHI's
  threshold and the controller flagged a clean conversion (OVF, code 255).
- **Cause:** SHI was counted at any clock from the settling window to DONE, while in INT SUM rides the
  ramp error and follows the supply with the charge conserved.
- **Fix:** SHI counts only through the settling window and on the last edge of INT and the edge that
  starts DEINT (rtl/adc_ctrl.sv, OVER-RANGE). Steps of 100 mV in INT and in DEINT leave the code as it
  was and unflagged (bench supply, every corner).

## SUM displaced judged only at the end of the settling window (controller)
- **Failed:** with SHI judged only on the last two edges of the settling window, a 1.2 uA burst ending
  3 us before INT read 69 against the clean 78, unflagged (bench overrange, tt), and a 100 mV supply
  step in the window read 2 to 3 codes off, unflagged (bench supply, 200 nA at tt and ff_hot, 50 nA
  at ff_hot).
- **Cause:** SUM rises about 160 mV during the burst and undershoots VCM by 90 mV as the OTA recovers,
  so at the window's end it is below VCM, where SHI cannot see it. A supply step moves SUM by 38 to
  43 mV, and the OTA, a follower through the reset switch, settles it with a time constant of about
  1.5 us, so 7 mV is left on the photodiode's capacitance when the reset switch opens 3 us later.
- **Fix:** SHI counts through the whole settling window, where it sees both while SUM is high. A supply
  step in the window is flagged, because its code would be wrong. The row that asks such a step to be
  unflagged and right stays open (signoff/pending): it needs the reset loop to settle SUM about three
  times faster, or the OTA to move SUM far less with its supply.

## RST_N did not restart the ready hold (controller)
- **Failed:** review R18: a START just after RST_N left its empty reset at once, so a host could not
  requalify the part (RTL case hold_after_rst_n: 101 clocks from RST_N to INT against 292).
- **Cause:** the hold count and RDY's synchroniser came out of reset as if RDY had held all along.
- **Fix:** both come out of reset low, so RST_N restarts the hold as a fall of RDY does.

## Clamp in the last clock of INT lost when DEINT lasts one clock (controller)
- **Failed:** RTL case clamp_in_last_clock_of_int_one_clock_deint_flagged on the previous controller:
  code 0, OVF 0, UNF 1 with OVL high only in the last clock of INT and the comparator already tripped.
- **Cause:** the synchronisers report that clock one clock into DEINT, and a one-clock DEINT was then
  already in DONE, where OVL was not watched; DONE also latched the result from the register alone.
- **Fix:** OVL counts in DONE as well, and DONE reads this clock's evidence together with the register.
  The same fix reaches an OVL in the last clocks of a longer DEINT (rtl_model case ovl_in_deint_81).

## Ready lost as the comparator trips left unflagged (controller)
- **Failed:** RTL case ready_lost_at_trip_flagged on the previous controller: code 41, OVF 0 with RDY
  falling as the comparator tripped.
- **Cause:** the ready flag took the hold count, which drops a clock after the synchronised RDY, and
  was not watched in DONE, so a fall in the last three clocks of DEINT reached no conversion.
- **Fix:** the reference counts as ready only while the synchronised RDY is high as well, and a lost
  reference counts in DONE.

## Span check assumed half a count between two reads (trim)
- **Failed:** the span check took the difference of two reads to be off by half a count. Each read
  can lie half a count from its mean in either direction, so the difference can be off by a whole
  count, and at the narrowest span it accepted (114 nA) the reads could leave 1.0 code at 0 and
  200 nA against the half code it claimed. Half a code with a whole count needs a span of Iref(63),
  228 nA, which is wider than the 220 nA input range, so no pair would be accepted.
- **Cause:** the bound took the rms-like half count of one read for the worst case of two.
- **Fix:** the bound carries one count, and the reads' share comes from the 1 LSB the trim must land
  within. A code is within 1 of a whole-number ideal while the trimmed line is within 1.5 codes, and
  OFFSET' rounding (0.5) and half a GAIN step (20/77 code at the ends) leave 57/77 = 0.74 code for the
  reads. The narrowest accepted span is 154.06 nA (trim/procedure.py). 20n,180n is accepted and
  23n,177n is refused. At 22.971 and 177.029 nA the sweep of 276 parts lands within 1 code at 0, 50,
  100, 150 and 200 nA (tests/test_trim.py::test_narrowest_span_sweep).

## Array error at its budget two codes high at 200 nA (trim)
- **Failed:** with 0 and 200 nA judged, tests/test_trim.py::test_gain_array_within_budget has one
  instance of 900 beyond 1 code (reference +11 %, pedestal 5 clocks, the eighth array draw). It counts
  258 at 200 nA, and the trimmed line sits 1.55 codes high there.
- **Cause:** at 20n,180n the reads move GAIN' from 3.63, which reads at their mean would give, to
  2.90, so GAIN 3 is set where 4 was due. The trim takes the array as nominal, and the 0.3 unit of
  array error moves the count in proportion, so it adds most at 200 nA. The span check's 0.74 code
  leaves no room at the ends for the array's error.
- **Still open:** the case is a listed miss (tests/cases/known_misses.txt). Possible fixes are a tighter
  array budget, an allowance for the array in the span check (which 20n,180n cannot meet), or reads with
  finer resolution in the 10-bit mode.

## Comparator thresholds of the mismatch samples too slow by DC sweep (range_ends bench)
- **Failed:** range_ends read the comparator threshold of each of its 50 mismatch samples by a DC
  sweep of OUT on the whole analog top: 24 s a sample, 20 minutes of one core at tt, the longest job of
  the sign-off run.
- **Cause:** near the trip every DC point needed gmin stepping, because the trip feedback makes the
  comparator bistable there.
- **Fix:** OUT rises at 1 mV/us through the threshold in a transient, the rising trip that
  de-integration meets, with under 0.1 mV from the comparator's delay: 4.5 s a sample. The
  comparator_offset deck had the same sweep (50 samples, 25 to 60 s each) and reads its trip the same
  way now, 6 s a sample: at tt without mismatch 29.58 mV against the sweep's 29.65 mV, and 0.7 to 1.0 mV
  below the sweep's value on seeds 1 to 3, so the spread over samples is the same.

## PMOS on VCM trips near 2 V (sup)
- **Failed:** the first brown-out detector, a PMOS unit with its source on VDDA and its gate on VCM
  against an NBIAS sink, passed 0.3 nA at VDDA = 1.8 V and 2 nA at 1.9 V (tt), so it would trip near
  VCM + Vsg, about 2 V, above the supply range.
- **Cause:** a long PMOS here needs a large Vsg even at a few nA (1.04 V for a W=1 L=4 unit at
  100 nA, the bias block's PBIAS).
- **Fix:** MB's gate is on F, an NMOS follower's output one Vgs under VCM (cells/sup.spice). The trip
  is VCM - Vgs(MF) + Vsg(MB), and the two thresholds move together over the corners.

## Follower detector tripped at 1.38 V (sup)
- **Failed:** with one follower unit on 4 sink units (25 nA), one PMOS unit as the detector and
  8 sink units under it, B fell at 1.38 V and rose at 1.42 V (tt), close to the 1.35 V floor and far
  from the 1.6 V aimed at.
- **Cause:** F sat at 0.48 V, and one PMOS unit at 12 nA needs only about 0.9 V of Vsg.
- **Fix:** four PMOS units in series on 25 nA, two follower units on a 12 nA sink: 1.557 V falling and
  1.603 V rising at tt, 1.526 to 1.618 V over the corners.

## Sense threshold at 86 % left too little room for mismatch (sup)
- **Failed:** the first reference sense (16 unit cells against 9 PBIAS units in series) tripped at
  86 % of the settled reference, and 20 mismatch samples at tt spread from 75 % to 92 % (sigma
  4.4 %), which puts the threshold at the settled value near 3 sigma.
- **Cause:** the load copies bias's PBIAS diode, a single W=1 L=4 unit with 4 mV of Vsg mismatch;
  4 mV moves the threshold by 4.7 %.
- **Fix:** a load of 10 units: 79.5 % at tt, and 71 to 85 % over 20 samples at each corner on the
  extraction. A larger diode would move every PMOS tail of the design, so it stays as it is.

## Brown-out level read on a .dc sweep (sup_levels bench)
- **Failed:** a .dc of VDDA gave 1.598 V falling and 1.585 V rising (tt), a negative hysteresis,
  where a run of the same deck by hand gave 1.563 V falling.
- **Cause:** signoff runs ngspice with ngbehavior=hsa, under which the sweep needed gmin stepping at
  most of its points (several hundred times), and gmin stepping can settle the detector on either
  side of its hysteresis.
- **Fix:** the level is read on a transient, VDDA down to 1.3 V and back at 0.5 mV/us (12 s a
  corner). At 2 mV/us each level lay about 5 mV further out. Scratch runs take signoff's start-up
  file too.

## Reference-sense sweep took 7 minutes (sup_sense bench)
- **Failed:** the .dc of the current drawn from VG2, in 0.02 nA steps, ran for 7 minutes at tt.
- **Cause:** every point near the threshold needs many Newton iterations, because the sense node is
  a high-gain node on a few nanoamperes.
- **Fix:** 0.25 nA steps over 0 to 25 nA: 15 s, and 79.47 % against 79.51 %.

## RDY low at the operating point on its own row (sup_alone bench, ss_cold)
- **Failed:** the core row's deck, with VG2 held at 0.4 V as in bias_op, read RDY low at ss_cold.
- **Cause:** the reference's VG2 settles at 0.414 V at ss_cold; at 0.4 V the 16 sense cells sank
  less than the 10 nA load, so S was high.
- **Fix:** VG2 at 0.45 V, above its settled level at every corner.

## Sense drain column left open (sup layout)
- **Failed:** `signoff run --only drc,lvs` on the first drawing: 31 nfets in the layout against 30,
  with one net of eight sense cells' drains unmatched.
- **Cause:** the m2 bar that joins the sense's two drain columns stopped at the S riser, which lay
  left of the second column.
- **Fix:** the bar spans both columns and the riser (layout/sup.py).

## m3 tracks 0.2 um apart (sup layout)
- **Failed:** the same run: KLayout m3.2 (5 places) and Magic met3.2 (35 edges).
- **Cause:** the channel's m3 tracks were 600 nm apart, and their 400 nm via landings left 200 nm
  between neighbours.
- **Fix:** a 700 nm track pitch. DRC in KLayout and Magic is then clean.
