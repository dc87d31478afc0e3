COSIM_DIR       := build/cosim
COSIM_LIB       := $(COSIM_DIR)/sequencer_cosim.so
COSIM_TOP       := rtl/sequencer_cosim.sv
COSIM_SOURCES   := rtl/clock_gate.sv rtl/sequencer.sv $(COSIM_TOP)
COSIM_VLNGGEN   ?= vlnggen
COSIM_VERILATOR ?= -Wall -j 2 --top-module sequencer_cosim

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# vlnggen names its library after the first argument ending in .v, so the top
# file is linked in as sequencer_cosim.v. ngspice exits 0 even when vlnggen
# fails, hence the check for the library afterwards.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)/sequencer_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	ln -sf $(abspath $(COSIM_TOP)) $(COSIM_DIR)/sequencer_cosim.v
	cd $(COSIM_DIR) && ngspice $(COSIM_VLNGGEN) -- $(COSIM_VERILATOR) \
		sequencer_cosim.v $(abspath $(filter-out $(COSIM_TOP),$(COSIM_SOURCES))) \
		> vlnggen.log 2>&1 < /dev/null
	@test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen failed, see $(COSIM_DIR)/vlnggen.log"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)
