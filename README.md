# unattended-rssi-adc

An 8-bit current-input dual-slope ADC, a hard macro on SKY130, that digitizes the monitor-photodiode
current of an optical transceiver for its diagnostic monitoring: 0 to 200 nA, one conversion in about
140 us from a 4 MHz clock, about 5.5 uW of analog power, with a production trim (a 6-bit reference
gain and a signed offset) and the procedure that computes the trim codes. Circuits are hand-written
SPICE on sky130 nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po; the core (OTA, reference array
with its steering, reset switch) is drawn by a klayout.db script; the conversion control is
SystemVerilog; the trim, the model and the measurements are Python (numpy, scipy).

The reference current is never gated: it is steered between the integrator node SUM and a dummy node
VDUM held at the virtual-ground level (charge-pump-style steering). The photodiode is steered the
same way. It sits on SUM only where the OTA bounds SUM, in a settling window at the end of RESET and
in INT, and on VDUM otherwise, so that an over-range current outside a conversion never reaches SUM.

## Block diagram

```
              VDDA  VCM(1.1 V)  VDUM(1.1 V)  IBIAS(1 uA in)         CLK RST_N START GAIN[5:0] OFFSET[6:0]
                       |            |            |                     |
  IPD --+--[pdsw: 30k, to SUM    ]  |       [iref: 1 uA in, two-step   |     +-------------------------+
  (PD,  |   [or to VDUM          ]--SUM--(-)\   mirror, 177 nA + GAIN x ]  |     | adc_ctrl (SystemVerilog)|
  Cpd)  |                     |  |  [ota]--OUT  0.812 nA, cascoded sink ]--+-----| RESET->INT->DEINT->DONE |
        |        [clamp]------+  |  (+)/   |     steered to SUM or VDUM  |     | counter, 2-flop syncs,  |
        |                     +--||--------+                           |     | GAIN/OFFSET latched,    |
        |                     | Cint 21 pF |   [cmp: preamp + gain, I*R]--COMP-->| OVF/UNF, long reset     |
        |                     +-[rst_sw]---+     pedestal, OUT vs SUM]  |     +-------------------------+
        |                                      [bias: PBIAS, NBIAS]     |  PH_RST PH_INT PH_DEINT GAIN_Q
        |                                      [phase: make-before-break drives]
```

Cells (one block a file, `cells/`): `ota` (two-stage Miller, NMOS pair, Cc with nulling Rz), `iref`
(reference sink, GAIN array, steering gates), `cmp` (continuous-time comparator with the I*R pedestal),
`rst_sw` (reset switch), `pdsw` (photodiode steering with a 30 kOhm isolation resistor), `clamp` (holds
SUM near VDDA under an over-range current), `bias`, `phase` (gate drives), and `adc_top` (the analog top
with Cint = 21 pF). The controller is `rtl/adc_ctrl.sv`. Conversion: N = 256 Iin / Iref + pedestal +
latency, CODE = clamp(N - OFFSET, 0, 255).

| Phase | Clocks | Reset switch | Photodiode to | Reference to |
|---|---|---|---|---|
| IDLE | any | closed | VDUM | VDUM |
| RESET, empty | 8; 64 after OVF, UNF, a time-out, RST_N or power-up | closed | VDUM | VDUM |
| RESET, settling | 32 | closed | SUM | VDUM |
| INT | exactly 256 | open | SUM | VDUM |
| DEINT | until the synchronised comparator trips; at most 320 | open | VDUM | SUM |
| DONE | 1 | closed | VDUM | VDUM |

START passes a two-flop synchroniser (2 clocks); GAIN and OFFSET are latched when START is taken. A
full-scale conversion takes 2 + 8 + 32 + 256 + about 266 + 1 clocks, 141 us. In the settling window
the OTA, as a follower through the reset switch, settles the photodiode's capacitance to SUM's level,
so that the capacitance carries no OTA-offset charge onto Cint when INT starts.

## Results

Figures are from `signoff run signoff/adc.toml` in the CI run (`.ci/run` on a clean clone, 2026-12-20)
with the drawn core (ota, iref, rst_sw) simulated from its extraction and the other blocks from their
schematics ("extracted" below), and from `signoff sim signoff/adc.toml BENCH --corner C --schematic`
with every block a schematic ("schematic"). Corners are those of `signoff/adc.limits.toml` (tt: 1.8 V,
27 C; ss_cold: ss, 1.7 V, 0 C, R and C high; ff_hot: ff, 1.9 V, 70 C, R and C low), and every
conversion co-simulates the SystemVerilog controller.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| code_error_typ (trim at tt; 50/100/150 nA) | <= 1.5 LSB | extracted | 1 (63, 128, 192) | | |
| | | schematic | 1 (63, 127, 192) | | |
| code_error_corners (trim at 27 C, 1.8 V) | <= 3 LSB | extracted | 1 | 0 (64, 128, 192) | 1 (64, 129, 193) |
| | | schematic | 1 | 1 (65, 129, 193) | 1 (64, 128, 193) |
| swing_margin (220 nA) | >= 0.3 V | extracted | 0.407 | 0.476 | 0.324 |
| | | schematic | 0.392 | 0.461 | 0.310 |
| ota_dc_gain | >= 60 dB | extracted | 87.5 | 86.7 | 88.0 |
| | | schematic | 87.8 | 87.0 | 88.3 |
| ota_phase_margin | >= 55 deg | extracted | 96.6 | 103.9 | 90.5 |
| | | schematic | 96.0 | 103.3 | 89.8 |
| comparator_offset_sigma (50 samples) | <= 5 mV | schematic | 3.18 | | |
| power (200 nA conversion) | <= 15 uW (stretch 8) | extracted | 5.50 | | |
| | | schematic | 5.50 | | |
| inl (model) | <= 1 LSB | | not built | | |
| model_agreement | <= 1 LSB | | not built | | |
| noise (stretch, .noise) | <= 0.3 LSB | | not built | | |

The project's own rows, all met in the same CI run (extracted core):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code_error_fraction (eight inputs with fractional ideals; mean -0.375 LSB, schematic 1.246 and -0.5) | <= 1.5 LSB | 1.144 | | |
| code_error_mismatch (trim and 50/100/150 nA, 8 samples of the whole converter) | <= 1.5 LSB | 0 to 1 | | |
| tester_capacitance_typ / _corners (trims read with 30 and 50 pF, -6 mV offset) | <= 1.5 / 3 LSB | 1 | 1 | 1 |
| ota_reset_phase_margin (RESET loop, 1 to 50 pF at IPD, 220 nA) | >= 55 deg | 71.1 | 80.4 | 62.4 |
| recovery rows: after a time-out, after RST_N, back to back, after 2 us idle, after bursts of 1 uA in IDLE and of 10 uA held, ending in RESET and in the settling window | <= 1 code or flagged | 0 | 0 | 0 |
| sum_above_vdda (10 uA for two conversions) | <= 200 mV | 75.1 | 77.8 | 72.5 |
| clamp_leakage (VCM +- 50 mV) | <= 10 pA | | | 2.11 |
| zero_input_low_threshold (0 nA, lowest of 50 thresholds) | >= 4 clocks | 9 | | |
| range_ends_flags (0, 0.5 nA unflagged; 220 nA OVF) | 1 | 1 | | |
| iref_array_inl (50 samples) | <= 0.3 unit | 0.248 | | |
| iref_ratio_drift (50 samples, to 0 C 1.7 V and 70 C 1.9 V) | <= 0.3 % | 0.161 | | |
| trim_case_code_error (equation model) | <= 1.5 LSB | 1 | | |

The drawn core (`signoff run signoff/core.toml` in the CI run, SIGNOFF PASS) passes DRC in KLayout and
Magic, LVS and extraction. Its rows on the extraction, at tt / ss_cold / ff_hot, are the reset switch's
on-resistance (3.45 / 5.92 / 2.02 kOhm, at most 10), the reference at GAIN 32 (202.96 / 202.85 /
203.07 nA) and the OTA's loop phase margin (96.6 / 103.9 / 90.5 deg). Areas: ota 3,380 um2, iref
37,214 um2, rst_sw 25.5 um2; extracted wiring 289, 4,605 and 7.8 fF. One conversion on the extracted core takes 41 s on its own, set-up included (`signoff sim
signoff/adc.toml power --corner tt`), and 25 to 90 s of wall time inside the CI run, where many runs
share the 8 cores. The
whole CI run took 1,032 s (the adc configuration's spec checks 838 s, the core's 133 s).

Trim codes found by the conversion bench: GAIN 26 and OFFSET 16 / 19 / 12 at tt / ss_cold / ff_hot
(CI run). The crossings of the supply, temperature and passive ranges are in doc/crossings.md
(`make crossings`): every block works there, the swing margin is 0.310 V at worst (ff, 1.9 V, 0 C,
capacitors low) and the conversion is within 1 code.

| ota | iref | rst_sw |
|---|---|---|
| ![ota](doc/layout_ota.png) | ![iref](doc/layout_iref.png) | ![rst_sw](doc/layout_rst_sw.png) |

Layout pictures from `python3 layout/png.py CELL` on `make layout`.

## Commands

Set-up and daily use (Debian with the tools of the `chip` machine: ngspice 45, Icarus Verilog 13,
Verilator, Yosys, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, Python 3.11). Both
commands below install the Python packages the project imports (`requirements.txt`) first.

    make typ       # 50, 100, 150 nA on transistors at tt after a trim at tt; each code against its ideal
    make test      # CI's command: pytest, the RTL bench and lint, the drawn core, signoff run of
                   # signoff/adc.toml and signoff/core.toml

Also:
- `make corners` runs the same at every corner, each after a trim at 27 C and 1.8 V on its process.
- `make trim CODE_IN=20n,180n` runs the production trim on transistors at tt, in either order, and
  writes build/trim.txt. `CPD_TESTER=10p` gives the tester's capacitance at IPD (0 to 50 pF), which the
  trim corrects for. A malformed CODE_IN or CPD_TESTER stops with a message and exit status 2.
- `make layout` draws the core into build/layout (GDS is never committed).
- `make crossings` runs each block's short bench and the conversion at the crossings of the supply,
  temperature and passive ranges, and writes doc/crossings.md (outside CI, about 10 minutes).
- `make rtl-test` and `make rtl-lint` run the controller's bench and its lint.
- `make model-check` and `make datasheet` are not built yet and say so.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). `make test` ends with
`signoff run signoff/adc.toml` (the specification's rows and the project's own, kind models) and
`signoff run signoff/core.toml` (the drawn core, kind analog: DRC in KLayout and Magic, LVS,
extraction, one row on each block). The last line of each run is its verdict, and only
**SIGNOFF PASS** is signed off. Today the core's run ends SIGNOFF PASS and the adc run SIGNOFF OPEN:
the rows inl and model_agreement have no bench yet (the real-value model is not built). What is not
met or not built stands in `signoff/pending`, which CI prints.

## Layout of the repository

- `cells/` the blocks (SPICE); `rtl/` the controller, its d_cosim wrapper and its bench
- `layout/core.py` the klayout.db script that draws the core
- `benches/` ngspice decks and command benches (`adcsim.py` builds every co-simulated conversion;
  `power.sp` is generated by `python3 benches/adcsim.py power`)
- `model/` the equation model; `trim/` the trim procedure and `make trim`; `tests/` pytest and the
  planted faults' patches (`tests/cases/`)
- `signoff/` the configurations, the locked limits and the pending list; `doc/` the review table,
  the design failures, the crossings and the layout pictures
