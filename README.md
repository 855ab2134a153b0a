# unattended-rssi-adc

An 8-bit current-input dual-slope ADC, a hard macro on SKY130, that digitizes the monitor-photodiode
current of an optical transceiver for its diagnostic monitoring: 0 to 200 nA, one conversion in about
130 us from a 4 MHz clock, about 5 uW of analog power, with a production trim (a 6-bit reference gain
and a signed offset) and the procedure that computes the trim codes. Circuits are hand-written SPICE on
sky130 nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po; the conversion control is SystemVerilog; the
trim, the model and the measurements are Python (numpy, scipy).

The reference current is never gated: it is steered between the integrator node SUM and a dummy node
VDUM held at the virtual-ground level (charge-pump-style steering), and during de-integration the
photodiode current goes to VDUM the same way.

## Block diagram

```
              VDDA  VCM(1.1 V)  VDUM(1.1 V)  IBIAS(1 uA in)         CLK RST_N START GAIN[5:0] OFFSET[6:0]
                       |            |            |                     |
  IPD --+--[pdsw]--SUM-+--(-)\      |       [iref: 1 uA in, two-step   |     +------------------------+
  (PD,  |     |    |   |      [ota]--OUT---+   mirror, 177 nA + GAIN x ]  |     | adc_ctrl (SystemVerilog)|
  Cpd)  |     +----|---|-(+)/  |     |     |   0.812 nA, cascoded sink ]--+-----| RESET->INT->DEINT->DONE |
        |   to VDUM|   |  VCM  |     |     |     steered to SUM or VDUM  |     | counter, 2-flop sync,   |
        |          |   +--||---+     |   [cmp: preamp + gain, I*R    ]--COMP-->| clamp, OVF/UNF          |
        |          |   | Cint 21 pF  |     pedestal, OUT against SUM]    |     +------------------------+
        |          +---[rst_sw]------+                                   |        PH_RST PH_INT PH_DEINT
        |                                   [bias: PBIAS, NBIAS units]   |  [phase: drives, make-before-break]
```

Cells (one block a file, `cells/`): `ota` (two-stage Miller, NMOS pair, Cc with nulling Rz), `iref`
(reference sink, GAIN array, steering gates), `cmp` (continuous-time comparator with the I*R pedestal),
`rst_sw` (reset switch), `pdsw` (photodiode steering), `bias`, `phase` (gate drives), and `adc_top` (the
analog top with Cint = 21 pF). The controller is `rtl/adc_ctrl.sv`. Conversion:
N = 256 Iin / Iref + pedestal + latency, CODE = clamp(N - OFFSET, 0, 255).

| Phase | Clocks | Reset switch | Photodiode to | Reference to |
|---|---|---|---|---|
| IDLE | any | closed | SUM | VDUM |
| RESET | 8; 64 after OVF, a time-out, RST_N or power-up | closed | SUM | VDUM |
| INT | exactly 256 | open | SUM | VDUM |
| DEINT | until the synchronised comparator trips; at most 320 | open | VDUM | SUM |
| DONE | 1 | closed | SUM | VDUM |

The photodiode leaves SUM only during de-integration (unlike the plan, which parked it on VDUM), so its
capacitance sits at SUM's level before integration and carries no OTA-offset charge (second review,
case 1; doc/design_review.rst). Outside de-integration its current flows through the closed reset
switch into the OTA's output.

## Results

All transistor figures are on the schematic (the core is not drawn yet), at the corners of
`signoff/adc.limits.toml` (tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, 0 C, R and C high; ff_hot: ff, 1.9 V,
70 C, R and C low), with the SystemVerilog controller co-simulated in every conversion. "CI run" is
`make test` (which ends with `signoff run signoff/adc.toml`) run by `.ci/run` on a clean clone on
2026-12-20; its verdict was SIGNOFF OPEN (the rows inl and model_agreement have no bench yet).

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| code_error_typ (trim at tt; 50/100/150 nA) | <= 1.5 LSB | 0 (codes 64, 128, 192) | | | CI run |
| code_error_corners (trim at 27 C, 1.8 V) | <= 3 LSB | 0 | 1 (63, 127, 191) | 1 (64, 127, 191) | CI run |
| swing_margin (220 nA) | >= 0.3 V | 0.393 | 0.462 | 0.312 | CI run |
| ota_dc_gain | >= 60 dB | 87.8 | 86.9 | 88.3 | CI run |
| ota_phase_margin | >= 55 deg | 78.6 | 82.2 | 75.8 | CI run |
| comparator_offset_sigma (50 samples) | <= 5 mV | 2.88 | | | CI run |
| power (200 nA conversion, 1.8 V, 27 C) | <= 15 uW (stretch 8) | 5.09 | | | CI run |
| inl (model) | <= 1 LSB | not built | | | signoff/pending |
| model_agreement | <= 1 LSB | not built | | | signoff/pending |
| noise (stretch, .noise) | <= 0.3 LSB | not built | | | signoff/pending |
| review_case1_tester_cpd (project row: trim with 30 pF at IPD, -6 mV offset; then 10 pF) | <= 1.5 LSB | 0 | | | CI run |
| review_case2_trim (project row, equation model) | <= 1.5 LSB | 0 | | | CI run |

Trim codes found by the conversion bench: GAIN 28 and OFFSET 15 / 19 / 12 at tt / ss_cold / ff_hot
(CI run); `make trim CODE_IN=20n,180n` gives GAIN 28, OFFSET 15 at tt (reads 28 and 207).

First-cut block figures (tt unless said):

| Block | Figure | Value | Run |
|---|---|---|---|
| ota | A0, phase margin in the integrator loop | 87.8 dB, 78.6 deg (crossover 124 kHz) | `signoff sim signoff/adc.toml ota_loop --corner tt` |
| ota | quiescent current (transient) | 1.03 uA | `signoff sim signoff/adc.toml ota_op --corner tt` |
| cmp | offset sigma, 50 mismatch samples | 2.88 mV (mean +4.9 mV) | CI run (comparator_offset) |
| cmp | delay on a 2.38 mV/clock ramp | 207 ns (195..215 ns over corners; budget 100 ns, open) | `signoff sim signoff/adc.toml cmp_delay --corner tt` |
| cmp | threshold (pedestal) | 29.3 mV; within +0.82 mV over 0..70 C, 1.7..1.9 V | `signoff sim signoff/adc.toml cmp_threshold --corner tt --at temp=0,27,70` |
| iref | Iref at GAIN 0 / 32 / 63 | 176.5 / 202.4 / 227.5 nA | `signoff sim signoff/adc.toml iref_gain --corner tt` |
| iref | fixed part per unit (design 218), array INL | 217.99, 0.003 unit | `signoff sim signoff/adc.toml iref_gain --corner tt` |
| rst_sw | on-resistance at 1.1 V | 3.4 kOhm tt, 5.9 kOhm ss_cold | `signoff sim signoff/adc.toml switch_ron --corner ss_cold` |
| phase | make-before-break overlap | 6.4 ns rising, 7.6 ns falling | `signoff sim signoff/adc.toml phase_overlap --corner tt` |
| adc | one transistor conversion | 31 to 44 s of one core (`make typ`, two at a time); 38 to 59 s within the CI run, with three corners at once on 8 cores | `signoff sim signoff/adc.toml conversion --corner tt`, CI run |
| adc | whole `signoff run signoff/adc.toml` | spec checks 265 s on 8 cores | CI run |

The review findings and their tests are in docs/review.md; design failures in docs/failures.md.

## Commands

Set-up and daily use (Debian with the tools of the `chip` machine: ngspice 45, Icarus Verilog 13,
Verilator, Yosys, the sky130A kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib and
pytest):

    make typ       # 50, 100, 150 nA on transistors at tt after a trim at tt; each code against its ideal
    make test      # CI's command: pytest, the RTL bench and lint, the review benches, signoff run

Also: `make corners` (the same at every corner, each after a trim at 27 C and 1.8 V on its process),
`make trim CODE_IN=20n,180n` (the production trim on transistors at tt, either order; writes
build/trim.txt; `CPD_TESTER=10p` gives the tester's capacitance at IPD, 0 to 50 pF, which the trim
corrects for; a malformed CODE_IN or CPD_TESTER stops with a message and exit status 2), `make rtl-test`,
`make review` (R6, R7, R8 on transistors). `make model-check` and `make datasheet` are not built yet
and say so.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`); `make test` ends with
`signoff run signoff/adc.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
Today the run ends SIGNOFF OPEN: the rows inl and model_agreement have no bench yet (the real-value
model is not built) and stand in `signoff/pending`, which lists everything not met or not built and
which CI prints.

## Layout of the repository

- `cells/` the blocks (SPICE); `rtl/` the controller, its d_cosim wrapper and its bench
- `benches/` ngspice decks and command benches (`adcsim.py` builds every co-simulated conversion;
  `power.sp` is generated by `python3 benches/adcsim.py power`)
- `model/` the equation model; `trim/` the trim procedure and `make trim`; `tests/` pytest
- `signoff/` the configuration, the locked limits and the pending list; `docs/`, `doc/` review and notes
