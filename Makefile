PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
CODE_IN ?= 20n,180n
CPD_TESTER ?= 10p
CORNERS := tt ss_cold ff_hot
CELLS := ota iref rst_sw pdsw clamp cmp bias phase cint sup

.PHONY: deps layout typ corners crossings trim test pytest rtl rtl-test rtl-lint model-check flow datasheet clean

# Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The drawn blocks: one GDS a block in build/layout (never committed), its extraction, and the
# extraction with its parallel unit devices merged that the conversion benches simulate
DRAWN := ota iref rst_sw phase cint cmp bias clamp pdsw sup
layout: deps
	$(PYTHON) layout/core.py
	$(PYTHON) layout/phase.py
	$(PYTHON) layout/cint.py
	$(PYTHON) layout/cmp.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/clamp.py
	$(PYTHON) layout/pdsw.py
	$(PYTHON) layout/sup.py
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	$(PYTHON) layout/merge_parallel.py $(DRAWN)

# The controller compiled for the plain decks that co-simulate it (power); command benches compile
# their own copy into their run folder.
rtl: build/rtl/adc_cosim.vvp
build/rtl/adc_cosim.vvp: rtl/adc_ctrl.sv rtl/adc_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/adc_ctrl.sv rtl/adc_cosim.sv

# 50, 100 and 150 nA on transistors at typical, after a trim at typical; each code against its ideal.
typ: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt
	@grep -h -E "nA: code|^trim" build/signoff/adc.sim.conversion/spec/conversion/tt/command.log

# The same at every corner, each after a trim at 27 C and 1.8 V on that corner's process.
corners: deps rtl layout
	@for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) conversion --corner $$c || exit 1; \
	  grep -h -E "nA: code|^trim" build/signoff/adc.sim.conversion/spec/conversion/$$c/command.log; \
	done

# Each block's short bench and the conversion at the crossings of the supply, temperature and
# passive ranges (outside CI); writes doc/crossings.md.
crossings: deps rtl layout
	$(PYTHON) benches/crossings.py

# Production trim on transistors at typical: writes build/trim.txt. CPD_TESTER is the tester's
# capacitance at IPD (0 to 50 pF; default the photodiode's 10 pF).
trim: deps layout
	$(PYTHON) -m trim.cli "$(CODE_IN)" "$(CPD_TESTER)"

# RTL bench of the controller (Icarus)
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_adc_ctrl.vvp rtl/adc_ctrl.sv rtl/tb/tb_adc_ctrl.sv
	vvp -n build/rtl/tb_adc_ctrl.vvp | tee build/rtl/tb.log
	@grep -q "^[0-9]* passed, 0 failed$$" build/rtl/tb.log

# Lint, synthesis, and a check that every phase line comes straight from a flop (no decode glitch
# reaches a switch).
rtl-lint:
	verilator --lint-only -Wall rtl/adc_ctrl.sv
	yosys -q -p "read_verilog -sv rtl/adc_ctrl.sv; synth -top adc_ctrl; stat" -l build/rtl/yosys.log >/dev/null
	@grep -q "Number of cells" build/rtl/yosys.log || grep -q "cells" build/rtl/yosys.log
	yosys -q -p "read_verilog -sv rtl/adc_ctrl.sv; synth -top adc_ctrl; select -assert-none o:ph_* %ci1 t:\$$_*DFF* %d o:ph_* %d"

pytest: deps
	$(PYTHON) -m pytest -q -rxX -s tests

# CI's command: every configuration in signoff/, side by side (the core configuration on two cores), then
# the datasheet from the adc run (into the clone)
CORES := $(shell nproc)
test: deps rtl layout pytest rtl-test rtl-lint
	mkdir -p build
	$(SIGNOFF) run -j 2 signoff/core.toml > build/signoff-core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j $(CORES) $(CONFIG); adc=$$?; \
	wait $$core; status=$$?; \
	echo "== signoff run signoff/core.toml"; cat build/signoff-core.log; \
	test $$adc -eq 0 && test $$status -eq 0
	$(PYTHON) tools/datasheet.py

# The model against transistor conversions at eight inputs at every corner, each corner's model
# parameters from its own block benches; prints the cross-corner table and the two conversion times.
model-check: deps rtl layout
	$(PYTHON) benches/model_check.py

# The controller through the stock OpenROAD flow on sky130hd, with its slack and violations
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

# doc/datasheet.md and its curves from the last `signoff run signoff/adc.toml` (build/signoff/adc)
datasheet: deps
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
