COSIM_DIR       := build/cosim
COSIM_SOURCES   := rtl/clock_gate.sv rtl/sequencer.sv
COSIM_VLNGGEN   ?= vlnggen
COSIM_VERILATOR ?= -Wall -j 2
COSIM_LIBS      := $(COSIM_DIR)/sequencer_cosim.so $(COSIM_DIR)/sequencer_fine_cosim.so $(COSIM_DIR)/sequencer_tune_cosim.so

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBS)

# vlnggen names its library after the first argument ending in .v, so each top
# file is linked in as TOP.v. ngspice exits 0 even when vlnggen fails, hence the
# check for the library afterwards.
$(COSIM_DIR)/%.so: rtl/%.sv $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)/$*_obj_dir $@
	mkdir -p $(COSIM_DIR)
	ln -sf $(abspath $<) $(COSIM_DIR)/$*.v
	cd $(COSIM_DIR) && ngspice $(COSIM_VLNGGEN) -- $(COSIM_VERILATOR) --top-module $* \
		$*.v $(abspath $(COSIM_SOURCES)) \
		> $*.vlnggen.log 2>&1 < /dev/null
	@test -f $@ || { tail -n 30 $(COSIM_DIR)/$*.vlnggen.log; echo "vlnggen failed, see $(COSIM_DIR)/$*.vlnggen.log"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)
