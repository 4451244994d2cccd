# Trim logic cosim library

COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/trim_sar_cosim.so
COSIM_SOURCES := rtl/trim_sar_cosim.v rtl/trim_sar.sv

# vlnggen names the library after its first .v argument and exits with status
# zero on a Verilator error, so the old library is removed and the new one checked.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_LIBRARY) $(COSIM_DIR)/trim_sar_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(COSIM_SOURCES))
	test -f $(COSIM_LIBRARY)
