# unattended-rssi-adc

An 8-bit current-input dual-slope ADC, a hard macro on SKY130, that digitizes the monitor-photodiode
current of an optical transceiver for its diagnostic monitoring: 0 to 200 nA, one conversion in about
142 us from a 4 MHz clock, about 6.5 uW of analog power, with a production trim (a 6-bit reference
gain and a signed offset) and the procedure that computes the trim codes. Circuits are hand-written
SPICE on sky130 nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po; every leaf block and Cint is drawn
by a klayout.db script of its own; the conversion control is
SystemVerilog, taken through the stock OpenROAD flow on sky130hd; the trim, the real-value model of one
conversion and the measurements are Python (numpy, scipy, matplotlib). The datasheet
(doc/datasheet.md) is generated from the sign-off run.

The reference current is never gated: it is steered between the integrator node SUM and a dummy node
VDUM held at the virtual-ground level (charge-pump-style steering). The photodiode is steered the
same way. It sits on SUM only where the OTA bounds SUM, in a settling window at the end of RESET and
in INT, and on VDUM otherwise, so that an over-range current outside a conversion never reaches SUM.
An over-range current inside a conversion (SUM clamped, or SUM lifted above VCM where charge is gained
or lost) flags it. After power-up a start-up boost brings the reference up, and a supervisor keeps the
ready signal RDY low while VDDA is under its brown-out level or the reference is away from its settled
value; the controller holds every conversion until RDY has held for 48 us, and flags one that RDY
leaves, so the part can be left unattended.

## Block diagram

```
              VDDA  VCM(1.1 V)  VDUM(1.1 V)  IBIAS(1 uA in)         CLK RST_N START GAIN[5:0] OFFSET[6:0]
                       |            |            |                     |
  IPD --+--[pdsw: 30k, to SUM    ]  |       [iref: 1 uA in, two-step   |     +-------------------------+
  (PD,  |   [or to VDUM          ]--SUM--(-)\   mirror, 177 nA + GAIN x ]  |     | adc_ctrl (SystemVerilog)|
  Cpd)  |                     |  |  [ota]--OUT  0.812 nA, cascoded sink ]--+-----| RESET->INT->DEINT->DONE |
        |        [clamp]------+  |  (+)/   |     steered to SUM or VDUM  |     | counter, 2-flop syncs,  |
        |                     +--||--------+                           |     | GAIN/OFFSET latched,    |
        |                     | Cint 21 pF |   [cmp: preamp + gain, I*R]--COMP-->| OVF/UNF, long reset,    |
        |                     +-[rst_sw]---+     pedestal, OUT vs SUM]  |     | overload flags (OVL,    |
        |                                      [shi: cmp, SUM vs VCM]--SHI--->| SHI), ready hold (RDY)  |
        |                                      [bias: PBIAS, NBIAS,     |     +-------------------------+
        |                                       start-up boost]--UP--+  |     PH_RST PH_INT PH_DEINT GAIN_Q
        |                                      [sup: brown-out,  <---+  |
        |                                       VG2 sense]--RDY------------> to the ready hold
        |                                      [phase: make-before-break drives]
```

Cells (one block a file, `cells/`): `ota` (two-stage Miller, NMOS pair, Cc with nulling Rz), `iref`
(reference sink, GAIN array, steering gates), `cmp` (continuous-time comparator with the I*R pedestal
and a trip feedback), `rst_sw` (reset switch), `pdsw` (photodiode steering with a 30 kOhm isolation
resistor), `clamp` (holds SUM near VDDA under an over-range current), `bias` (bias lines and the
reference's start-up boost and its detector UP), `sup` (the supervisor: RDY from UP, a brown-out
detector on VCM and a sense of the reference near its settled value), `phase` (gate drives), `cint`
(the 21 pF integrating MIM, 16 plates), and `adc_top` (the analog top, which also places a second
comparator, SUM against VCM). The controller is `rtl/adc_ctrl.sv`. Conversion: N = 256 Iin / Iref + pedestal + latency,
CODE = clamp(N - OFFSET, 0, 255). doc/design.md holds the design notes of each block.

| Phase | Clocks | Reset switch | Photodiode to | Reference to |
|---|---|---|---|---|
| IDLE | any | closed | VDUM | VDUM |
| RESET, empty | 8; 64 after OVF, UNF, a time-out, RST_N or power-up; held until RDY has been high for 192 clocks since it last rose or since RST_N | closed | VDUM | VDUM |
| RESET, settling | 32 | closed | SUM | VDUM |
| INT | exactly 256 | open | SUM | VDUM |
| DEINT | until the synchronised comparator trips; at most 320 | open | VDUM | SUM |
| DONE | 1 | closed | VDUM | VDUM |

START passes a two-flop synchroniser (2 clocks); GAIN and OFFSET are latched when START is taken.
RST_N clears the controller at once and releases it through a two-flop reset synchroniser, so a START
within two clocks of its release is not taken. DEINT counts 0 to N, so BUSY lasts the empty reset + 32
+ 256 + N + 2 clocks: about 568 clocks (142 us) at full scale. In the settling window the OTA, as a
follower through the reset switch, settles the photodiode's capacitance to SUM's level, so that the
capacitance carries no OTA-offset charge onto Cint when INT starts.

A conversion is flagged (OVF, code 255, long reset next) when the SUM clamp conducts (OVL) at any time
from the settling window to DONE, when SUM stands above VCM by the second comparator's pedestal (SHI,
about 30 mV) in the settling window or in the last clock of INT, where charge is gained or lost, or
when RDY is low during INT, DEINT or DONE. SHI in the middle of INT or in DEINT is ignored, because
there SUM rides the ramp error and follows a supply step while the charge is conserved.

After power-up the reference's gate line (some 48 pF) charges through a 300 nA boost into VCASC until
the start-up detector in the bias block (UP) sees the unit current pass about 60 % of its settled
value. RDY, from the supervisor, is high while UP is, VDDA is above the brown-out level (1.53 to 1.57 V
falling, 1.58 to 1.62 V rising) and the reference is above about 80 % of its settled value. The
controller waits until RDY has held for 192 clocks (48 us) before a conversion leaves its empty reset,
so that de-integration meets a settled reference; a START taken earlier waits with BUSY high. RDY
falling, or RST_N, restarts the hold, so a host can requalify the part with RST_N.

## Results

Figures are from the CI run (`.ci/run` on a clean clone, 2026-12-21): `signoff run signoff/adc.toml`
ended SIGNOFF OPEN (all it fails is listed in `signoff/pending`) and `signoff run signoff/core.toml`
SIGNOFF PASS. Every transistor row simulates the drawn design: all ten leaf blocks (ota, iref, rst_sw, cmp, bias, sup, pdsw, clamp, phase and cint) from their extraction,
with only adc_top's wires between the blocks estimated, and the sign-off table marks every row met on
the drawn design (not "met on the schematic") or, for the two rows listed in `signoff/pending`, missed.
Every conversion co-simulates the SystemVerilog controller. Corners are those of
`signoff/adc.limits.toml` (tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, 0 C, R and C high; ff_hot: ff, 1.9 V,
70 C, R and C low). The datasheet (doc/datasheet.md, generated by `make datasheet` from this run) lists
every row with its conditions and curves.

| Row | Limit | From | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| code_error_typ (trim at tt; 50/100/150 nA) | <= 1.5 LSB | extraction | 1 (65, 128, 192) | | |
| code_error_corners (trim at 27 C, 1.8 V) | <= 3 LSB | extraction | 1 | 1 (64, 128, 193) | 0 (64, 128, 192) |
| swing_margin (220 nA) | >= 0.3 V | extraction | 0.458 | 0.521 | 0.385 |
| ota_dc_gain | >= 60 dB | extraction | 87.5 | 86.7 | 88.0 |
| ota_phase_margin | >= 55 deg | extraction | 95.5 | 102.8 | 89.3 |
| comparator_offset_sigma (50 samples) | <= 5 mV | extraction | 3.61 | | |
| inl (model, after its trim at 27 C; end-point line) | <= 1 LSB | model | 0.0003 | 0.0002 | 0.0004 |
| power (200 nA conversion) | <= 15 uW (stretch 8) | extraction | 6.53 | | |
| model_agreement (model against transistors, eight inputs) | <= 1 LSB | model, extraction | 0 (eight codes equal) | | |
| noise (stretch; .noise estimate) | <= 0.3 LSB | extraction | 0.093 | | |

The project's own rows in the same CI run. Every one is met but the two supply-step rows of the
settling window, which are listed in `signoff/pending`:

| Row | Limit | From | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| supply_step_code_50 / _200 (100 mV in 1 us and back, in INT and in DEINT; a flag counts as 255) | <= 1 code | extraction | 0 / 0 | 0 / 1 | 0 / 0 |
| supply_step_flags_50 / _200 (the same steps) | 0 | extraction | 0 / 0 | 0 / 0 | 0 / 0 |
| supply_step_settle_50 / _200 (the step in the settling window, unflagged and right; **not met**, pending) | <= 1 code | extraction | 255 / 255 | 255 / 255 | 255 / 255 |
| supply_step_settle_flagged_50 / _200 (the same step, right or flagged) | <= 1 code or flagged | extraction | 0 / 0 | 0 / 0 | 0 / 0 |
| clean_200na_flags (GAIN 32, OFFSET 31) | 0 | extraction | 0 | 0 | 0 |
| clean_200na_flags_mismatch (8 samples of the whole converter) | 0 | extraction | 0 | | |
| supply_stall_no_conversion (START in a 100 us stall at 1.3 V) | 0 | extraction | 0 | 0 | 0 |
| supply_stall_code (that START, converted after the stall) | <= 1 code or flagged | extraction | 0 | 0 | 0 |
| brownout_deint_code (1.1 V for 5 us in DEINT; that conversion and the next) | <= 1 code or flagged | extraction | 0 | 0 | 0 |
| brownout_idle_code (1.1 V for 5 us between conversions; the next) | <= 1 code or flagged | extraction | 0 | 0 | 0 |
| sup_brownout_falling / _rising (VDDA at 0.5 mV/us) | 1.35 to 1.65 V | extraction | 1.557 / 1.603 | 1.574 / 1.618 | 1.526 / 1.576 |
| sup_sense_threshold (reference current at which RDY falls, % of settled) | 65 to 95 % | extraction | 79.5 | 80.6 | 78.7 |
| sup_sense_threshold_mismatch (20 samples) | 65 to 95 % | extraction | 71.2 to 83.5 | | |
| sup_current (the supervisor's own) | <= 80 nA | extraction | 49.0 | 49.5 | 54.1 |
| sup_brownout_rdy_fall (RDY falls after the start of a brown-out) | <= 5 us | extraction | 1.73 | 1.86 | 1.49 |
| sup_brownout_reference / sup_stall_reference / sup_powerup_reference (reference error at its first use) | <= 0.3 % | extraction | 0.043 / 0.0084 / 0.045 | 0.039 / 0.0038 / 0.024 | 0.051 / 0.054 / 0.112 |
| sup_stall_rdy_low (RDY low through the 1.3 V stall) | 1 | extraction | 1 | 1 | 1 |
| powerup_code / _late (150 nA started 10 to 300 us after a 1 us ramp from 0 V, and 10 us after a 100 us ramp) | <= 1 code or flagged | extraction | 0 / 0 | 0 / 0 | 0 / 0 |
| powerup_after_wakeup (started after the wake-up time; a flag counts as 255) | <= 1 code | extraction | 0 | 0 | 0 |
| overrange_settle_window (1.2 / 1.5 / 2 uA in the settling window, ending 12 / 4 / 1.5 clocks before INT) | <= 1 code or flagged | extraction | 0 | 0 | 0 |
| overrange_int_end (10 uA in the last two clocks of INT; that conversion and the next) | <= 1 code or flagged | extraction | 0 | 0 | 0 |
| overrange_clean_unflagged | 0 flags | extraction | 0 | 0 | 0 |
| code_error_fraction (eight inputs with fractional ideals) | <= 1.5 LSB | extraction | 0.856 | | |
| code_error_mismatch (trim and 50/100/150 nA, 8 samples of the whole converter) | <= 1.5 LSB | extraction | 0 to 1 | | |
| tester_capacitance_typ / _corners (trims read with 30 and 50 pF, -6 mV offset, design constants) | <= 1.5 / 3 LSB | extraction | 1 | 1 | 1 |
| ota_reset_phase_margin (RESET loop, 1 to 50 pF at IPD, 220 nA) | >= 55 deg | extraction | 70.8 | 80.0 | 62.2 |
| recovery rows: after a time-out, after RST_N, back to back, after 2 us idle, after bursts of 1 uA in IDLE and of 10 uA held, ending in RESET and in the settling window | <= 1 code or flagged | extraction | 0 | 0 | 0 |
| sum_above_vdda (10 uA for two conversions) | <= 200 mV | extraction | 73.2 | 77.7 | 67.6 |
| clamp_leakage (VCM +- 50 mV) | <= 10 pA | extraction | | | 2.11 |
| zero_input_low_threshold (0 nA, lowest of 50 thresholds) | >= 4 clocks | extraction | 9 | | |
| range_ends_flags (0, 0.5 nA unflagged; 220 nA OVF) | 1 | extraction | 1 | | |
| iref_array_inl (50 samples) | <= 0.3 unit | extraction | 0.055 to 0.258 | | |
| iref_ratio_drift (50 samples, to 0 C 1.7 V and 70 C 1.9 V) | <= 0.3 % | extraction | 0.0049 to 0.152 | | |
| iref_fixed_part (code shift at 150 nA from the fixed part's spread, 50 samples) | <= 0.5 code | extraction | 0.0000 to 0.153 | | |
| cmp_delay_max (the corner's own ramp) | <= 100 ns | extraction | 46.5 | 51.2 | 53.3 |
| cmp_slow_ramp_no_early_trip (GAIN 0 into the drawn Cint at the corner) | >= 0 ns | extraction | 29.6 | 34.8 | 39.3 |
| model_iref_table (the model's reference table, end-point line) | <= 0.3 unit | model | 0.0025 | 0.0032 | 0.0019 |
| model_trip_position (model against transistors, eight inputs) | <= 0.25 clock | model, extraction | 0.031 | | |
| trim_case_code_error (model, given parameters) | <= 1.5 LSB | model | 0 | | |
| rtl_model_failures / _checks (controller against the model) | 0 / >= 800 | RTL | 0 / 1,297 | | |
| rtl_reset_unknown_outputs (X or Z after RST_N) | 0 | RTL | 0 | | |
| flow_route_violations, flow_antenna_nets (routed controller) | 0 | flow | 0, 0 | | |
| flow setup / hold slack, slow Liberty (ss, -40 C, 1.60 V), 4 MHz, 5 % derate | >= 0 ns | flow | 4.27 / 0.302 | | |
| flow setup / hold slack, fast Liberty (ff, -40 C, 1.95 V), 4 MHz, 5 % derate | >= 0 ns | flow | 4.81 / 0.083 | | |
| flow unconstrained endpoints, slow / fast | 0 | flow | 0 / 0 | | |

Wake-up, from VDDA and IBIAS valid to the first clock at which a START converts without waiting, and
to DONE of a 150 nA conversion started 10 us after the ramp, the reference's error at that
conversion's de-integration (OUT's slope against the settled conversion's), and the brown-out level
(benches powerup and sup_levels, same run):

| Supply and IBIAS ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 us: wake-up / first code (us) | 99.2 / 238.8 | 102.8 / 243.3 | 94.0 / 232.8 |
| 1 us: reference error at the first de-integration (%) | -0.020 | -0.010 | -0.054 |
| 100 us: wake-up / first code after the ramp's end (us) | 51.5 / 191.0 | 57.8 / 198.3 | 44.0 / 182.8 |
| 100 us: reference error at the first de-integration (%) | -0.014 | -0.001 | -0.065 |
| brown-out level, VDDA falling / rising (V) | 1.557 / 1.603 | 1.574 / 1.618 | 1.526 / 1.576 |

Every power-up conversion read its settled code (a 1-code step is allowed; none was needed), and its
comparator tripped within 0.038 / 0.039 / 0.081 clock of the settled conversion's. After a 5 us
brown-out to 1.1 V, RDY falls 1.5 to 1.9 us after VDDA starts to fall, and the conversion it
overlaps reads 255 with OVF; the next one waits for the hold and reads the clean code. A START given
in a supply stalled at 1.3 V converts 65 to 114 us after the supply completes, with the clean code.
The supervisor draws 49 / 49.5 / 54 nA, and the power row reads 6.53 uW at tt (6.43 uW before it).

## Model

The real-value model (`model/adc_model.py`) steps one conversion clock by clock: a single-pole OTA,
whose DC gain falls as OUT nears the low end of its range, on Cint and the capacitance at SUM; the
reset switch's Ron*Cint; the charge injected as the reset opens and at the INT-to-DEINT edge; SUM's
leakage; the reference current at each of the 64 GAIN codes; the comparator's threshold and its delay
on the de-integration ramp; and the controller's count. Its parameters at a corner come only from
block benches run at that corner through the sign-off header and netlist, on the extraction where the
block is drawn (`benches/blockparams.py`: ota_loop, iref_gain, cmp_threshold, cmp_delay, switch_ron
and charge); nothing is fitted to the transistor codes it is compared with. The same code runs the
trim's tests with given parameters. The noise term is the .noise estimate of `benches/noise.py`, which
the model applies only to seeded, noisy conversions. The approach follows "Exploration of Real Value
Modelling for Complex Mixed Signal Verification" (section 4.4 for the corners, section 5.3 for the
cross-corner table of SPICE against the model) and the parameter extraction by block testbenches of
"A Hierarchical Modeling and Virtual Prototyping Methodology for Functional Verification of RF
Mixed-Signal SoCs" (section 4.2.5); charge injection at switch events and saturation near a rail are
the effects that "Application of Automated Model Generation Techniques to Analog/Mixed-Signal
Circuits" (section II) names for a switched-capacitor integrator.

Parameters as the model benches measured them in the CI run (model_inl; tt, and the corners' own
supply and temperature; every deck prints its VDDA and the parameter step refuses one that is not the
corner's):

| Parameter | Block bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA DC gain, OUT at VCM / at 0.3 V (dB) | ota_loop | 87.5 / 84.7 | 86.7 / 84.2 | 88.0 / 84.8 |
| OTA unity-gain frequency (Mrad/s) | ota_loop | 1.132 | 1.191 | 1.069 |
| Iref at GAIN 0 / 63 (nA) | iref_gain | 176.98 / 228.13 | 176.88 / 228.01 | 177.08 / 228.26 |
| comparator threshold (mV) | cmp_threshold | 30.32 | 33.82 | 26.82 |
| comparator delay on the ramp (ns) | cmp_delay | 46.5 | 51.2 | 53.3 |
| reset switch Ron (kOhm) | switch_ron | 3.45 | 5.92 | 2.02 |
| Cint, drawn (pF) | charge | 22.80 | 25.39 | 20.34 |
| charge as the reset opens / at the INT-DEINT edge (fC) | charge | 0.84 / 9.73 | 0.65 / 9.93 | 1.12 / 9.60 |
| SUM leakage in INT (pA) | charge | -0.79 | -1.49 | 0.47 |
| noise, .noise estimate (fC rms; 0.093 LSB rms at tt) | noise decks | 4.61 | 4.62 | 4.58 |
| trim on the model at 27 C (GAIN / OFFSET) |  | 28 / 15 | 28 / 19 | 26 / 13 |

The model's INL is well under a thousandth of an LSB: the transfer of a dual-slope converter is linear
to first order, and what bends it in the model is the OTA's gain falling towards the end of OUT's
range. The model gives the transistor conversions' own code at all 24 points of the three corners, and
its comparator trips within 0.066 clock of the transistors' (`make model-check` on the whole drawn
design with the supervisor and the hold after RST_N, run before the comparator decks' DC sweeps were
made coarser; every block deck at the corner's own supply, which it prints and the parameter step
checks; the row model_agreement allows 1 code at tt, the row model_trip_position 0.25 clock, which the
CI run's model_agreement meets with 0 codes and 0.031 clock):

| input (nA) | ideal | tt transistor | tt model | tt trip difference (clocks) | ss_cold transistor | ss_cold model | ss_cold trip difference (clocks) | ff_hot transistor | ff_hot model | ff_hot trip difference (clocks) |
|---|---|---|---|---|---|---|---|---|---|---|
| 12.500 | 16 | 17 | 17 | +0.033 | 16 | 16 | +0.029 | 16 | 16 | +0.066 |
| 37.891 | 48.5 | 49 | 49 | +0.014 | 49 | 49 | +0.001 | 49 | 49 | +0.013 |
| 50.000 | 64 | 65 | 65 | +0.008 | 64 | 64 | +0.061 | 64 | 64 | -0.013 |
| 79.102 | 101.25 | 102 | 102 | +0.002 | 101 | 101 | +0.012 | 101 | 101 | -0.038 |
| 100.000 | 128 | 128 | 128 | +0.006 | 128 | 128 | +0.054 | 128 | 128 | -0.027 |
| 127.930 | 163.75 | 164 | 164 | +0.029 | 164 | 164 | +0.029 | 164 | 164 | -0.039 |
| 150.000 | 192 | 192 | 192 | +0.009 | 192 | 192 | +0.033 | 192 | 192 | -0.035 |
| 184.688 | 236.4 | 236 | 236 | -0.001 | 236 | 236 | +0.036 | 237 | 237 | -0.033 |

| corner | GAIN | OFFSET | largest difference (LSB) | largest trip difference (clocks) | reset switch Ron at the corner (kOhm) | one transistor conversion (s) | one model conversion (ms) |
|---|---|---|---|---|---|---|---|
| tt | 28 | 15 | 0 | 0.033 | 3.45 | 24.0 | 1.12 |
| ss_cold | 28 | 19 | 0 | 0.061 | 5.92 | 25.8 | 1.27 |
| ff_hot | 26 | 13 | 0 | 0.066 | 2.02 | 23.9 | 1.19 |

One model conversion takes 1.1 to 1.3 ms of Python against 24 to 26 s for one transistor conversion on
the whole drawn design in the same run (three corners side by side), about 20,000 times faster. The
reset switch's Ron that the model's bench reads at each corner is the core configuration's row figure
at the same corner (3.45 / 5.92 / 2.02 kOhm).

## Controller

`rtl/adc_ctrl.sv` is checked by two benches. The RTL bench (`make rtl-test`, 71 cases with a behavioural
comparator, among them SHI through the settling window and on either side of the two edges that end INT, the
clamp from the settling window to DONE, the hold after power-up, after RST_N and after a fall of RDY,
and RDY lost in INT, in DEINT and as the comparator trips) and the bench around the model (rtl_model:
1,297 checks over 223 conversions and RST_N cases, the comparator tripped at the model's times for
inputs from 0 to 300 nA, OFFSET from -64 to 63, START held high, RST_N in every phase, START at points
of the hold after RST_N and after RDY drops, SHI, OVL and RDY pulses around the edges of each window,
GAIN and OFFSET written while BUSY) found 0 failures; a reset test in Icarus found 0 unknown outputs.
The flow (`flow/`, `make flow`) takes the controller through the stock OpenROAD-flow-scripts on sky130hd
with the slow and fast Liberty corners: 425 cells, 4,374 um2 of cells on a 9,774 um2 core, routed with
no DRC or antenna violation; worst setup / hold slack at 4 MHz with a 5% derate, re-extracted per
corner, 4.27 / 0.302 ns at the slow corner and 4.81 / 0.083 ns at the fast one (CI run). The ready and
SUM-high inputs join the two-flop synchronisers of the other asynchronous inputs.

## Planted faults

Each is a patch applied to a copy of the project by the sign-off run, and each was caught in the CI run.

| Fault | Patch | Caught by |
|---|---|---|
| Miller capacitor 10 um instead of 32 (schematic and drawing) | tests/cases/fault_ota_cc_undersized.patch | ota_phase_margin on the extraction |
| one unit of GAIN bit 4 drawn as a dummy | tests/cases/fault_iref_bit4_unit.patch | model_iref_table, from the model's measured reference table (0.76 unit at tt) |
| the long reset lost after an over-range by the count | tests/cases/fault_ovf_short_reset.patch | rtl_model_failures |
| a reset-switch strap on the wrong diffusion (core configuration) | tests/cases/fault_rst_sw_strap.patch | LVS |
| the comparator's S2 strap landed on XR1's end, shorting S1 to S2 (core configuration) | tests/cases/fault_cmp_pedestal_strap.patch | LVS |

## Drawn blocks

Every leaf block and Cint is drawn by a klayout.db script of its own (`make layout`), and the core
configuration (`signoff run signoff/core.toml` in the CI run, SIGNOFF PASS) passes DRC in KLayout and
Magic, LVS and extraction on all ten, with one row on each block alone, on its extraction (with its
parallel unit devices merged, as the adc configuration simulates it):

| Block | Row | Limit | tt | ss_cold | ff_hot | Area (um2) |
|---|---|---|---|---|---|---|
| ota | loop phase margin (deg) | >= 55 | 95.5 | 102.8 | 89.3 | 3,380 |
| iref | reference at GAIN 32 (nA) | 178 to 229 | 202.96 | 202.85 | 203.08 | 38,094 |
| rst_sw | on-resistance at 1.1 V (kOhm) | <= 10 | 3.45 | 5.92 | 2.02 | 25.5 |
| cmp | static threshold (mV) | 15 to 45 | 30.32 | 33.82 | 26.82 | 1,829 |
| bias | 4-unit NMOS tail (nA) | 350 to 450 | 401.5 | 399.0 | 404.1 | 3,386 |
| pdsw | photodiode path to SUM (kOhm) | 27 to 50 | 37.6 | 44.9 | 31.6 | 269 |
| clamp | leakage at VCM +- 50 mV (pA) | <= 10 | 1.50 | 1.29 | 2.11 | 93.5 |
| phase | shortest make-before-break overlap (ns) | >= 2 | 8.93 | 11.68 | 7.35 | 381 |
| cint | capacitance, SUM to OUT (pF) | 18.5 to 25.7 | 22.80 | 25.39 | 20.34 | 12,553 |
| sup | brown-out level, VDDA falling / rising (V) | 1.35 to 1.65 | 1.557 / 1.603 | 1.573 / 1.617 | 1.528 / 1.578 | 3,831 |

The matching each block needs is drawn in: the reference's GAIN units form a common-centroid grid in a
ring of dummies and its PMOS turnaround pair is interdigitated; the comparator's pair is split ABBA
between dummies, its mirror ABBA on one diffusion and its pedestal resistors interleaved in four
pieces each; the bias units sit in one row with end dummies and the 16 start-up sense cells in a 4 x 4
group, as are the supervisor's 16 sense cells in a ring of their own; the photodiode gates are a
mirrored pair; Cint is 16 equal plates with its top plate (SUM)
under an m5 shield on OUT. doc/design.md gives each block's notes, and doc/failures.md what each
drawing had to mend. The comparator's trip feedback is now an accumulation pfet, sized on the
extraction: a 3 fF MIM moved by about 25 % over the capacitor corners.

Trim codes found by the conversion bench: GAIN 28 / 26 / 26 and OFFSET 15 / 20 / 13 at tt / ss_cold /
ff_hot (CI run). The crossings of the supply, temperature and passive ranges are in doc/crossings.md
(`make crossings`, on the drawn design before the supervisor and the hold after RST_N were added; not
rerun since): every block worked there and the conversion was within 1 code; the comparator's delay
ran from 19.7 to 82.3 ns over them (see Sign-off).

| ota | iref | rst_sw |
|---|---|---|
| ![ota](doc/layout_ota.png) | ![iref](doc/layout_iref.png) | ![rst_sw](doc/layout_rst_sw.png) |

| cmp | bias | pdsw |
|---|---|---|
| ![cmp](doc/layout_cmp.png) | ![bias](doc/layout_bias.png) | ![pdsw](doc/layout_pdsw.png) |

| clamp | phase | cint |
|---|---|---|
| ![clamp](doc/layout_clamp.png) | ![phase](doc/layout_phase.png) | ![cint](doc/layout_cint.png) |

| sup |
|---|
| ![sup](doc/layout_sup.png) |

Layout pictures from `python3 layout/png.py CELL` on `make layout`.

## CI time

The final clean-clone run of `.ci/run` (a path with capitals, empty HOME) exited 0 in 24 min 2 s on 8
cores and 175 core-minutes of user and system time (10,246 s and 223 s), against 30 minutes and 200
core-minutes; the datasheet it wrote equals the committed one. The adc configuration's rows took
1,302 s and its faults 83 s; the core configuration, beside it on two cores, 192 s for its rows. The
run before it (23 min 20 s, 168 core-minutes, the same verdicts and figures) stopped at the datasheet,
on two rows that shared a text, since renamed. A first run with the same rows, before the savings
below, took 52 min 26 s and 295 core-minutes. The five longest benches of the final run, one corner each,
on the loaded machine:

| Bench | Corner | Time (s) |
|---|---|---|
| conversion (trim, 50/100/150/220 nA, eight fractional inputs) | tt | 377 |
| range_ends (50 thresholds, five conversions) | tt | 362 |
| overrange (eleven transients) | ss_cold | 354 |
| powerup (seven transients from 0 V and settled) | ff_hot | 349 |
| overrange | tt | 347 |

Where the time went down, with no row dropped or weakened:

- One conversion on the whole drawn design: 73 s of one core (81 s wall) before, 41 s (48 s wall) after
  (`signoff sim signoff/adc.toml power --corner tt`, set-up included), although a conversion after
  RST_N now waits the 48 us hold and the supervisor adds 52 transistors. The transient steps at most a
  clock (20 ns before) and the controller's output delay is fixed at 2 ns; the edge points before each
  clock edge still set the steps, and codes, trims and trip positions are unchanged within 0.04 clock.
- Command benches run one ngspice at a time and long benches are split (recovery, power-up, supply), so
  that signoff runs their parts side by side; the benches are listed longest first.
- Runs of several conversions stop at their last DONE.
- Comparator thresholds of mismatch samples (range_ends, comparator_offset) are read on a slow ramp
  instead of a DC sweep that needed gmin stepping at every point: 4.5 to 6 s a sample against 24 to 60 s.
  The comparator's block decks sweep coarser before their 20 uV step.
- The core configuration simulates the merged extractions, and the fault in the reference array reruns
  the model's reference table alone (bench model_iref) instead of every model bench.

## Commands

Set-up and daily use (Debian with the tools of the `chip` machine: ngspice 45, Icarus Verilog 13,
Verilator, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the
sky130A kit under `$PDK_ROOT`, Python 3.11). Both commands below install the Python packages the
project imports (`requirements.txt`) first.

    make typ       # 50, 100, 150 nA on transistors at tt after a trim at tt; each code against its ideal
    make test      # CI's command: pytest, the RTL bench and lint, the drawn blocks, signoff run of
                   # signoff/adc.toml and signoff/core.toml, then the datasheet from the adc run

Also:
- `make corners` runs the same at every corner, each after a trim at 27 C and 1.8 V on its process.
- `make trim CODE_IN=20n,180n` runs the production trim on transistors at tt, in either order, and
  writes build/trim.txt. `CPD_TESTER=10p` gives the tester's capacitance at IPD (0 to 50 pF), which the
  trim corrects for. A malformed CODE_IN or CPD_TESTER stops with a message and exit status 2.
- `make model-check` runs the model against eight transistor conversions at tt, ss_cold and ff_hot,
  each corner's model parameters from its own block benches, and prints the cross-corner table and
  the time of one transistor conversion beside one model conversion (about 5 minutes).
- `make datasheet` writes doc/datasheet.md and its curves from the last `signoff run
  signoff/adc.toml` (build/signoff/adc); a missing or unreadable input stops it with a message.
- `make flow` takes the controller through the OpenROAD flow into build/flow and prints its figures.
- `make layout` draws every block into build/layout and extracts it (GDS is never committed).
- `make crossings` runs each block's short bench and the conversion at the crossings of the supply,
  temperature and passive ranges, and writes doc/crossings.md (outside CI, about 15 minutes).
- `make rtl-test` and `make rtl-lint` run the controller's bench and its lint.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). `make test` runs
`signoff run signoff/adc.toml` (the specification's rows and the project's own, kind models) and, beside
it on two cores, `signoff run signoff/core.toml` (every drawn block, kind analog: DRC in KLayout and
Magic, LVS, extraction, one row on each block). The last line of each run is its verdict, and only
**SIGNOFF PASS** is signed off. The core configuration ends SIGNOFF PASS. The adc configuration ends
SIGNOFF OPEN: everything passes but the two rows that ask a supply step in the settling window to be
unflagged as well as right, which are listed in `signoff/pending` (the step is flagged, so the code is
right or flagged, and rows supply_step_settle_flagged_50 and _200 hold). `signoff/pending`, which CI
prints, also holds the 10-bit mode (later work), the assembled macro (next), and the comparator's
delay over the crossings (19.7 to 82.3 ns, 62.6 ns of change against the architecture's 40 ns; every
delay under 100 ns and none ahead of the static threshold), which the trim at 27 C takes up.

## Layout of the repository

- `cells/` the blocks (SPICE); `rtl/` the controller, its d_cosim wrapper and its benches
- `layout/` the klayout.db scripts that draw the blocks: `core.py` (ota, iref, rst_sw, and the shared
  primitives), `cmp.py`, `bias.py`, `sup.py`, `pdsw.py`, `clamp.py`, `phase.py`, `cint.py`
- `benches/` ngspice decks and command benches (`adcsim.py` builds every co-simulated conversion;
  `power.sp` is generated by `python3 benches/adcsim.py power`; `blockparams.py` measures the model's
  parameters; `supply.py` runs the supply steps, the stalled supply and the brown-outs)
- `model/` the real-value model; `trim/` the trim procedure and `make trim`; `tests/` pytest, and the
  planted faults' patches (`tests/cases/`)
- `flow/` the controller's OpenROAD flow settings and constraints; `tools/datasheet.py` the
  datasheet's generator
- `signoff/` the configurations, the locked limits and the pending list; `doc/` the datasheet, the
  review table, the design failures, the crossings and the layout pictures
