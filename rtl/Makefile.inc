# Sequencer co-simulation build

ROOT ?= .
COSIM_DIR := $(ROOT)/build/cosim
COSIM_SOURCES := $(ROOT)/rtl/ringadc_cosim.sv $(ROOT)/rtl/ringadc_seq.sv
COSIM_LIBRARY := $(COSIM_DIR)/ringadc_cosim.so
NGSPICE ?= ngspice
NGSPICE_SHIM ?= $(shell dirname "$$(dirname "$$(command -v $(NGSPICE))")")/share/ngspice/scripts/src

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBRARY)

# Patch a private copy of the stock shim before building.
# The stock shim tests output bits with a 32-bit (1 << i), so bits 32 and up of
# the 43-bit output vector never reach ngspice, and it frees the Verilator
# context that the model keeps using. vlnggen takes the shim from the working
# directory first, because "." leads the ngspice sourcepath.
# Compiler flags from the environment are cleared. Verilator adds -Os and
# vlnggen adds -fpic, and -march=native miscompiles under gcc 12 on some hosts.
$(COSIM_LIBRARY): $(COSIM_SOURCES) $(ROOT)/rtl/Makefile.inc
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $(COSIM_DIR)/ngspice $@
	mkdir -p $(COSIM_DIR)
	sed -e 's/(1 << /(1ULL << /g' \
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/contextp\.get()/contextp/' \
	    $(NGSPICE_SHIM)/verilator_shim.cpp > $(COSIM_DIR)/verilator_shim.cpp
	! grep -n -e '(1 << ' -e 'unique_ptr<VerilatedContext>' $(COSIM_DIR)/verilator_shim.cpp
	cp $(NGSPICE_SHIM)/verilator_main.cpp $(COSIM_DIR)/verilator_main.cpp
	ln -s $(NGSPICE_SHIM)/ngspice $(COSIM_DIR)/ngspice
	cd $(COSIM_DIR) && env -u CXXFLAGS -u CPPFLAGS -u CFLAGS -u LDFLAGS \
	    $(NGSPICE) vlnggen -- --top-module ringadc_cosim \
	    $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 \
	    || { tail -n 30 vlnggen.log; exit 1; }
	@if ! test -f $(COSIM_DIR)/.so; then tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; fi
	! grep -n -e '-march=native' $(COSIM_DIR)/vlnggen.log
	mv $(COSIM_DIR)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)
