#------------------------------------------------------------------------------
# Makefile  SEMRA build, tests and sign-off
#------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
BUILD   := build
RTL     := rtl/semra_pkg.sv $(filter-out rtl/semra_pkg.sv rtl/semra_cosim.sv,$(sort $(wildcard rtl/*.sv))) rtl/semra_cosim.sv
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim models model loop-model pytest logic timing signoff test loop loop-settle loop-fault-fine corners-wide clean

all: cosim models model loop-model

#---- logic for ngspice d_cosim
# vlnggen names the library after its first .v argument, so the sources are
# copied as .v files with the package first. Its port headers are kept,
# because Verilator orders ports by width and the benches read the pin order
# from them.
cosim: $(BUILD)/cosim/semra_cosim.so

$(BUILD)/cosim/semra_cosim.so: $(RTL)
	rm -rf $(BUILD)/cosim/semra && mkdir -p $(BUILD)/cosim/semra
	for f in $(RTL); do cp $$f $(BUILD)/cosim/semra/$$(basename $$f .sv).v; done
	cd $(BUILD)/cosim/semra && ngspice vlnggen $(notdir $(RTL:.sv=.v)) \
	  > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	test -f $(BUILD)/cosim/semra/semra_pkg.so || (tail -30 $(BUILD)/cosim/semra/vlnggen.log; exit 1)
	cp $(BUILD)/cosim/semra/semra_pkg_obj_dir/inputs.h $(BUILD)/cosim/semra/semra_pkg_obj_dir/outputs.h $(BUILD)/cosim/
	cp $(BUILD)/cosim/semra/semra_pkg.so $@.new && mv -f $@.new $@

#---- behavioural divider for the settling run at the outer corners
models: $(BUILD)/cosim/mmd_behavioural.vvp

$(BUILD)/cosim/mmd_behavioural.vvp: model/mmd_behavioural.sv
	mkdir -p $(BUILD)/cosim
	iverilog -g2012 -o $@ $<

#---- real-number model around the logic, read by the model bench
# The fit is read at run time, so the bench never rebuilds it.
MODEL_SV := model/semra_analog_model.sv model/semra_model_top.sv
MODEL_RTL := rtl/semra_pkg.sv $(filter-out rtl/semra_pkg.sv rtl/semra_cosim.sv,$(sort $(wildcard rtl/*.sv)))

model: $(BUILD)/model/Vsemra_model_top

$(BUILD)/model/Vsemra_model_top: $(MODEL_RTL) $(MODEL_SV)
	rm -rf $(BUILD)/model && mkdir -p $(BUILD)/model
	verilator --binary --timing --sched-zero-delay -O3 -Wno-fatal -Wno-lint -Wno-style \
	  --timescale 1ps/1fs --top-module semra_model_top -Mdir $(BUILD)/model \
	  $(MODEL_RTL) $(MODEL_SV) > $(BUILD)/model.log 2>&1 || (tail -30 $(BUILD)/model.log; exit 1)

#---- the model around the logic, for the loop bench's agreement run
loop-model: $(BUILD)/loop_model/Vloop_model_top

$(BUILD)/loop_model/Vloop_model_top: $(MODEL_RTL) model/semra_analog_model.sv benches/loop_model_top.sv
	rm -rf $(BUILD)/loop_model && mkdir -p $(BUILD)/loop_model
	verilator --binary --timing --sched-zero-delay -O3 -Wno-fatal -Wno-lint -Wno-style \
	  --timescale 1ps/1fs --top-module loop_model_top -Mdir $(BUILD)/loop_model \
	  $(MODEL_RTL) model/semra_analog_model.sv benches/loop_model_top.sv \
	  > $(BUILD)/loop_model.log 2>&1 || (tail -30 $(BUILD)/loop_model.log; exit 1)

#---- tests
pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tb/run.sh

#---- synthesis and static timing of the logic at ss_100C_1v60 (not part of CI)
timing:
	bash flow/timing.sh $(BUILD)/flow

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

test: all pytest signoff

#---- the loop bench at typical, as CI runs it at each corner
loop: all
	signoff sim signoff/semra.toml loop --corner tt --out $(BUILD)/signoff/loop_tt

# The whole settling run on transistors at typical, outside CI, because it
# takes longer than one run may in CI, beside a behavioural one with the same
# waits; its copy of the configuration gives the bench three hours. Its
# result is recorded in the README.
loop-settle: all
	mkdir -p $(BUILD)/signoff
	awk '/^name = /{loop = ($$0 == "name = \"loop\"")} loop && /^minutes = /{$$0 = "minutes = 180"} {print}' \
	  signoff/semra.toml > $(BUILD)/signoff/loop_settle.toml
	grep -A4 '^name = "loop"' $(BUILD)/signoff/loop_settle.toml | grep -q "^minutes = 180"
	LOOP_SETTLE=compare LOOP_RUNS=settle \
	  signoff sim $(BUILD)/signoff/loop_settle.toml loop --corner tt --out $(BUILD)/signoff/loop_settle_tt

# The step run in a copy whose analog top reverses the fine bus, outside CI;
# step_correction must fail there. The copy borrows this tree's build folder.
FAULT_COPY := $(BUILD)/fault_fine_bus
loop-fault-fine: all
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	rsync -a --exclude build --exclude .git ./ $(FAULT_COPY)/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/fine_bus_reversed.patch
	ln -s $(abspath $(BUILD)) $(FAULT_COPY)/build
	cd $(FAULT_COPY) && LOOP_RUNS=step \
	  signoff sim signoff/semra.toml loop --corner tt --out $(abspath $(BUILD))/signoff/loop_fault_fine_tt

# model fits and runs at the slow-cold and fast-hot crossings (not part of CI)
corners-wide: model
	$(PYTHON) model/corners_wide.py

clean:
	rm -rf $(BUILD)
