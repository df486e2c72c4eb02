# kabel-octa logic bench (Verilator).
#
#   make -s -C tb run     build and run the bench; prints one line per case
#                         and "failures = N"; exits non-zero if the bench
#                         cannot be built or does not run to its end.
#   make -s -C tb check   as run, and also exits non-zero when N > 0.
#   make -s -C tb lint    Verilator -Wall lint of the RTL (top and wrapper).
#   make -s -C tb synth   Yosys synthesis check of kabel_ctrl, with stat.
#   make -s -C tb bw      the tracking loop's bandwidth estimate.
#
# Build output goes to $(BUILD), under the repository's build folder, never
# into tb/. Single-threaded, no -march=native.

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD    ?= $(ROOT)/build/tb
RTL      := $(ROOT)/rtl/kabel_ctrl.sv $(ROOT)/rtl/kabel_track.sv $(ROOT)/rtl/kabel_sdm.sv
TB       := $(ROOT)/tb/kabel_ctrl_tb.sv
VERILATOR ?= verilator
YOSYS    ?= yosys
PYTHON   ?= python3
BIN      := $(BUILD)/Vkabel_ctrl_tb

.PHONY: run check lint synth bw clean

$(BIN): $(RTL) $(TB) $(ROOT)/tb/Makefile
	@mkdir -p $(BUILD)
	$(VERILATOR) --binary --timing -j 1 -O2 --top-module kabel_ctrl_tb \
	  --Mdir $(BUILD) -o Vkabel_ctrl_tb $(TB) $(RTL) > $(BUILD)/verilate.log 2>&1 \
	  || { cat $(BUILD)/verilate.log; echo "bench build failed"; exit 1; }

run: $(BIN)
	@$(BIN) +verilator+rand+reset+0 > $(BUILD)/run.log 2>&1; rc=$$?; cat $(BUILD)/run.log; \
	  if [ $$rc -ne 0 ]; then echo "bench exited with $$rc"; exit 1; fi; \
	  grep -q '^failures = [0-9][0-9]*$$' $(BUILD)/run.log \
	    || { echo "bench printed no failures line"; exit 1; }

check: run
	@grep -q '^failures = 0$$' $(BUILD)/run.log || { echo "bench has failures"; exit 1; }

lint:
	$(VERILATOR) --lint-only -Wall --top-module kabel_ctrl $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module kabel_ctrl_cosim \
	  $(ROOT)/rtl/kabel_ctrl_cosim.sv $(RTL)

synth:
	@mkdir -p $(BUILD)
	cd $(ROOT) && $(YOSYS) -p "read_slang rtl/kabel_ctrl.sv rtl/kabel_track.sv rtl/kabel_sdm.sv; synth -top kabel_ctrl; stat" \
	  > $(BUILD)/yosys.log 2>&1 || { tail -40 $(BUILD)/yosys.log; echo "synthesis failed"; exit 1; }
	@grep -q 'Found and reported 0 problems' $(BUILD)/yosys.log \
	  || { echo "synthesis check reported problems"; exit 1; }
	@awk '/^3\. Printing statistics/ {p=1} p' $(BUILD)/yosys.log | grep -E '^ +[0-9]+ +(cells|  \$$)'

bw:
	$(PYTHON) $(ROOT)/tb/track_bw.py

clean:
	rm -rf $(BUILD)
