# SAR search as a d_cosim library (Verilator through ngspice's vlnggen script)

SAR_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SAR_BUILD   := $(SAR_ROOT)/build/sar
SAR_SOURCES := $(SAR_ROOT)/rtl/alrmix_sar.sv $(SAR_ROOT)/rtl/alrmix_sar_cosim.sv
SAR_COSIM   := $(SAR_BUILD)/alrmix_sar_cosim.so

.PHONY: sar-cosim sar-cosim-clean

sar-cosim: $(SAR_COSIM)

# vlnggen names its output after the first argument ending in .v, so the wrapper is
# linked in under that name and -sv parses it as SystemVerilog. The script exits
# with status 0 even when the build fails: the test for the library is the check.
# Stdin is closed so that a script error cannot leave ngspice at its prompt.
$(SAR_COSIM): $(SAR_SOURCES) $(lastword $(MAKEFILE_LIST))
	rm -rf $(SAR_BUILD)
	mkdir -p $(SAR_BUILD)
	ln -s $(SAR_ROOT)/rtl/alrmix_sar_cosim.sv $(SAR_BUILD)/alrmix_sar_cosim.v
	cd $(SAR_BUILD) && ngspice vlnggen -- -sv -Wall --top-module alrmix_sar_cosim \
	    alrmix_sar_cosim.v $(SAR_ROOT)/rtl/alrmix_sar.sv </dev/null
	test -f $@

sar-cosim-clean:
	rm -rf $(SAR_BUILD)
