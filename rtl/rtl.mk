RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_SOURCES := $(addprefix $(RTL_ROOT)/rtl/,pcl_ctrl.sv pcl_counter.sv pcl_regs.sv pcl_sequencer.sv pcl_divider.sv)

.PHONY: cosim logic-test

# CO-SIMULATION LIBRARY
# ngspice takes options before "--" as its own. vlnggen names its output after the first
# argument ending in .v, and with none it writes .so and _obj_dir, so the library is renamed.
cosim: $(RTL_ROOT)/build/cosim/pcl_cosim.so

$(RTL_ROOT)/build/cosim/pcl_cosim.so: $(RTL_ROOT)/rtl/pcl_cosim.sv $(RTL_SOURCES)
	rm -rf $(RTL_ROOT)/build/cosim
	mkdir -p $(RTL_ROOT)/build/cosim
	cd $(RTL_ROOT)/build/cosim && ngspice -- vlnggen --top-module pcl_cosim --build-jobs 2 \
	    $(RTL_ROOT)/rtl/pcl_cosim.sv $(RTL_SOURCES) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(RTL_ROOT)/build/cosim/.so || { cat $(RTL_ROOT)/build/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(RTL_ROOT)/build/cosim/.so $@

# LOGIC BENCH
# The bench drives pcl_ctrl through the model's shim, which the model rebuilds under its own lock.
logic-test:
	cd $(RTL_ROOT) && $(or $(PYTHON),python3) benches/logic.py

# MODEL SHIM
# The loop model loads this library with ctypes. The shim source sits in the Verilator archive,
# so the whole archive is linked in.
SHIM_DIR := $(RTL_ROOT)/build/shim
SHIM_SOURCES := $(addprefix $(RTL_ROOT)/pcl/shim/,pcl_model_top.sv pcl_shim.cpp)

.PHONY: shim

shim: $(SHIM_DIR)/libpcl_shim.so

$(SHIM_DIR)/libpcl_shim.so: $(SHIM_SOURCES) $(RTL_SOURCES)
	rm -rf $(SHIM_DIR)/obj
	mkdir -p $(SHIM_DIR)
	verilator --cc --build -j 2 -O3 -CFLAGS -fPIC -Wno-fatal --top-module pcl_model_top \
	    --Mdir $(SHIM_DIR)/obj $(SHIM_SOURCES) $(RTL_SOURCES) > $(SHIM_DIR)/build.log 2>&1 \
	    || { cat $(SHIM_DIR)/build.log; exit 1; }
	g++ -shared -fPIC -o $@.part -Wl,--whole-archive $(SHIM_DIR)/obj/libVpcl_model_top.a \
	    $(SHIM_DIR)/obj/libverilated.a -Wl,--no-whole-archive -lpthread -latomic
	mv $@.part $@
