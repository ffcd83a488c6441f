RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_SOURCES := $(addprefix $(RTL_ROOT)/rtl/,pcl_ctrl.sv pcl_counter.sv pcl_regs.sv pcl_sequencer.sv pcl_divider.sv)
LOGIC_BENCH := $(addprefix $(RTL_ROOT)/tests/logic/,tb_logic.sv bench.cpp)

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
$(RTL_ROOT)/build/logic/Vtb_logic: $(RTL_SOURCES) $(LOGIC_BENCH)
	mkdir -p $(RTL_ROOT)/build/logic
	verilator --cc --exe --build -j 2 -O3 -Wno-fatal --top-module tb_logic \
	    --Mdir $(RTL_ROOT)/build/logic $(LOGIC_BENCH) $(RTL_SOURCES) > $(RTL_ROOT)/build/logic/build.log 2>&1 \
	    || { cat $(RTL_ROOT)/build/logic/build.log; exit 1; }

logic-test: $(RTL_ROOT)/build/logic/Vtb_logic
	$(RTL_ROOT)/build/logic/Vtb_logic > $(RTL_ROOT)/build/logic/bench.log; status=$$?; \
	    cat $(RTL_ROOT)/build/logic/bench.log; exit $$status
