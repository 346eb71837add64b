# Sequencer builds and checks

COSIM_DIR ?= ../build/cosim
NGSPICE   ?= ngspice
VERILATOR ?= verilator
YOSYS     ?= yosys

SOURCES   := qdac_seq.sv qdac_seq_cosim.sv
BUILD     := $(abspath $(COSIM_DIR))
COSIM_SO  := $(BUILD)/qdac_seq_cosim.so

.PHONY: all cosim lint synth smoke clean

all: cosim

cosim: $(COSIM_SO)

# vlnggen names its output after the first argument ending in .v and finds
# none among .sv files, so a .v stub that includes the sources is compiled
# instead. Verilator reads .v files as SystemVerilog by default. vlnggen
# exits with status 0 even when Verilator fails, so the result is checked.
$(COSIM_SO): $(SOURCES) Makefile
	mkdir -p $(BUILD)
	rm -rf $@ $(BUILD)/qdac_seq_cosim_obj_dir
	printf '`include "%s"\n' $(SOURCES) > $(BUILD)/qdac_seq_cosim.v
	cd $(BUILD) && $(NGSPICE) vlnggen -- --top-module qdac_seq_cosim +incdir+$(CURDIR) \
		qdac_seq_cosim.v < /dev/null > qdac_seq_cosim.log 2>&1 || true
	@test -f $@ || { cat $(BUILD)/qdac_seq_cosim.log; echo "vlnggen did not build $@"; false; }

lint:
	$(VERILATOR) --lint-only -Wall --top-module qdac_seq_cosim $(SOURCES)

synth:
	$(YOSYS) -q -p 'read_slang qdac_seq.sv; synth -top qdac_seq; check -assert'

# The deck loads ./qdac_seq_cosim.so and writes its stimulus file, so it runs
# inside the build folder. ngspice exits with 0 whatever the checks found, so
# the target fails unless the deck prints PASS.
smoke: $(COSIM_SO)
	cd $(BUILD) && $(NGSPICE) -b $(CURDIR)/checks/cosim_smoke.sp > cosim_smoke.log 2>&1; \
		status=$$?; cat cosim_smoke.log; test $$status -eq 0 && grep -qx PASS cosim_smoke.log

clean:
	rm -rf $(BUILD)/qdac_seq_cosim_obj_dir $(BUILD)/qdac_seq_cosim.so \
		$(BUILD)/qdac_seq_cosim.v $(BUILD)/qdac_seq_cosim.log $(BUILD)/cosim_smoke.vec \
		$(BUILD)/cosim_smoke.log
