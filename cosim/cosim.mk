# Co-simulation library of the calibration logic: ridgeband_cal through Verilator, loaded by
# ngspice's d_cosim code model.
#   make -f cosim/cosim.mk cosim      (from the repository root; or include this file from the top Makefile)
# Output: build/cosim/ridgeband_cal_cosim.so, loaded in a deck as
#   .model cal_model d_cosim simulation="<ROOT>/build/cosim/ridgeband_cal_cosim.so"
# The port and vector order is documented at the top of rtl/ridgeband_cal_cosim.sv.
#
# `ngspice vlnggen` names its output after the first argument ending in ".v"; with .sv sources it
# finds none and writes a file called ".so" in its working directory, which is renamed here.
# vlnggen builds with Verilator's default flags (-Os, no -march option).

ROOT ?= $(CURDIR)
NGSPICE ?= ngspice

COSIM_DIR  := $(ROOT)/build/cosim
COSIM_WORK := $(COSIM_DIR)/vlnggen
COSIM_LIB  := $(COSIM_DIR)/ridgeband_cal_cosim.so
COSIM_SRC  := $(ROOT)/rtl/ridgeband_cal.sv $(ROOT)/rtl/ridgeband_cal_cosim.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# ngspice exits 0 even when vlnggen stops on an error, so success is judged by the library's presence
# in a freshly emptied work folder.
$(COSIM_LIB): $(COSIM_SRC) $(ROOT)/cosim/cosim.mk
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) vlnggen -- -Wall --top-module ridgeband_cal_cosim $(COSIM_SRC) \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; echo "cosim: vlnggen made no library"; exit 1; }
	mv $(COSIM_WORK)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)
