# unattended-rssi-adc: the daily commands (README, "Commands").
# Every transistor run goes through `signoff sim` (one bench at one corner) or `signoff run`.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
CODE_IN ?= 20n,180n
CPD_TESTER ?= 10p
CORNERS := tt ss_cold ff_hot
CELLS := ota iref rst_sw pdsw cmp bias phase

.PHONY: typ corners trim test pytest rtl rtl-test rtl-lint review model-check datasheet clean

# The controller compiled for the plain decks that co-simulate it (power); command benches compile
# their own copy into their run folder.
rtl: build/rtl/adc_cosim.vvp
build/rtl/adc_cosim.vvp: rtl/adc_ctrl.sv rtl/adc_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/adc_ctrl.sv rtl/adc_cosim.sv

# 50, 100 and 150 nA on transistors at typical, after a trim at typical; each code against its ideal.
typ: rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt
	@grep -h -E "nA: code|^trim" build/signoff/adc.sim.conversion/spec/conversion/tt/command.log

# The same at every corner, each after a trim at 27 C and 1.8 V on that corner's process.
corners: rtl
	@for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) conversion --corner $$c || exit 1; \
	  grep -h -E "nA: code|^trim" build/signoff/adc.sim.conversion/spec/conversion/$$c/command.log; \
	done

# Production trim on transistors at typical: writes build/trim.txt. CPD_TESTER is the tester's
# capacitance at IPD (0 to 50 pF; default the photodiode's 10 pF).
trim:
	$(PYTHON) -m trim.cli "$(CODE_IN)" "$(CPD_TESTER)"

# RTL bench of the controller (Icarus), and the three readers of the RTL.
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_adc_ctrl.vvp rtl/adc_ctrl.sv rtl/tb/tb_adc_ctrl.sv
	vvp -n build/rtl/tb_adc_ctrl.vvp | tee build/rtl/tb.log
	@grep -q "^[0-9]* passed, 0 failed$$" build/rtl/tb.log
rtl-lint:
	verilator --lint-only -Wall rtl/adc_ctrl.sv
	yosys -q -p "read_verilog -sv rtl/adc_ctrl.sv; synth -top adc_ctrl; stat" -l build/rtl/yosys.log >/dev/null
	@grep -q "Number of cells" build/rtl/yosys.log || grep -q "cells" build/rtl/yosys.log

pytest:
	$(PYTHON) -m pytest -q -rxX -s tests

# Review findings on transistors at tt (R6, R7, R8): see docs/review.md.
review: rtl
	$(SIGNOFF) sim $(CONFIG) recovery --corner tt
	$(SIGNOFF) sim $(CONFIG) range_ends --corner tt
	$(SIGNOFF) sim $(CONFIG) switch_ron --corner ss_cold

# CI's command.
test: rtl pytest rtl-test rtl-lint review
	$(SIGNOFF) run $(CONFIG)

model-check:
	@echo "make model-check: the real-value model is not built yet (signoff/pending: model)"; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (signoff/pending: datasheet)"; exit 1

clean:
	rm -rf build
